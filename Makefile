# The project's own Python, since the system's may refuse pip (an externally managed environment)
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
CELLS := switch_quad sign_cell cmim_array delay_bank nmos_mirror pmos_mirror hbt_pair
# schematic only until the clock path's layout
CLOCK_CELLS := clock_path clock_phases divider level_converter clock_converter up_quad down_quad

export PDK_ROOT

# xschem needs a writable HOME with .xschem, which CI may not have
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/xschem_home)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CLOCK_CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard dryphase/*.py dryphase/primitives/*.py)
INSTALLED := $(VENV)/installed

.PHONY: all venv layouts netlists check signoff test pytest clean

all: layouts netlists signoff

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"
	touch $@

layouts: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: $(SOURCES) $(INSTALLED)
	$(PYTHON) -m dryphase build $*

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p "$(XSCHEM_HOME)/.xschem" build/netlist
	HOME="$(XSCHEM_HOME)" PDK=$(KIT) XSCHEM_USER_LIBRARY_PATH="$(CURDIR)/xschem" xschem -n -s -q -x --rcfile "$(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc" \
	  --tcl 'set undo_type memory; set lvs_netlist 1' -o build/netlist -N $*.spice xschem/$*.sch
	@# xschem exits 0 when a symbol is missing, so look for its mark
	! grep -q 'IS MISSING' $@

# the subcells that clock_phases instantiates
build/netlist/clock_phases.spice: $(foreach cell,clock_converter phase_buffer phase_driver_up phase_driver_down nmos_mirror,xschem/$(cell).sch xschem/$(cell).sym)
build/netlist/divider.spice: $(foreach cell,clocked_tails cml_latch hbt_pair,xschem/$(cell).sch xschem/$(cell).sym)
build/netlist/clock_path.spice: $(foreach cell,divider clocked_tails cml_latch hbt_pair clock_phases clock_converter phase_buffer phase_driver_up phase_driver_down nmos_mirror,xschem/$(cell).sch xschem/$(cell).sym)

# guard rings and dummies of every cell
check: layouts $(INSTALLED)
	$(PYTHON) -m dryphase check $(GDS)

signoff: layouts netlists $(INSTALLED)
	signoff run signoff/primitives.toml
	signoff run signoff/clock_path.toml

pytest: layouts netlists $(INSTALLED)
	$(PYTHON) -m pytest -q tests

test: pytest check signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
