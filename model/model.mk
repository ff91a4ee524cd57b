# GEMBAR real-number model: make fragment, included from the top Makefile.
#   make model-test   runs the fit's tests (tests/test_fit.py, pytest; they also run the
#                     model in Icarus against the fit's equations and with bad parameter
#                     files) and compiles the model with its sweep driver into
#                     build/model/tb_model_sweep.vvp
# The model against the transistors is the command bench benches/model.py (signoff, once
# per corner), which fits the parameters from block runs and writes them to its run folder.

IVERILOG    ?= iverilog
PYTEST      ?= python3 -m pytest
MODEL_SRC   := model/gembar_model.sv
MODEL_BUILD := build/model

.PHONY: model-test

model-test: $(MODEL_BUILD)/tb_model_sweep.vvp
	$(PYTEST) -q -p no:cacheprovider tests/test_fit.py

$(MODEL_BUILD)/tb_model_sweep.vvp: model/tb_model_sweep.sv $(MODEL_SRC)
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_model_sweep -o $@ $(MODEL_SRC) model/tb_model_sweep.sv

# each corner's fitted parameters, committed in model/params/ for the logic's bench:
# benches/model.py fits them in its run folder, and this copies them
.PHONY: model-params

model-params:
	signoff sim signoff/gembar.toml model --samples 0 --out build/model/fit
	@mkdir -p model/params
	for c in tt slow_cold fast_hot; do cp build/model/fit/spec/model/$$c/params.txt model/params/$$c.txt; done
