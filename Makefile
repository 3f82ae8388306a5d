# zapla: one Makefile drives the library flow.
#   make        set up .venv if missing, build every cell, run every check, write the reports
#   make test   the test suite: the same checks, then tests that damage copies and expect failure
SHELL := /bin/bash
PY312 ?= $(or $(wildcard $(PYENV_ROOT)/versions/3.12.1/bin/python),$(shell command -v python3.12))
VENV := .venv
PY := $(VENV)/bin/python
LIB := $(PY) -m zapla.library
TIMING := build/timing.txt
# time one step into $(TIMING), wall and CPU seconds (user + system of all it ran, from bash's
# `times`, written to a file: in a pipe or $(...) it would count a subshell's):
# $(call timed,name,command)
timed = (s=$$(date +%s); $(2); rc=$$?; times > $(TIMING).$(1); \
  cpu=$$(awk 'END { for (i = 1; i <= 2; i++) { split($$i, a, /[ms]/); t += a[1] * 60 + a[2] } printf "%d", t }' $(TIMING).$(1)); \
  rm -f $(TIMING).$(1); printf '%-9s %5d s %6d s cpu\n' $(1) $$(( $$(date +%s) - s )) $$cpu >> $(TIMING); exit $$rc)

CHAR := $(PY) -m zapla.char.run
# Nothing is read from or cached in HOME (CI runs with an empty one): uv's cache, matplotlib's
# font cache and KLayout's settings folder live in the checkout.
export UV_CACHE_DIR := $(CURDIR)/.venv/uv-cache
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export KLAYOUT_HOME := $(CURDIR)/build/klayout

.PHONY: all setup cells drc lvs xor check pex char char-full kitref views report array array-report seu testarray drvcol macros macro-power sweep sweep-ci char-sweep char-sweep-ci block bench bench-minimise figures figures-audit test stages-and-tests pytest-a pytest-b pytest-f pytest-m timing clean

# the suite runs before the figures: its tests leave the records the figures list reads
all: check char-full kitref array-report testarray drvcol macros macro-power sweep char-sweep block seu report bench pytest-a pytest-b pytest-f pytest-m figures timing

setup: $(VENV)/.done

$(VENV)/.done: Makefile
	@test -n "$(PY312)" || { echo "no Python 3.12: set PY312=/path/to/python3.12"; exit 1; }
	test -x $(PY) || $(PY312) -m venv $(VENV)
	$(PY) -m pip install -q --no-cache-dir uv
	@# only what the project imports (klayout, matplotlib, pytest) and the extractor it runs (kpex)
	$(VENV)/bin/uv pip install -q --python $(PY) klayout==0.30.12 matplotlib==3.11.2 pytest==9.2.0 klayout-pex==0.6.12
	@# the console script: zapla runs from this checkout (nothing else is installed for it)
	printf '#!/bin/sh\nPYTHONPATH="%s$${PYTHONPATH:+:$$PYTHONPATH}" exec "%s" -m zapla.pla.cli "$$@"\n' "$(CURDIR)" "$(CURDIR)/$(PY)" > $(VENV)/bin/zapla
	chmod +x $(VENV)/bin/zapla
	touch $@

cells: setup
	@mkdir -p build; : > $(TIMING)
	@$(call timed,cells,$(LIB) cells)

drc: cells
	@$(call timed,drc,$(LIB) drc)

lvs: cells
	@$(call timed,lvs,$(LIB) lvs)

xor: cells
	@$(call timed,xor,$(LIB) xor)

# every check runs even when an earlier one fails; the target fails if any did
check: cells
	@rc=0; for c in drc lvs xor; do $(call timed,$$c,$(LIB) $$c) || rc=1; done; exit $$rc

# extraction (klayout-pex 2.5D RC) of every cell; kitref measures the kit's equivalent cells on
# the same bench
pex: cells
	@$(call timed,pex,$(CHAR) pex)

# every cell's tables come from its committed record (lib/char/<cell>_<corner>.json), taken only
# when the record's key is the rebuilt cell's GDS and extracted netlist and the bench's version;
# one point per timed cell re-simulated at typ and slow within 10 % of its table, and the
# functional, tie and rail checks (zapla/char/run.py, zapla/char/verify.py)
char: pex
	@$(call timed,char,$(CHAR) char)

