# ARLIC build: layouts and netlists into build/, then sign-off

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
TECH := $(KIT)/libs.tech/magic/ihp-sg13g2.tech
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC ?= magic
TCLSH ?= tclsh
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
export PDK_ROOT PYTHON_EXE

PARAMS := $(sort $(wildcard prims/*.params))
CELLS := $(notdir $(basename $(PARAMS)))
LIBRARY := $(wildcard lib/arlic/*.tcl)
CONFIGS := signoff/prims.toml signoff/ilpa.toml

.PHONY: all kit layout schematics guard latchup sizing schematic-ilpa signoff mismatch test clean

all: signoff

kit:
	@test -f "$(TECH)" || { echo "ARLIC: the kit's Magic tech file $(TECH) is missing; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 2; }

layout: build/gds/.stamp

build/gds/.stamp: $(PARAMS) $(LIBRARY) scripts/build_layout.tcl scripts/gds_extra.py | kit
	@mkdir -p build/gds build/mag build/log
	ARLIC_BUILD=build ARLIC_PARAMS="$(PARAMS)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		scripts/build_layout.tcl > build/log/layout.log 2>&1 || { tail -n 20 build/log/layout.log >&2; exit 1; }
	@touch $@

schematics: build/schematic/.stamp

build/schematic/.stamp: $(PARAMS) $(LIBRARY) scripts/write_schematic.tcl | kit
	$(TCLSH) scripts/write_schematic.tcl build/schematic $(PARAMS)
	@touch $@

# our own guard-ring and shield check on the drawn cells as they are in
# build/gds; it does not redraw them, so that a damaged copy stays damaged
guard:
	$(PYTHON_EXE) rules/guard.py $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# our own latch-up reach check (LU.a and LU.b) on the same files
latchup:
	$(PYTHON_EXE) rules/latchup.py $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# sizing of the transmitter stage at every corner, with its transient
# check; it reads the extracted switch_ilpa, so it needs the layouts
sizing: layout
	$(TCLSH) blocks/ilpa/sizing.tcl

# the block's committed schematic, written again from the sizing
schematic-ilpa: layout
	$(TCLSH) blocks/ilpa/schematic.tcl

# Monte Carlo of the mirror and pair benches with the kit's mismatch
# models at fixed seeds, outside CI; signoff prints each figure's sigma
mismatch: layout schematics
	$(SIGNOFF) sim signoff/prims.toml mirror --samples 100
	$(SIGNOFF) sim signoff/prims.toml pair --samples 100

signoff: layout schematics
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: | kit
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
