VENV := .venv
PYTHON ?= $(VENV)/bin/python
POPLIN := $(PYTHON) -m poplin.cli
SETUP := $(filter $(VENV)/bin/python,$(PYTHON))
LIST ?= default
CORNERS := tt ss ff
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --no-print-directory
export PYTHON

CELLS := $(shell python3 -m poplin.config $(LIST) 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(CELLS))
endif
TARGETS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/cells/$(corner)/$(cell).lib))

.PHONY: all sample libs check check-own pending clean FORCE roundtrip roundtrip-file stacompare peer peer-ci bench convergence tolerance static-states hold-checks history charge-noise grid-study floor step-study

all: | $(SETUP)
	$(MAKE) libs LIST=default

sample: | $(SETUP)
	$(MAKE) libs LIST=sample

libs: $(TARGETS)
	$(POPLIN) merge $(LIST)

# One recursive make per cell and corner runs its decks, one target each, under the
# shared job server.
build/cells/%.lib: FORCE | $(SETUP)
	$(POPLIN) plan $*
	$(MAKE) -f build/plan/$*/decks.mk
	$(POPLIN) cell $*

check: | $(SETUP)
	$(PYTHON) -m pytest -q tests

check-own: | $(SETUP)
	$(POPLIN) check $(LIST) $(if $(ONLY),--only $(ONLY))

pending: | $(SETUP)
	$(POPLIN) pending signoff/pending

# LIBERTY INVARIANTS
# One target per file under the job server. A result line is written whether the file passes or
# fails, and each summary fails on a FAIL or a missing line. Our own files must also come back
# byte for byte.
KIT_LIB := $(FLOW_HOME)/platforms/asap7/lib
SHIPPED := $(shell cd $(KIT_LIB) 2>/dev/null && find . -name '*.lib' -o -name '*.lib.gz' | \
  sed 's|^\./||; s|\.gz$$||; s|\.lib$$||' | sort)
OWN := $(patsubst build/%.lib,%,$(wildcard build/lib/*/*.lib build/cells/*/*.lib))
LIBERTY_CODE := $(wildcard poplin/liberty/*.py poplin/liberty/*.lark)
ROUNDTRIP := $(PYTHON) -m poplin.liberty.roundtrip
kit_file = $(or $(firstword $(wildcard $(KIT_LIB)/$(1).lib.gz $(KIT_LIB)/$(1).lib)),$(KIT_LIB)/$(1).lib)

.SECONDEXPANSION:

roundtrip: $(SHIPPED:%=build/roundtrip/shipped/%.txt) $(OWN:%=build/roundtrip/own/%.txt) | $(SETUP)
	$(ROUNDTRIP) --summary build/roundtrip/shipped --expect $(KIT_LIB)
	$(ROUNDTRIP) --summary build/roundtrip/own/lib --expect build/lib
	$(ROUNDTRIP) --summary build/roundtrip/own/cells --expect build/cells

build/roundtrip/shipped/%.txt: $$(call kit_file,$$*) $(LIBERTY_CODE) | $(SETUP)
	$(ROUNDTRIP) $< --out $@ --rewrite $(@:.txt=.lib)

build/roundtrip/own/%.txt: build/%.lib $(LIBERTY_CODE) | $(SETUP)
	$(ROUNDTRIP) $< --canonical --out $@ --rewrite $(@:.txt=.lib)

roundtrip-file: | $(SETUP)
	$(ROUNDTRIP) $(KIT_LIB)/NLDM/$(FILE)

# OpenSTA reads each original and its rewrite in processes of their own. A shipped file's
# line is written before the compare exits 1, so make goes on to the summary.
STACOMPARE := $(PYTHON) -m poplin.liberty.sta_compare
STA_CODE := sta/compare_lib.tcl $(LIBERTY_CODE)

stacompare: $(SHIPPED:NLDM/%=build/stacompare/shipped/%.txt) $(OWN:%=build/stacompare/own/%.txt) | $(SETUP)
	$(STACOMPARE) --summary build/stacompare/shipped --expect $(KIT_LIB)/NLDM

build/stacompare/shipped/%.txt: $$(call kit_file,NLDM/$$*) build/roundtrip/shipped/NLDM/%.txt $(STA_CODE) | $(SETUP)
	-$(STACOMPARE) $< build/roundtrip/shipped/NLDM/$*.lib --out $@

build/stacompare/own/%.txt: build/roundtrip/own/%.txt $(STA_CODE) | $(SETUP)
	$(STACOMPARE) --own build/$*.lib build/roundtrip/own/$*.lib --out $@

# The peer writes its line before it exits 1 on a failure, so make goes on to the summary.
PEER := $(PYTHON) -m poplin.liberty.peer
PEER_LIST := tests/cases/peer_files.txt
PEER_CI := $(shell sed 's/\.gz$$//; s/\.lib$$//' $(PEER_LIST))
OWN_MERGED = $(wildcard build/lib/*/*.lib)