# every table re-simulated at the three corners (about 90 min of CPU): rewrites the records and
# regenerates the views from them; run it after changing a cell, a schematic or a bench
char-full: pex
	@$(call timed,charfull,$(CHAR) full)
	$(PY) -m zapla.views

kitref: setup
	@$(call timed,kitref,$(CHAR) kitref)

# regenerate the committed views: lef/zapla.lef, lib/zapla_<corner>.lib, verilog/zapla.v
views: char
	$(PY) -m zapla.views

report: setup
	$(LIB) report

# the PLA critical path (conditional evaluation and Blair-style) at tt and ss on extracted
# netlists: the row cells' (pex), then the product/output lines and delay chains that
# zapla.char.array_pex draws, signs off and extracts; the verdicts in build/array/results.json.
# array-report (in make) adds the power sweep and the schematic comparison: reports/array.md and
# build/array/*.png
array: pex
	@$(call timed,array,$(PY) -m zapla.char.array_bench checks)

array-report: pex
	@$(call timed,array,$(PY) -m zapla.char.array_bench)

# single-event bench on extracted netlists: the SET filter's width (reports/setf.md, .json), then
# critical charge per node (zapla_dff, zapla_tmrdff, the PLA's a and b) at tt and ss and
# single-copy injection: reports/seu.md, reports/seu.json
seu: pex
	@$(call timed,setf,$(PY) -m zapla.char.setf_bench)
	@$(call timed,seu,$(PY) -m zapla.char.seu)

# the PLA test array (tests/cases/test_array_4x6x3.pla) with its periphery, both drivers, kit DRC
# and LVS: reports/test_array.md
testarray: setup
	@$(call timed,testarray,$(PY) -m zapla.pla.tiler)

# the driver column (zapla.cells.column): slices of 16 and 17 product lines (AND plane | column |
# OR plane), both drivers, kit DRC and deep LVS, the 16-line slices extracted, every tile XORed
# against the kit's cells: build/drvcol/results.json, reports/drvcol.md
drvcol: setup
	@$(call timed,drvcol,$(PY) -m zapla.pla.column)

# the PLA macro on tests/cases/ess4x4_12.pla and ess6x6_38.pla (zapla build, TMR outputs): kit
# DRC and LVS, extraction of the whole macro, the truth table through the TMR outputs at tt and
# ss, block LEF / Liberty / Verilog: build/macros/, verdicts in build/macros/results.json,
# reports/pla.md
macros: setup
	@$(call timed,macros,$(PY) -m zapla.pla.macro_flow)

# the same cases also as Blair-style macros, and active power at 50, 100, 150 and 200 MHz for
# both drivers (reports/pla.md)
macro-power: macros
	@$(call timed,power,$(PY) -m zapla.pla.macro_flow power)

# specification 7.2, the shape sweep: random personalities (fixed seed) of every (inputs, outputs)
# pair inside the stated limits, at their most terms and at one count below, and every corner of
# the limits in all eight (literals, driver, TMR) combinations, each built by `zapla build
# --signoff` (kit DRC and LVS), and one shape past each limit, which must be refused naming it:
# reports/sweep.md, reports/sweep.json (about 340 sign-offs). sweep-ci (in make test): the corners
# and the shapes past the limits, six of them signed off: build/sweep/results.json
sweep: setup
	@$(call timed,sweep,$(PY) -m zapla.pla.sweep)

sweep-ci: setup
	@$(call timed,sweep,$(PY) -m zapla.pla.sweep ci)

# specification 10.1, the characterisation sweep: the personalities tests/cases/char_*.pla (an
# output always 0 or always 1, one term, one input, an output that changes once over the rows) in
# both drivers with and without TMR, and random shapes (fixed seed) of 1-8 inputs, 1-9 outputs and
# 1-38 terms, each through `zapla build --signoff --char`: every truth-table row at tt and ss after
# extraction and a Liberty per corner that OpenSTA reads: reports/char_sweep.md,
# reports/char_sweep.json. char-sweep-ci (in make test): eight of them, each kind at least once,
# both drivers, with and without TMR: build/char_sweep/results.json
char-sweep: setup
	@$(call timed,char-sweep,$(PY) -m zapla.pla.char_sweep)

