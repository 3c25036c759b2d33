# MIRTO build: schematics to netlists, the control logic to a gate netlist for d_cosim,
# the Python environment, tests and sign-off. `make` builds everything from source.
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := mirto_core mirto_bias mirto_buf mirto_bsw_drv mirto_por mirto_drv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VENV := build/venv
PY := $(VENV)/bin/python

.PHONY: all netlists venv test layout layout-extract signoff check main hop-halving crossings \
	push-shares layout-rules layout-png clean
all: netlists rtl venv layout-extract

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

include rtl/Makefile.inc
include flow/Makefile.inc
include doc/Makefile.inc

# The drawn core: Magic runs layout/mirto_core.tcl (the kit's generators), then the GDS gets the
# layers that Magic leaves out (layout/fix_gds.py). The extraction adds the varicaps to Magic's.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/mirto_core.gds
build/layout/mirto_core.gds: layout/mirto_core.tcl layout/fix_gds.py $(VENV)/.done
	@mkdir -p build/layout && rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mirto_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/mirto_core_magic.gds || { echo "Magic wrote no GDS (build/layout/magic.log)" >&2; exit 1; }
	$(PY) layout/fix_gds.py build/layout/mirto_core_magic.gds $@
layout-extract: build/layout/mirto_core_ext.spice
build/layout/mirto_core_ext.spice: build/layout/mirto_core.gds build/xschem/mirto_core.spice layout/extract_core.py signoff/mirto_core.toml
	$(PY) layout/extract_core.py build/xschem/mirto_core.spice signoff/mirto_core.toml $@

# The tests of the project's own measurement code.
test: venv
	$(PY) -m pytest -q tests

# The whole sign-off (minutes): every configuration in signoff/.
signoff: all
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

# What CI runs: build from source, the tests, the whole sign-off, and the open items.
check: all test layout-rules signoff
	@echo "--- signoff/pending (open items) ---"; cat signoff/pending

# The main job: the whole circuit at the typical corner, from power-up through its logic
# (hop: both bands trimmed, written and hopped), then its swing and power at the same corner.
# The three benches run side by side (one core each); each says when it starts and ends.
main: all
	@$(MAKE) --no-print-directory -j3 main-hop main-swing main-power
# the typical corner alone: no mismatch samples (--samples 0), which `make check` runs
main-%:
	@echo "make main: running bench $* at tt ..."
	@signoff sim signoff/mirto.toml $* --corner tt --samples 0 > build/main_$*.log 2>&1 || { cat build/main_$*.log; echo "make main: bench $* failed" >&2; exit 1; }
	@echo "make main: bench $* done:"; grep -v '^Not a sign-off' build/main_$*.log

# The hop's time-step error: the same run at half the step bound (4 ps) and an eighth of the
# truncation bound (reltol 1e-4, trtol 2), outside CI (R18).
hop-halving: all
	HOP_STEP=4e-12 HOP_RELTOL=1e-4 HOP_TRTOL=2 signoff sim signoff/mirto.toml hop --corner tt | tee build/hop_halving.log

# Each block's shortest bench at the specification's crossings, outside CI (doc/crossings.md).
CROSSINGS := ss_cold_hi ff_hot_lo ss_fastrc ff_slowrc
CROSS_BENCHES := power swing tail bswdc bswloop por div hopstress
crossings: all
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
	  echo "crossings: $$b at $$c"; \
	  signoff sim tb/crossings/mirto_crossings.toml $$b --corner $$c > build/crossings/$$b.$$c.log 2>&1; \
	  grep -v '^Not a sign-off' build/crossings/$$b.$$c.log; done; done

# Diagnostic, not part of CI: the pushing shares (doc/pushing.md) at one corner, e.g.
# make push-shares CORNER=ss_cold (~45 short runs, ~15 min on one core).
CORNER ?= tt
push-shares: netlists venv
	$(PY) -m mirto.push_shares $(CORNER) build/push_shares/$(CORNER)

# Figures of two of the kit's rules (LU.b, wide-line space) on the core's layout, for the
# datasheet, and a picture of it; `make layout` draws the GDS. The gate is signoff's DRC.
LAYOUT_GDS := build/layout/mirto_core.gds
layout-rules: venv
	@$(MAKE) --no-print-directory layout
	@$(PY) scripts/layout_rules.py $(LAYOUT_GDS) mirto_core > build/layout/rules.txt; rc=$$?; \
	  if [ $$rc -eq 2 ]; then rm -f build/layout/rules.txt; exit 2; fi; cat build/layout/rules.txt; exit $$rc
layout-png: venv
	@$(MAKE) --no-print-directory layout
	$(PY) scripts/layout_png.py $(LAYOUT_GDS) mirto_core doc/mirto_core_layout.png

clean:
	rm -rf build

# The model's full curves at the typical corner, outside CI (doc/record/*.csv; mirto/curves.py):
# all 16 codes over Vtune 0-1.2 V, and phase noise against offset with each term. The corner's
# header and cells' netlist (the core's extraction) come from a short run of the power bench.
CURVES := build/curves
$(CURVES)/cells/.done: all
	@rm -rf $(CURVES)/cells && mkdir -p $(CURVES)
	signoff sim signoff/mirto.toml power --corner tt --samples 0 -j 1 --out $(CURVES)/cells > $(CURVES)/cells.log 2>&1 \
	  || { cat $(CURVES)/cells.log; exit 1; }
	touch $@
CURVE_FILES = $(CURVES)/cells/spec/power/tt/header.spice $(CURVES)/cells/spec/power/tt/cells.spice
tuning-curves: $(CURVES)/cells/.done
	@$(MAKE) --no-print-directory -j2 $(CURVES)/tuning_b0.csv $(CURVES)/tuning_b1.csv
	{ cat $(CURVES)/tuning_b0.csv; tail -n +3 $(CURVES)/tuning_b1.csv; } > doc/record/tuning.csv
$(CURVES)/tuning_b%.csv: $(CURVES)/cells/.done
	$(PY) -m mirto.curves tuning $(CURVE_FILES) $(CURVES)/tuning $@ $* > $(CURVES)/tuning_b$*.log 2>&1 \
	  || { tail $(CURVES)/tuning_b$*.log; exit 1; }
pn-curves: $(CURVES)/cells/.done
	$(PY) -m mirto.curves pn $(CURVE_FILES) $(CURVES)/pn doc/record/phase_noise.csv | tee $(CURVES)/pn.log
.PHONY: tuning-curves pn-curves
