# The trim logic through the kit's stock OpenROAD flow; all output under build/flow/.
.PHONY: flow
flow:
	bash flow/run_flow.sh
