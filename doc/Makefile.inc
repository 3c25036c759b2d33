# The datasheet and its record (included by the top Makefile). Neither is part of `make check`.
#
#   make record BUILD=path/to/build [WALL='1784 s (29.7 min)']
#                   copies the small result tables of a whole signoff run (the build folder of a
#                   clone in which `make check` ran; its commit is read with git in BUILD/..)
#                   into doc/record/ci (scripts/record_run.py)
#   make datasheet  doc/datasheet.md, doc/plots/*.png and README's results table from
#                   doc/record/ci, and the model's doc/record/tuning.csv and
#                   doc/record/phase_noise.csv where they are there (scripts/datasheet.py)

RECORD ?= doc/record/ci

.PHONY: datasheet record

datasheet: venv
	$(PY) scripts/datasheet.py --record $(RECORD)

record: venv
	@test -n "$(BUILD)" || { echo "usage: make record BUILD=path/to/build [WALL='...']" >&2; exit 2; }
	$(PY) scripts/record_run.py $(BUILD) $(RECORD) $(if $(WALL),--wall '$(WALL)')
