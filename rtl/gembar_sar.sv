`timescale 1ns / 1ps

module gembar_sar #(
    parameter int POWER_CYC  = 32,  // 32 us at 1 MHz: comparator power-up and VOUT settling
    parameter int SETTLE_CYC = 16   // 16 us at 1 MHz: >= 9 output-filter time constants
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic [4:0] code_in,
    input  logic       load,
    input  logic       cmp,
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       done,
    output logic       half_short,
    output logic [4:0] code
);

  typedef enum logic [1:0] {
    S_IDLE   = 2'd0,
    S_POWER  = 2'd1,
    S_SETTLE = 2'd2,
    S_FIRE   = 2'd3
  } state_t;

  state_t      state;
  logic [4:0]  cnt;      // cycle counter for POWER (0..31) and SETTLE (0..15)
  logic [2:0]  idx;      // bit under decision, 4 down to 0
  logic [2:0]  trim_s;   // trim_en synchroniser (2 flops) and its previous value
  logic [2:0]  load_s;   // load synchroniser (2 flops) and its previous value

  // trim_en held high through reset also reads as a rise
  wire trim_rise = trim_s[1] & ~trim_s[2];
  wire load_rise = load_s[1] & ~load_s[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_s <= 3'b000;
      load_s <= 3'b000;
    end else begin
      trim_s <= {trim_s[1:0], trim_en};
      load_s <= {load_s[1:0], load};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      cnt        <= '0;
      idx        <= 3'd4;
      code       <= 5'b10000;
      cmp_en     <= 1'b0;
      cmp_clk    <= 1'b0;
      done       <= 1'b0;
      half_short <= 1'b0;
    end else if (trim_rise) begin
      // start or restart a search
      state      <= S_POWER;
      cnt        <= '0;
      idx        <= 3'd4;
      code       <= 5'b10000;
      cmp_en     <= 1'b1;
      cmp_clk    <= 1'b0;
      done       <= 1'b0;
      half_short <= 1'b1;  // HALF shorted, so that the search rounds to nearest
    end else begin
      case (state)
        S_IDLE: begin
          // on the edge only, and never during a search: a level would overwrite the code
          // found on a die that ties load high with blank fuses
          if (load_rise) code <= code_in;
        end
        S_POWER: begin
          if (cnt == 5'(POWER_CYC - 1)) begin
            state <= S_SETTLE;
            cnt   <= '0;
          end else begin
            cnt <= cnt + 5'd1;
          end
        end
        S_SETTLE: begin
          if (cnt == 5'(SETTLE_CYC - 1)) begin
            state   <= S_FIRE;
            cnt     <= '0;
            cmp_clk <= 1'b1;
          end else begin
            cnt <= cnt + 5'd1;
          end
        end
        S_FIRE: begin
          cmp_clk <= 1'b0;
          // the comparator's latch holds cmp from the cmp_clk rise to the next
          if (cmp) code[idx] <= 1'b0;  // VOUT > VREFT: this segment is too much
          if (idx == 3'd0) begin
            state      <= S_IDLE;
            done       <= 1'b1;
            half_short <= 1'b0;
            cmp_en     <= 1'b0;
          end else begin
            code[idx-1] <= 1'b1;
            idx         <= idx - 3'd1;
            state       <= S_SETTLE;
          end
        end
        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
