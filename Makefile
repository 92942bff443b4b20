PYTHON ?= python3
POPLIN := $(PYTHON) -m poplin.cli
LIST ?= default
CORNERS := tt ss ff
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --no-print-directory
export PYTHON

CELLS := $(shell $(POPLIN) list $(LIST))
TARGETS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/cells/$(corner)/$(cell).lib))

.PHONY: all sample libs check check-own clean FORCE

all:
	$(MAKE) libs LIST=default

sample:
	$(MAKE) libs LIST=sample

libs: $(TARGETS)
	$(POPLIN) merge $(LIST)

# One recursive make per cell and corner runs its decks, one target each, under the
# shared job server.
build/cells/%.lib: FORCE
	$(POPLIN) plan $*
	$(MAKE) -f build/plan/$*/decks.mk
	$(POPLIN) cell $*

check:
	$(PYTHON) -m pytest -q tests

check-own:
	$(POPLIN) check $(LIST)

clean:
	rm -rf build
