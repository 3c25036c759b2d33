# MIRTO control logic and its mixed-signal neighbours (included by the top Makefile).
# Every target here writes under build/rtl, and `make logic` under build/logic, only.
#
#   make rtl        synthesis of rtl/mirto_ctrl.sv to the kit's cells (Yosys), and the Icarus
#                   image of the gate netlist that ngspice's d_cosim loads (simulation="ivlng")
#   make logic      the logic's self-checking bench and reset test (tb/logic) on the gate netlist
#                   and the RTL, as signoff's bench `logic` runs them; logs under build/logic

RTL_BUILD   := build/rtl
RTL_CELLDIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: rtl logic

rtl: $(RTL_BUILD)/mirto_ctrl.vvp

logic: rtl venv
	$(PY) -m mirto.bench_logic

# Gate netlist: yosys (read_slang, synth, dfflibmap, abc, opt_clean) against the typical Liberty.
$(RTL_BUILD)/mirto_ctrl_syn.v: rtl/mirto_ctrl.sv rtl/synth.tcl
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

# Icarus image for d_cosim: the gate netlist with the kit's cell models, top fixed to mirto_ctrl
# (the cell library's unused modules would otherwise be roots too). Icarus prints a 'sorry'
# line for each edge-sensitive ifnone path in the cells' specify blocks: timing is not
# simulated (zero-delay cells), so those go to the log; any other message fails the build.
$(RTL_BUILD)/mirto_ctrl.vvp: $(RTL_BUILD)/mirto_ctrl_syn.v
	iverilog -g2012 -s mirto_ctrl -o $@ \
	  $(RTL_CELLDIR)/sg13g2_udp.v $(RTL_CELLDIR)/sg13g2_stdcell.v $< \
	  2> $(RTL_BUILD)/iverilog.log || { cat $(RTL_BUILD)/iverilog.log; rm -f $@; exit 1; }
	@if grep -v 'sorry: ifnone with an edge-sensitive path is not supported' \
	  $(RTL_BUILD)/iverilog.log | grep -q .; then \
	  grep -v 'sorry: ifnone' $(RTL_BUILD)/iverilog.log; rm -f $@; exit 1; fi
