# GEMBAR trim logic: make fragment, included from the top Makefile.
#   make logic-test   compiles and runs both Icarus benches, printing
#                     "failures = N" (self-checking bench) and "unknown_outputs = N" (reset test)
#   make cosim        builds build/cosim/gembar_sar.vvp, the Icarus image that ngspice's
#                     d_cosim loads (simulation="ivlng", sim_args=["$ROOT/build/cosim/gembar_sar.vvp"])

IVERILOG   ?= iverilog
VVP        ?= vvp
RTL_SRC    := rtl/gembar_sar.sv
RTL_TB_DIR := rtl/tb
RTL_BUILD  := build/cosim

.PHONY: logic-test cosim

logic-test: $(RTL_BUILD)/tb_gembar_sar.vvp $(RTL_BUILD)/tb_reset.vvp
	@$(VVP) -n $(RTL_BUILD)/tb_gembar_sar.vvp | grep -v '\$$finish' | tail -n 1
	@$(VVP) -n $(RTL_BUILD)/tb_reset.vvp | grep -v '\$$finish' | tail -n 1

$(RTL_BUILD)/%.vvp: $(RTL_TB_DIR)/%.sv $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL_SRC) $<

cosim: build/cosim/gembar_sar.vvp

build/cosim/gembar_sar.vvp: rtl/gembar_sar_cosim.v $(RTL_SRC)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -Wall -s gembar_sar_cosim -o $@ $(RTL_SRC) rtl/gembar_sar_cosim.v
