PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota_gyrator ota_resistor ota_replica bias_trim cap_array
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists layout extracted kit-rules schematics test pytest signoff pending function ota offset crossings clean

all: netlists layout extracted build/ota.osdi

netlists: $(NETLISTS)

build/ota.osdi: model/ota.va
	@mkdir -p build
	openvaf $< -o $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build -N $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# layouts from Magic Tcl
LAYOUTS := ota_gyrator ota_resistor cap_array
GDS := $(LAYOUTS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
# the layout scripts need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: $(GDS)

# Magic exits 0 when a script stops on a Tcl error, so each GDS is removed first and must exist after.
# The finger count follows from the cell. Magic leaves rppd without EXTBlock, extblock.py adds it.
build/gds/ota_%.gds: layout/ota.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	OTA_CELL=ota_$* OTA_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

build/gds/cap_array.gds: layout/cap_array.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cap_array.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Capacitance-only extraction for the filter benches, fingers merged (layout/extracted.py says why).
# The blocks' own configurations sign off on signoff's extraction of the same GDS.
PEX := $(LAYOUTS:%=build/pex/%.spice)

extracted: $(PEX)

build/pex/%.spice: build/gds/%.gds build/%.spice layout/extract.tcl layout/extracted.py
	@mkdir -p build/pex/$*
	rm -f $@ build/pex/$*/raw.spice
	cd build/pex/$* && EXTRACT_GDS=$(CURDIR)/$< EXTRACT_CELL=$* EXTRACT_OUT=raw.spice \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl </dev/null
	@test -s build/pex/$*/raw.spice || { echo "magic wrote no extraction of $*"; exit 1; }
	$(PYTHON) layout/extracted.py build/pex/$*/raw.spice build/$*.spice $@

# own measurement of LU.b and the wide-metal spacing rules
kit-rules: $(GDS)
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(GDS)

schematics:
	$(PYTHON) xschem/cap_units.py
	$(PYTHON) xschem/draw.py

test: pytest kit-rules signoff pending

pytest: netlists
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them failed
CONFIGS := bandpass ota_gyrator ota_resistor cap_array

signoff: netlists layout extracted build/ota.osdi
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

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
CROSSINGS_JOBS ?= 8

crossings: netlists layout extracted
	signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS); status=$$?; \
		{ echo "make crossings on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem layout spice bandpass signoff crossings/crossings.toml Makefile || echo ', circuits or benches modified'), $$(date -u +%Y-%m-%d)"; \
		echo; cat build/signoff/crossings/spec/table.md; } > crossings/table.md; exit $$status

# long transistor sweeps, outside CI; each writes its record in doc/records/ from its own run folder
.PHONY: sweeps sweep-codes sweep-temperature sweep-supply sweep-noise sweep-mismatch sweep-fixed-code plots

SWEEP_RUNS := build/work_sweeps
SWEEP_COMMIT = $$(git rev-parse --short HEAD)$$(changed=$$(git status --porcelain --untracked-files=no -- xschem layout spice bandpass signoff | cut -c4- | paste -sd' '); test -z "$$changed" || echo " with circuits or benches modified ($$changed)")
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS ?= 3
FIXED_CODE_SAMPLES ?= 30
FIXED_CODE_JOBS ?= 3
comma := ,

# $(1) sweep, $(2) signoff sim arguments, $(3) more for the record; it is written whether or not the run passed
# signoff sim includes build/bias_trim.spice where it lies, so a netlist rebuilt during the run is flagged.
define sweep
	@mkdir -p $(SWEEP_RUNS) doc/records
	@command="signoff sim signoff/bandpass.toml $(2) --out $(SWEEP_RUNS)/$(1)"; \
		commit="$(SWEEP_COMMIT)"; date=$$(date -u +%Y-%m-%d); \
		sums="$$(cksum $(NETLISTS) $(PEX) 2>&1)"; \
		echo "$$command"; $$command > $(SWEEP_RUNS)/$(1).log 2>&1; status=$$?; \
		test "$$sums" = "$$(cksum $(NETLISTS) $(PEX) 2>&1)" || moved=--netlists-changed; \
		$(PYTHON) -m bandpass.sweeps $(1) --run $(SWEEP_RUNS)/$(1) --log $(SWEEP_RUNS)/$(1).log \
			--status $$status --command "make $@: $$command" --commit "$$commit" --date $$date $$moved $(3) || status=1; \
		exit $$status
endef

sweeps: sweep-codes sweep-temperature sweep-supply sweep-noise sweep-mismatch sweep-fixed-code

sweep-codes: netlists layout extracted
	$(call sweep,codes,codes --corner tt$(comma)slow$(comma)fast -j 1)

sweep-temperature: netlists layout extracted
	$(call sweep,temperature,response --corner tt$(comma)slow$(comma)fast --samples 0 --at temp=-40$(comma)-10$(comma)27$(comma)55$(comma)85 -j 1)

# f0 at each corner's trimmed code at both ends of the supply range
sweep-supply: netlists layout extracted
	$(call sweep,supply,response --corner tt$(comma)slow$(comma)fast --samples 0 --at vdd=3.0$(comma)3.3$(comma)3.6 -j 1)

sweep-noise: netlists layout extracted
	$(call sweep,noise,spectrum --corner tt$(comma)slow$(comma)fast -j 1)

sweep-mismatch: netlists layout extracted
	$(call sweep,mismatch,response --corner tt$(comma)slow --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS),--samples $(MISMATCH_SAMPLES))

# f0 spread at code 7 without the trim search
sweep-fixed-code: netlists layout extracted
	$(call sweep,fixed_code,fixed_code --corner tt --samples $(FIXED_CODE_SAMPLES) -j $(FIXED_CODE_JOBS),--samples $(FIXED_CODE_SAMPLES))

plots:
	$(PYTHON) doc/plots.py

# HD3 of the model filter at every corner, outside CI; the record is written whether or not a run passed
.PHONY: sweep-hd3

sweep-hd3: netlists layout extracted build/ota.osdi
	$(PYTHON) -m bandpass.sweeps_hd3 --record doc/records/hd3.md --runs build/work_hd3

clean:
	rm -rf build
