IVERILOG      ?= iverilog
VVP           ?= vvp
RTL_SRC       := rtl/gembar_sar.sv
RTL_TB_DIR    := rtl/tb
RTL_BUILD     := build/cosim
LOGIC_MODEL   := model/gembar_model.sv
LOGIC_CORNERS := tt slow_cold fast_hot

.PHONY: logic-test cosim

# self-checking bench at each corner, failures summed
logic-test: $(RTL_BUILD)/tb_gembar_sar.vvp $(RTL_BUILD)/tb_reset.vvp
	@total=0; \
	for corner in $(LOGIC_CORNERS); do \
	  params=model/params/$$corner.txt; \
	  log=$(RTL_BUILD)/tb_gembar_sar_$$corner.log; \
	  [ -f $$params ] || { echo "logic-test: $$params missing" >&2; exit 1; }; \
	  $(VVP) -n $(RTL_BUILD)/tb_gembar_sar.vvp +params=$$params > $$log 2>&1 || \
	    { cat $$log >&2; echo "logic-test: the bench stopped at $$corner" >&2; exit 1; }; \
	  n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  [ "$$(grep -c '^failures = ' $$log)" = 1 ] && [ -n "$$n" ] || \
	    { cat $$log >&2; echo "logic-test: no failures line at $$corner" >&2; exit 1; }; \
	  grep '^FAIL' $$log | sed "s/^/$$corner: /" >&2; \
	  total=$$((total + n)); \
	done; \
	log=$(RTL_BUILD)/tb_reset.log; \
	$(VVP) -n $(RTL_BUILD)/tb_reset.vvp > $$log 2>&1 || \
	  { cat $$log >&2; echo "logic-test: the reset test stopped" >&2; exit 1; }; \
	unknown=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $$log); \
	[ "$$(grep -c '^unknown_outputs = ' $$log)" = 1 ] && [ -n "$$unknown" ] || \
	  { cat $$log >&2; echo "logic-test: no unknown_outputs line" >&2; exit 1; }; \
	echo "failures = $$total"; \
	echo "unknown_outputs = $$unknown"

$(RTL_BUILD)/tb_gembar_sar.vvp: $(RTL_TB_DIR)/tb_gembar_sar.sv $(RTL_SRC) $(LOGIC_MODEL)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_gembar_sar -o $@ $(RTL_SRC) $(LOGIC_MODEL) $<

$(RTL_BUILD)/tb_reset.vvp: $(RTL_TB_DIR)/tb_reset.sv $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_reset -o $@ $(RTL_SRC) $<

# the image that ngspice's d_cosim loads
cosim: build/cosim/gembar_sar.vvp

build/cosim/gembar_sar.vvp: rtl/gembar_sar_cosim.v $(RTL_SRC)
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -Wall -s gembar_sar_cosim -o $@ $(RTL_SRC) rtl/gembar_sar_cosim.v

# the offset tester of benches/cmp_offset.sp: an 8-bit search of VREFT
cosim: build/cosim/offset_sar8.vvp

build/cosim/offset_sar8.vvp: benches/offset_sar.v
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -Wall -Poffset_sar.BITS=8 -s offset_sar -o $@ $<
