# aspen-bounce: Liberty of the sg13g2_io pads from ngspice
#   make            the default cell list at typ, build/lib/typ/aspen_bounce_typ.lib
#   make test       the unit tests
#   make sample     the CI sample, build/sample/typ/aspen_bounce_typ.lib
#   make corners-sample  the CI corners, build/corners/CORNER/aspen_bounce_CORNER.lib for slow, fast,
#                   fast_1p65 and sf (config/ci_corners.txt, reduced grid, no noise tables)
#   make qa-corners the kit-median, three-state logic and core gate rows of make qa on the CI corners,
#                   build/qa/CORNER and build/report/sample
#   make qa-full    every row of make qa but the unseen points, timed path and readers, on the
#                   whole library of each corner in CORNERS, build/qa/lib/CORNER and build/report
#   make netlist    the kit CDL converted again, build/netlist/sg13g2_io.sp and its group form
#                   build/netlist/sg13g2_io_group.sp
#   make signoff    signoff run on the CI sample
#   make signoff-full  signoff run on all eight corners and the whole cell list (before a release)
#   make qa         own QA of the CI sample against the kit and direct ngspice runs, build/qa/typ
#                   and build/report (QA_LIB=build/lib/typ/aspen_bounce_typ.lib for the whole cell list)
#   make bench      a cold build of the CI sample, timed (BENCH_CELLS=config/cells.txt for all ten)
#   make ssn        the switching-noise study at typ, build/report/ssn.md (ssn-sample: the CI sample)
#   make skew       two groups of drivers launched dT apart at typ, build/report/skew.md
#                   (skew-sample: the CI sample, build/report/sample/skew.md)
#   make quiet      the quiet-driver feed-through curves at typ, build/report/quiet.md
#                   (quiet-sample: the CI sample, build/report/sample/quiet.md)
#   make damping    the damping-resistor trade study at typ, build/report/damping.md
#                   (damping-sample: the CI sample, build/report/sample/damping.md)
#   make pushout-sdf  the study's pushout at one package and N as SDF for a netlist,
#                   build/report/pushout_PGA2_4.sdf (PUSHOUT_PACKAGE, PUSHOUT_COUNT, PUSHOUT_VERILOG)

PYTHON ?= python3
CORNERS ?= typ
CELLS ?= config/cells.txt
SAMPLE_CELLS := config/ci_sample.txt
CI_CORNERS := slow fast fast_1p65 sf
ALL_CORNERS := typ slow fast typ_1p5 slow_1p35 fast_1p65 sf fs
CI_CORNER_CELLS := config/ci_corners.txt
BENCH_CELLS ?= $(SAMPLE_CELLS)
PUSHOUT_PACKAGE ?= PGA2
PUSHOUT_COUNT ?= 4
PUSHOUT_VERILOG ?= sta/pushout_path.v
QA_LIB ?= build/sample/typ/aspen_bounce_typ.lib
WORKERS ?=
DATE := $(shell date +%F)
comma := ,