char-sweep-ci: setup
	@$(call timed,char-sweep,$(PY) -m zapla.pla.char_sweep ci)

# specification 13: flow/block.v with the PLA macro of tests/cases/block_fsm.pla, synthesised onto zapla
# cells by Yosys, placed and routed by OpenROAD (flow/block.tcl) on the zapla site, merged with the
# cells' GDS (def2stream), kit DRC and deep LVS, OpenSTA with SPEF at typ and slow:
# build/block/summary.json, reports/block.md. The macro's Liberty is committed in flow/
# (re-characterise after changing the personality: $(PY) flow/run_block.py --char)
block: cells
	@$(call timed,block,$(PY) flow/run_block.py)

# minimiser benchmark (not a timed test): reports/minimise.md
bench-minimise: setup
	$(PY) -m zapla.pla.bench

# speed benchmarks, not timed tests: generation, minimiser, characterisation CPU per point and the
# block on 2 CPUs (about 5 min): reports/bench.md and reports/bench.json, which the figures read
bench: pex
	@$(call timed,bench,$(PY) flow/bench.py)

# the figures list (zapla/figures.py): every target, cell, feature and planted fault of
# docs/specification.md with its latest measured value or evidence: reports/figures.md
figures: setup
	$(PY) -m zapla.figures

# make test runs the macro flow, the longest stage (its 6/6/38 extraction alone takes 9 to 14 min
# of one core, then the truth tables), beside everything else, which runs at a lower priority so
# that the extraction is not starved: the other stages two at a time, the cells' report, then the
# tests in three groups; test_macro.py reads the macro flow's verdicts, so it runs once that is done.
# A and B are split by measured CPU time (on 8 cores A, the SEU and damaged-copy tests, took
# 351 s of CPU, B 296 s); F plants the faults that are patches (tests/faults/) into copies of the
# checkout and rebuilds, extracts and simulates there (about 360 s of wall time on 8 cores).
JOBS ?= 2
STAGES := check char kitref array testarray drvcol block sweep-ci char-sweep-ci
TESTS_A := tests/test_seu.py tests/test_damaged.py tests/test_library.py tests/test_lef.py tests/test_verilog.py
TESTS_M := tests/test_macro.py
TESTS_F := tests/test_faults.py
TESTS_B := $(filter-out $(TESTS_A) $(TESTS_M) $(TESTS_F),$(wildcard tests/test_*.py))

# The report comes before the tests: it writes build/results/kit_bench.json, which the figures
# list reads. make test never rewrites reports/figures.md: its last step (figures-audit) compares
# the committed list with what this run measured and the records its tests left, after all the
# tests have run; .ci/run then prints the not-met table.
test: cells
	@nice -n 10 $(MAKE) --no-print-directory stages-and-tests & rest=$$!; \
	  $(MAKE) --no-print-directory macros; rc=$$?; wait $$rest || rc=1; exit $$rc
	@$(MAKE) --no-print-directory pytest-m
	@$(MAKE) --no-print-directory figures-audit timing

stages-and-tests: cells
	@$(MAKE) --no-print-directory -j$(JOBS) $(STAGES)
	@$(LIB) report
	@$(MAKE) --no-print-directory -j3 pytest-a pytest-b pytest-f

figures-audit: setup
	@$(call timed,audit,$(PY) -m zapla.figures --audit)

pytest-a pytest-b pytest-f pytest-m: setup
	@$(call timed,$@,$(PY) -m pytest -q -p no:cacheprovider --durations=25 \
	  $(if $(filter pytest-a,$@),$(TESTS_A),$(if $(filter pytest-m,$@),$(TESTS_M),$(if $(filter pytest-f,$@),$(TESTS_F),$(TESTS_B)))))

timing:
	@echo "--- timing ---"; cat $(TIMING)

clean:
	rm -rf build
