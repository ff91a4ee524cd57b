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

# copy each corner's fitted parameters into model/params/ for the logic bench
.PHONY: model-params

model-params:
	signoff sim signoff/gembar.toml model --samples 0 --out build/model/fit
	@mkdir -p model/params
	for c in tt slow_cold fast_hot; do cp build/model/fit/spec/model/$$c/params.txt model/params/$$c.txt; done
