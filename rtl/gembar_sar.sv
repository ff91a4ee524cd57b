// gembar_sar: 5-bit successive-approximation trim of the GEMBAR bandgap (R4 segments).
//
// Clock 1 MHz, asynchronous active-low reset. One clock domain, no latches.
//
// Search (started by a rising edge of trim_en, or trim_en held at 1 through reset):
//   cmp_en = 1, half_short = 1 (HALF segment shorted, so the search rounds to nearest),
//   code = 10000; wait POWER_CYC clocks (comparator power-up, VOUT settling);
//   for bit 4 down to 0: the bit is set, SETTLE_CYC clocks of settling (>= 9 time
//   constants of the output filter), one cmp_clk pulse one clock high, and at the clock
//   edge that ends it (one clock after the latch decided) the bit is cleared if cmp = 1
//   (VOUT > VREFT) and kept otherwise; the next bit is set on the same edge.
//   After bit 0: done = 1, half_short = 0 (HALF segment in), cmp_en = 0.
//   A new rising edge of trim_en restarts the search from 10000 and clears done;
//   trim_en falling during a search does not stop it.
//
// Load: code_in is taken on a rising edge of load only, and never while a search runs
// (an edge during a search is ignored). A level-sensitive load would overwrite the code
// that a search has just found on a die that ties load to 1 with blank fuses.
//
// trim_en and load come from pins: each passes a two-flop synchroniser before its edge
// detector. code_in is static (fuses or tester) when load rises. cmp comes from the
// comparator's set-reset latch, which holds it from the cmp_clk rise to the next one.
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
      half_short <= 1'b1;
    end else begin
      case (state)
        S_IDLE: begin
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
