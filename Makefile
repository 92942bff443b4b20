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

.PHONY: all sample libs check check-own pending clean FORCE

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
	$(POPLIN) check $(LIST)

pending: | $(SETUP)
	$(POPLIN) pending signoff/pending

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -e ".[test]"

clean:
	rm -rf build
