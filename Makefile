PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota_gyrator ota_resistor bias_trim cap_array
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists schematics test pytest signoff pending function ota offset crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build -N $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

schematics:
	$(PYTHON) xschem/cap_units.py
	$(PYTHON) xschem/draw.py

test: pytest signoff pending

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/bandpass.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

function: netlists
	signoff sim signoff/bandpass.toml function --corner tt

ota: netlists
	$(PYTHON) -m bandpass.benches.ota

offset: netlists
	$(PYTHON) -m bandpass.benches.offset

# crossings of the ranges, outside CI; the table is kept in crossings/table.md
crossings: netlists
	signoff run crossings/crossings.toml; status=$$?; \
		cp build/signoff/crossings/spec/table.md crossings/table.md; exit $$status

clean:
	rm -rf build
