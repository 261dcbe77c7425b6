# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off of elkhorn-downmix
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/elkhorn.toml
CORE    := signoff/elkhorn_core.toml
MACRO   := signoff/elkhorn_macro.toml

.PHONY: all build layout gds test signoff signoff-core signoff-macro signoff-main check main budget codes crossings results curves layout-plot ac-plot clean

all: build

include mk/ctrl.mk

# ----------------------------------------------------------------------------
# build from source
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MACRO_LAYOUT := layout/elkhorn_macro.tcl layout/elkhorn_rfin.tcl layout/elkhorn_loin.tcl layout/elkhorn_ifbuf.tcl
CORE_LAYOUT  := $(filter-out $(MACRO_LAYOUT),$(wildcard layout/*.tcl))

build: rtl layout

# the drawn core and the macro around it, each extracted with its parallel
# fingers merged and its strap resistances added
layout: build/layout/elkhorn_core_merged.spice build/layout/elkhorn_macro_merged.spice

gds: build/layout/elkhorn_macro.gds

ip/elkhorn_cbank.spice: ip/gen_cbank.py
	python3 ip/gen_cbank.py

build/layout/elkhorn_core.gds: $(CORE_LAYOUT) ip/elkhorn_cbank.spice
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/elkhorn_core.tcl > build/magic_core.log 2>&1 || { cat build/magic_core.log; exit 1; }
	test -s $@
	echo "load elkhorn_cbank; gds write elkhorn_cbank.gds; quit -noprompt" | \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC)) > build/magic_cbank.log 2>&1
	test -s build/layout/elkhorn_cbank.gds

# The macro script loads the drawn core from build/layout and writes the
# macro's GDS, its abstract and its strap resistances.
build/layout/elkhorn_macro.gds: build/layout/elkhorn_core.gds $(MACRO_LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/elkhorn_macro.tcl > build/magic_macro.log 2>&1 || { cat build/magic_macro.log; exit 1; }
	test -s $@
	test -s build/layout/elkhorn_macro.lef

build/layout/elkhorn_core_merged.spice: build/layout/elkhorn_core.gds scripts/merge_fingers.py $(wildcard ip/*.spice)
	$(SIGNOFF) extract layout/extract.toml elkhorn_core
	python3 scripts/merge_fingers.py build/extracted/elkhorn_core.spice build/layout/elkhorn_core_straps.txt $@

build/layout/elkhorn_macro_merged.spice: build/layout/elkhorn_macro.gds scripts/merge_fingers.py $(wildcard ip/*.spice)
	$(SIGNOFF) extract layout/extract.toml elkhorn_macro
	python3 scripts/merge_fingers.py --prefix xcore_ build/extracted/elkhorn_macro.spice build/layout/elkhorn_macro_straps.txt $@

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------
test:
	python3 -m pytest -q tests

# The three configurations run at once; each prints its report when it ends.
# Each sign-off starts outside this make's job server, because the builds of
# its faults and the stock flow run make of their own.
ISOLATED := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL

signoff: build
	$(MAKE) --no-print-directory -j3 --output-sync=target signoff-core signoff-macro signoff-main

signoff-core:
	$(ISOLATED) $(SIGNOFF) run $(CORE)

signoff-macro:
	$(ISOLATED) $(SIGNOFF) run $(MACRO)

signoff-main:
	$(ISOLATED) $(SIGNOFF) run $(CONFIG)

check: test signoff

# whole circuit with its control logic at the typical corner
main: build
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# ----------------------------------------------------------------------------
# design scripts
# ----------------------------------------------------------------------------
budget:
	python3 scripts/error_budget.py > doc/error_budget.rst
	python3 scripts/lna_budget.py --output doc/lna_budget.rst

codes: layout
	python3 scripts/search_codes.py --write

# schematic and extracted figures at the five corners, outside CI
results: build
	python3 scripts/results.py

# layout pictures for the datasheet
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# held IF response for the datasheet, from the last ac runs on the extracted core
ac-plot: build
	$(SIGNOFF) sim $(CONFIG) ac --corner ss_cold,tt,ff_hot
	python3 -m pip install -q matplotlib
	python3 scripts/plot_ac.py doc/ac_response.png $(addprefix build/signoff/elkhorn.sim.ac/spec/ac/,ss_cold tt ff_hot)

# model curves over input level and IF at the five corners, outside CI
curves: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
	python3 -m pip install -q matplotlib
	python3 scripts/curves.py

# every corner and crossing, outside CI
crossings: build
	python3 scripts/crossings.py

clean:
	rm -rf build