VENV := .venv
PY := $(VENV)/bin/python
SETUP := $(VENV)/.installed
SOURCES := $(filter-out aspen_bounce/bench.py aspen_bounce/decks/qa_% aspen_bounce/decks/ssn% aspen_bounce/decks/quiet% aspen_bounce/decks/damping%,$(wildcard aspen_bounce/*.py aspen_bounce/decks/*.j2))
export PDK := ihp-sg13g2

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold the ihp-sg13g2 kit)
endif

.PHONY: all test sample corners-sample netlist signoff signoff-full qa qa-corners qa-full bench ssn ssn-sample skew skew-sample quiet quiet-sample damping damping-sample pushout-sdf check clean
.DELETE_ON_ERROR:

all: $(foreach corner,$(CORNERS),build/lib/$(corner)/aspen_bounce_$(corner).lib)

$(SETUP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

test: $(SETUP)
	$(PY) -m pytest -q

check: $(SETUP)
	$(PY) -m aspen_bounce.cli check --cells $(CELLS)

netlist: $(SETUP)
	$(PY) -m aspen_bounce.netlist --out build/netlist/sg13g2_io.sp --group-out build/netlist/sg13g2_io_group.sp

# One library per corner and cell list, with the characteriser's own options after them; ngspice
# results come from build/cache when nothing changed. Each build keeps its workers' run folders under
# its own output, so that two builds can run at once.
define library
$(1)/aspen_bounce_$(2).lib: $(SETUP) $(SOURCES) $(3) config/corners.toml netlist/sg13g2_io.sp
	$(PY) -m aspen_bounce.cli characterise --corner $(2) --cells $(3) --out $(1) --runs $(1)/run --date $(DATE) $(4)$(if $(WORKERS),--workers $(WORKERS))
	$(PY) -m aspen_bounce.liberty merge --header $(1)/header.lib --out $$@ $$$$(cat $(1)/cells.list)
endef
$(foreach corner,$(sort $(CORNERS) $(ALL_CORNERS)),$(eval $(call library,build/lib/$(corner),$(corner),$(CELLS))))
$(eval $(call library,build/sample/typ,typ,$(SAMPLE_CELLS)))
$(foreach corner,$(CI_CORNERS),$(eval $(call library,build/corners/$(corner),$(corner),$(CI_CORNER_CELLS),--grid reduced --no-noise )))

sample: build/sample/typ/aspen_bounce_typ.lib

corners-sample: $(foreach corner,$(CI_CORNERS),build/corners/$(corner)/aspen_bounce_$(corner).lib)

signoff: sample netlist
	signoff run signoff/aspen_bounce.toml

signoff-full: netlist $(foreach corner,$(ALL_CORNERS),build/lib/$(corner)/aspen_bounce_$(corner).lib)
	signoff run signoff/aspen_bounce_full.toml

qa: $(QA_LIB) config/qa.toml
	$(PY) -m aspen_bounce.qa --lib $< --corner typ --out build/qa/typ --runs build/run/qa/typ --report build/report $(if $(WORKERS),--workers $(WORKERS))

# The rows whose points follow each corner's own tables, need none, or lie on the kit's index grids,
# which are the same at every corner; a corner without a kit table prints its kit row as none
# QA rows of one corner: rows, library folder, QA folder under build/qa and build/run/qa, report folder
qa_rows = $(PY) -m aspen_bounce.qa --rows $(1) --lib $(2)/aspen_bounce_$(corner).lib --corner $(corner) --out build/qa/$(3) --runs build/run/qa/$(3) --report $(4) $(if $(WORKERS),--workers $(WORKERS))

qa-corners: corners-sample
	$(foreach corner,$(CI_CORNERS),$(call qa_rows,kit$(comma)logic$(comma)core_gate,build/corners/$(corner),$(corner),build/report/sample) &&) true

qa-full: $(foreach corner,$(CORNERS),build/lib/$(corner)/aspen_bounce_$(corner).lib) config/qa.toml
	$(foreach corner,$(CORNERS),$(call qa_rows,kit$(comma)capacitance$(comma)bidirectional$(comma)disable$(comma)enable$(comma)logic$(comma)core_gate$(comma)unseen$(comma)playback,build/lib/$(corner),lib/$(corner),build/report) &&) true

ssn: $(SETUP)
	$(PY) -m aspen_bounce.studies.ssn --out build/ssn --report build/report $(if $(WORKERS),--workers $(WORKERS))
	$(MAKE) pushout-sdf

ssn-sample: $(SETUP)
	$(PY) -m aspen_bounce.studies.ssn --sample --out build/ssn/sample --report build/report/sample $(if $(WORKERS),--workers $(WORKERS))

skew: $(SETUP)
	$(PY) -m aspen_bounce.studies.skew --out build/skew --report build/report $(if $(WORKERS),--workers $(WORKERS))

skew-sample: $(SETUP)
	$(PY) -m aspen_bounce.studies.skew --sample --out build/skew/sample --report build/report/sample $(if $(WORKERS),--workers $(WORKERS))

quiet: $(SETUP)
	$(PY) -m aspen_bounce.studies.quiet --out build/quiet --report build/report $(if $(WORKERS),--workers $(WORKERS))

quiet-sample: $(SETUP)
	$(PY) -m aspen_bounce.studies.quiet --sample --out build/quiet/sample --report build/report/sample $(if $(WORKERS),--workers $(WORKERS))

damping: $(SETUP)
	$(PY) -m aspen_bounce.studies.damping --out build/damping --report build/report $(if $(WORKERS),--workers $(WORKERS))

damping-sample: $(SETUP)
	$(PY) -m aspen_bounce.studies.damping --sample --out build/damping/sample --report build/report/sample $(if $(WORKERS),--workers $(WORKERS))

pushout-sdf: $(SETUP)
	$(PY) -m aspen_bounce.studies.ssn.sdf --study build/ssn/ssn_typ.json --package $(PUSHOUT_PACKAGE) \
	    --count $(PUSHOUT_COUNT) --verilog $(PUSHOUT_VERILOG) \
	    --out build/report/pushout_$(PUSHOUT_PACKAGE)_$(PUSHOUT_COUNT).sdf

bench: $(SETUP)
	$(PY) -m aspen_bounce.bench --cells $(BENCH_CELLS) $(if $(WORKERS),--workers $(WORKERS))

clean:
	rm -rf build
