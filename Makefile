# snapccs: characterise sky130_fd_sc_hd cells and sign the Liberty off.
# `make lib` installs into .venv and writes the Liberty; `make check` is the test command CI runs.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3.11
VENV = .venv
CONFIG = configs/sky130_hd.toml
# The netlist flavours of CONFIG, each signed off by signoff/hd_<flavour>.toml. They are read from
# CONFIG so that the list stands in one place; an empty list would let every loop below pass unrun.
FLAVOURS := $(shell $(PYTHON) -c 'import sys, tomllib; print(*tomllib.load(open(sys.argv[1], "rb"))["library"]["flavours"])' $(CONFIG))
ifeq ($(strip $(FLAVOURS)),)
$(error make: no [library] flavours could be read from $(CONFIG) with $(PYTHON))
endif
LIB_NAME = sky130_fd_sc_hd__tt_025C_1v80.lib
# The fixed sample of cells on which CI runs release 2 (signoff/hd_corners_sample.toml lists the same).
R2_SAMPLE := $(shell $(PYTHON) -c 'import sys, tomllib; print(*tomllib.load(open(sys.argv[1], "rb"))["release2"]["sample"])' $(CONFIG))
ifeq ($(strip $(R2_SAMPLE)),)
$(error make: no [release2] sample could be read from $(CONFIG) with $(PYTHON))
endif
# signoff runs `python3 -m snapccs.bench.<name>`: the venv's python comes first.
VENV_PATH = PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: install models extract tt lib fit fit-sample grids subgrids corners waveform plan test signoff signoff-corners \
	pending check bench release clean require-signoff sample report paths map unseen

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

install: $(VENV)/.installed

# The tt section of the kit's device models, which every deck includes: written before any ngspice or
# signoff run starts, and only when its text changes, because other runs may be reading it.
models: $(VENV)/.installed
	$(VENV)/bin/snapccs models --config $(CONFIG)

# Magic's extraction of every cell into build/extracted/, checked against the kit's transistors;
# writes build/extraction.md.
extract: $(VENV)/.installed
	$(VENV)/bin/snapccs extract --config $(CONFIG)

# The tt Liberty of every flavour, then release 2 on every cell.
tt: extract models
	$(VENV)/bin/snapccs characterise --config $(CONFIG)
	$(VENV)/bin/snapccs characterise --config $(CONFIG) --flavours plain --cells sky130_fd_sc_hd__clkbuf_1 \
	  --lib-out build/lib/sample/sky130_fd_sc_hd__clkbuf_1__tt_025C_1v80.lib

lib: tt fit

# Release 2: the training and held-out runs at the (V, T) points of [release2], the fit of every timing
# group and its predictions at the held-out points; fit-sample does the same on CI's sample of cells.
fit: extract models
	$(VENV)/bin/snapccs fit --config $(CONFIG)

fit-sample: extract models
	$(VENV)/bin/snapccs fit --config $(CONFIG) --cells $(R2_SAMPLE)

# The release 2 sub-grid of every timing group, chosen by its measured miss; writes configs/grids/vt.toml,
# which is committed.
subgrids: extract models
	$(VENV)/bin/snapccs subgrids --config $(CONFIG)

# The kit's shipped corners and the three targets; writes reports/corners.md.
corners: $(VENV)/.installed
	$(VENV)/bin/snapccs corners --config $(CONFIG)

# The input edge of every deck, measured in a fanout-of-four chain of the kit's inv_1; writes
# snapccs/decks/driver_waveform.toml, which is committed.
waveform: models
	$(VENV)/bin/snapccs waveform --config $(CONFIG)

# The widening of every timing group; writes configs/grids/<flavour>.toml, which are committed.
grids: extract models
	$(VENV)/bin/snapccs grids --config $(CONFIG)

# Every written timing group within the bound at the points its grid left out (the unseen sample).
unseen: $(VENV)/.installed
	$(VENV)/bin/python -m snapccs.unseen build/summary.json --flavours $(FLAVOURS)

plan: $(VENV)/.installed
	$(VENV)/bin/snapccs plan --config $(CONFIG)

test: models
	$(VENV)/bin/python -m pytest -q

require-signoff:
	@command -v signoff >/dev/null 2>&1 || { \
	  echo "make: snapccs needs the signoff command on PATH (see 'signoff help models'); it was not found" >&2; \
	  exit 1; }

# PASS or OPEN exits 0; FAIL and ERROR exit non-zero. The last line must be the verdict.
signoff: require-signoff models
	@mkdir -p build
	@for flavour in $(FLAVOURS); do \
	  $(VENV_PATH) signoff run signoff/hd_$$flavour.toml | tee build/signoff-hd_$$flavour.out; \
	  tail -n 1 build/signoff-hd_$$flavour.out | grep -Eq '^SIGNOFF (PASS|OPEN)([^A-Z]|$$)' || { \
	    echo "make signoff: the last line of hd_$$flavour is not SIGNOFF PASS or SIGNOFF OPEN" >&2; exit 1; }; \
	done

