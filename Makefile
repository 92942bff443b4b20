VENV := .venv
PYTHON ?= $(VENV)/bin/python
POPLIN := $(PYTHON) -m poplin.cli
LIST ?= default
CORNERS := tt ss ff
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --no-print-directory
export PYTHON

CELLS := $(shell python3 -c "import tomllib; print(' '.join(tomllib.load(open('cells/asap7.toml', 'rb'))['$(LIST)']))")
TARGETS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/cells/$(corner)/$(cell).lib))

.PHONY: all sample libs check check-own pending clean FORCE

all: | $(PYTHON)
	$(MAKE) libs LIST=default

sample: | $(PYTHON)
	$(MAKE) libs LIST=sample

libs: $(TARGETS)
	$(POPLIN) merge $(LIST)

# One recursive make per cell and corner runs its decks, one target each, under the
# shared job server.
build/cells/%.lib: FORCE | $(PYTHON)
	$(POPLIN) plan $*
	$(MAKE) -f build/plan/$*/decks.mk
	$(POPLIN) cell $*

check: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

check-own: | $(PYTHON)
	$(POPLIN) check $(LIST)

pending: | $(PYTHON)
	$(POPLIN) pending signoff/pending

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -e ".[test]"

clean:
	rm -rf build
