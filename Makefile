# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off of elkhorn-downmix
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/elkhorn.toml
CORE    := signoff/elkhorn_core.toml

.PHONY: all build test signoff check main budget codes crossings clean

all: build

include mk/ctrl.mk

# ----------------------------------------------------------------------------
# build from source
# ----------------------------------------------------------------------------
build: rtl

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------
test:
	python3 -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

check: test signoff

# whole circuit with its control logic at the typical corner
main: build
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# ----------------------------------------------------------------------------
# design scripts
# ----------------------------------------------------------------------------
budget:
	python3 scripts/error_budget.py > doc/error_budget.rst

codes:
	python3 scripts/search_codes.py --write

# every corner and crossing, outside CI
crossings: build
	python3 scripts/crossings.py

clean:
	rm -rf build
