# mirto_ctrl through the kit's stock OpenROAD flow (included by the top Makefile).
# Everything it writes goes under build/flow.
#
#   make flow   flow/run.sh: OpenROAD-flow-scripts ($FLOW_HOME, ihp-sg13g2) to the routed design,
#               timing at the slow and fast Liberty with a 5% derate (flow/sta.tcl), and the
#               figures of bench `flow` (violations, setup and hold slack at each corner).
#               About a CPU-minute, one thread. signoff runs the same script in its own folder.

.PHONY: flow

flow: venv
	bash flow/run.sh build/flow
