PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff

export PDK_ROOT

.PHONY: all spice test signoff check typical records

all: spice

# MODE REGISTER
spice: build/spice/mode_reg.spice

# abc hangs when TMPDIR is long or TERM is dumb, so both are overridden here.
build/rtl/mode_reg.v: rtl/mode_reg.sv rtl/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/rtl/mode_reg.log -c rtl/synth.tcl

build/spice/mode_reg.spice: build/rtl/mode_reg.v rtl/netlist_to_spice.py
	$(PYTHON) rtl/netlist_to_spice.py $< $@

# TESTS AND SIGN-OFF
test: spice
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits and corners aside
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

signoff: spice
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# WHOLE CHANNEL AT THE TYPICAL CORNER
typical: spice
	@for bench in ac noise loop opamp_loop bias cmrr cm_range function inject supply isolation linearity pulse; do \
		$(SIGNOFF) sim signoff/biopreamp.toml $$bench --corner tt || exit 1; \
	done

# RECORDS
# too long for CI, or tied to the schematic's device names; doc/design_review.rst keeps the figures
records: spice layout
	$(SIGNOFF) sim signoff/records/records.toml ac inject loop --corner ss_cold,ff_hot --out build/records/extremes
	$(SIGNOFF) sim signoff/records/records.toml supply --corner ff_hot_rc_high,ss_cold_rc_low --out build/records/crossings
	$(SIGNOFF) sim signoff/records/records.toml opamp_op --schematic --corner tt,ss_cold,ff_hot,ff_hot_rc_high,ss_cold_rc_low --at mode=1,0 --out build/records/margins

# OP-AMP LAYOUT
MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/opamp.gds

# The script writes into the folder it runs in, and an error in it leaves no GDS behind.
build/layout/opamp.gds: layout/opamp.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/opamp.tcl > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout-png: doc/opamp_layout.png

doc/opamp_layout.png: build/layout/opamp.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

signoff: layout