peer: $(SHIPPED:NLDM/%=build/peer/shipped/%.txt) | $(SETUP)
	$(PEER) --summary build/peer/shipped --expect $(KIT_LIB)/NLDM

peer-ci: $(PEER_CI:%=build/peer/ci/%.txt) | $(SETUP)
	$(PEER) --summary build/peer/ci --expect $(PEER_LIST)
	test -n "$(OWN_MERGED)"
	$(foreach lib,$(OWN_MERGED),$(PEER) $(lib) &&) true

build/peer/%.txt: $$(call kit_file,NLDM/$$(notdir $$*)) $(LIBERTY_CODE) | $(SETUP)
	-$(PEER) $< --out $@

# CONVERGENCE STUDY
# Each phase plans the runs of the next from the results of the one before, and every run is
# a make target of its own under the job server.
STUDY := $(PYTHON) -m poplin.study.convergence

convergence: | $(SETUP)
	$(STUDY) walks $(if $(STUDY_CELLS),--cells $(STUDY_CELLS)) $(if $(STUDY_CORNERS),--corners $(STUDY_CORNERS))
	$(MAKE) -f build/convergence/walks.mk
	$(STUDY) decks $(STUDY_DECKS)
	$(MAKE) -f build/convergence/decks.mk
	$(STUDY) references
	$(MAKE) -f build/convergence/references.mk
	$(STUDY) report

# CURRENT TOLERANCE
# Every timing and capacitance deck of the six R cells at three corners, first and last points, at
# each candidate abstol against the fine reference, with each candidate's walks and static states.
tolerance: | $(SETUP)
	$(PYTHON) -m poplin.study.tolerance --jobs $(JOBS)

# GRID
# Every timing deck of AOI22xp5, XOR2xp5, MAJIxp5 and FAx1 R at three corners at the slew and load midpoints
# of its grid, against the bilinear lookup of the tables built in build/cells. It reads the built plan
# and cells and changes neither.
grid-study: | $(SETUP)
	$(PYTHON) -m poplin.study.grid --jobs $(JOBS) $(if $(STUDY_CELLS),--cells $(STUDY_CELLS)) $(if $(STUDY_CORNERS),--corners $(STUDY_CORNERS))

# NUMERICS OF THE SIX R CELLS
# The resistor floor against the kit's netlist on every deck at its first and last point, and the step
# rules against a fine reference on a fixed subset of points (FAx1 at three corners, the other cells at ff).
floor: | $(SETUP)
	$(PYTHON) -m poplin.study.floor --jobs $(JOBS)

step-study: | $(SETUP)
	$(PYTHON) -m poplin.study.step --jobs $(JOBS)

# STATIC STATES
# The static state of every vector of the six R cells at three corners, and each deck with a listed
# node run from it, from the alternate solution and as before, at its first and last point.
static-states: | $(SETUP)
	$(PYTHON) -m poplin.study.states --jobs $(JOBS)

# HOLDS
# The hold check (FAx1 R in DR18's state at three corners, the NAND3xp33 R stack node at tt) and the
# history sensitivity of every deck state with a listed node of the six R cells.
hold-checks: | $(SETUP)
	$(PYTHON) -m poplin.study.holds check --jobs $(JOBS)

history: | $(SETUP)
	$(PYTHON) -m poplin.study.holds history --jobs $(JOBS)

charge-noise: | $(SETUP)
	$(PYTHON) -m poplin.study.charge_noise --corners $(CORNERS)

bench: | $(SETUP)
	$(PYTHON) -m poplin.liberty.bench

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -e ".[test]"

clean:
	rm -rf build