# The predicted corners on CI's sample of cells (CORNERS=hd_corners for every cell, after make lib).
CORNERS ?= hd_corners_sample
signoff-corners: require-signoff models
	@mkdir -p build
	$(VENV_PATH) signoff run signoff/$(CORNERS).toml | tee build/signoff-$(CORNERS).out
	@tail -n 1 build/signoff-$(CORNERS).out | grep -Eq '^SIGNOFF (PASS|OPEN)([^A-Z]|$$)' || { \
	  echo "make signoff-corners: the last line of $(CORNERS) is not SIGNOFF PASS or SIGNOFF OPEN" >&2; exit 1; }

# OpenSTA times the committed short paths with every delay calculator against one ngspice run of them,
# the runs of every flavour in one pool; fails on any error, warning or crash and on an arrival more than
# 10 % off under dmp_ceff_elmore or ccs_ceff.
PATHS_OUT ?= build
paths: models
	$(VENV)/bin/snapccs paths --config $(CONFIG) --out-dir $(PATHS_OUT)

# Yosys maps tests/cases/yosys/adder_select.v onto the Liberty with abc -liberty; fails on an error,
# a warning other than ABC's note on combinational networks, or a cell that the Liberty does not define.
map: $(VENV)/.installed
	@for flavour in $(FLAVOURS); do \
	  $(VENV)/bin/python -m snapccs.mapping --lib build/lib/$$flavour/$(LIB_NAME) --out build/yosys/$$flavour; \
	done

pending: $(VENV)/.installed
	$(VENV)/bin/python -m snapccs.pending signoff/pending

# The library is built first: the tests read it and its cache (a copy rebuilt at another root). Each
# stage prints its start time, from which make bench splits a CI run.
STAGE = @echo "make check: stage $(1) starts at $$(date +%s.%N)"
check: require-signoff
	$(call STAGE,extraction)
	$(MAKE) --no-print-directory extract models
	$(call STAGE,characterisation)
	$(MAKE) --no-print-directory tt
	$(MAKE) --no-print-directory unseen
	$(call STAGE,release 2)
	$(MAKE) --no-print-directory fit-sample
	$(call STAGE,timed paths)
	$(MAKE) --no-print-directory paths
	$(call STAGE,Yosys mapping)
	$(MAKE) --no-print-directory map
	$(call STAGE,pytest)
	$(MAKE) --no-print-directory test
	$(call STAGE,signoff)
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory signoff-corners
	$(MAKE) --no-print-directory pending
	$(call STAGE,end)

# The committed sample: clkbuf_1 only, from the cache of `make lib`; its header names this command.
sample: $(VENV)/.installed
	$(VENV)/bin/snapccs characterise --config $(CONFIG) --flavours plain --cells sky130_fd_sc_hd__clkbuf_1 \
	  --lib-out lib/sky130_fd_sc_hd__clkbuf_1__tt_025C_1v80.lib

# The timed paths, and from the last `make signoff` of each flavour the histograms per cell and arc of
# the reference errors and the CCS playback figures.
report: $(VENV)/.installed
	$(VENV)/bin/snapccs extract --config $(CONFIG) --report reports/extraction.md
	$(MAKE) --no-print-directory paths PATHS_OUT=reports
	@for flavour in $(FLAVOURS); do \
	  $(VENV)/bin/python -m snapccs.report --csv build/signoff/hd_$$flavour/models/reference.tt_025C_1v80.csv \
	    --report-json build/signoff/hd_$$flavour/report.json --lib build/lib/$$flavour/$(LIB_NAME) \
	    --out reports/reference_hd_$$flavour.md --plots reports/reference_hd_$$flavour/; \
	done
	$(VENV)/bin/python -m snapccs.bench.summary --spec $(foreach f,$(FLAVOURS),build/signoff/hd_$(f)/spec) \
	  --out reports/playback.md --plots reports/playback/

bench: $(VENV)/.installed
	$(VENV)/bin/snapccs bench --config $(CONFIG) --out reports/performance.md

release: require-signoff $(VENV)/.installed
	@$(VENV)/bin/python -m snapccs.pending --empty signoff/pending || { \
	  echo "make release: refused while signoff/pending holds a row (or can't be read)" >&2; exit 1; }
	@for flavour in $(FLAVOURS); do $(VENV_PATH) signoff run --release signoff/hd_$$flavour.toml || exit 1; done
	$(VENV_PATH) signoff run --release signoff/hd_corners.toml

clean:
	rm -rf build
