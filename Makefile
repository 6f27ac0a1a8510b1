PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff

export PDK_ROOT

# BENCHES OF MAKE TYPICAL
# signoff sim cannot list a configuration's benches, so they are named here, and a test checks
# that every bench of every configuration is. Each bench runs at tt with nominal matching, in the
# modes that its configuration's rows set. The rows of cmrr all take mismatch samples, and those of
# dc_hold sit at other corners or temperatures, so these two get both modes from --at instead.
TYPICAL_CHANNEL    = ac noise loop bias cm_range function inject supply isolation linearity pulse recover \
                     overload step startup chatter sine_crest cm_step model logic_sim logic_flow
TYPICAL_BOTH_MODES = cmrr dc_hold
TYPICAL_OPAMP      = opamp_loop
# nproc reports OMP_NUM_THREADS when it is set, and CI sets it to 1 for NumPy's sake
CORES             := $(shell env -u OMP_NUM_THREADS nproc)
TYPICAL_CORES     ?= $(CORES)
SIGNOFF_CORES     ?= $(CORES)

.PHONY: all spice flow model test signoff check typical records records-model production-test

all: spice

# MODE REGISTER
spice: build/rtl/mode_reg.v build/spice/mode_reg.spice

# abc hangs when TMPDIR is long or TERM is dumb, so both are overridden here.
build/rtl/mode_reg.v: rtl/mode_reg.sv rtl/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/rtl/mode_reg.log -c rtl/synth.tcl

# ROUTED MODE REGISTER
# The flow script empties build/flow and writes the routed JSON last.
flow: build/flow/mode_reg_routed.json

build/flow/mode_reg_routed.json: rtl/mode_reg.sv $(wildcard flow/*)
	flow/run.sh

# The channel simulates the routed netlist, with its pins in the channel's order.
build/spice/mode_reg.spice: build/flow/mode_reg_routed.json rtl/netlist_to_spice.py
	$(PYTHON) rtl/netlist_to_spice.py --ports "test_clk test_data rst_n settle short_en inject_en monitor_en" $< $@

# TESTS AND SIGN-OFF
test: spice
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits and corners aside
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is printed when all have
# ended: the op-amp's takes about a minute and a half on two or three cores, which would otherwise
# follow the channel's on an idle machine.
signoff: spice
	@mkdir -p build/signoff; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		( $(SIGNOFF) run -j $(SIGNOFF_CORES) $$config > build/signoff/$$name.out 2>&1; \
		  echo $$? > build/signoff/$$name.status ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		cat build/signoff/$$name.out; \
		[ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# PRODUCTION TEST
production-test: spice
	$(PYTHON) tools/production_test.py tests/cases/production/nominal.vec --out build/production

# EVERY BENCH AT THE TYPICAL CORNER
# Each group runs even when one before it fails, and the target fails at the end. opamp_loop
# takes its modes from the row in signoff/opamp.toml. signoff sim also fails on a missed row, so
# tools/typical_verdict.py judges each group as signoff run would: a failed run, a row not
# measured or a missed row that is not in signoff/pending fails the target.
TYPICAL_SIM = --corner tt --samples 0 -j $(TYPICAL_CORES)

typical: spice layout
	@mkdir -p build/typical; status=0; \
	$(SIGNOFF) sim signoff/biopreamp.toml $(TYPICAL_CHANNEL) $(TYPICAL_SIM) --out build/typical/channel \
		> build/typical/channel.log 2>&1; code=$$?; cat build/typical/channel.log; \
	$(PYTHON) tools/typical_verdict.py biopreamp build/typical/channel.log $$code || status=1; \
	$(SIGNOFF) sim signoff/biopreamp.toml $(TYPICAL_BOTH_MODES) $(TYPICAL_SIM) --at mode=1,0 --out build/typical/both_modes \
		> build/typical/both_modes.log 2>&1; code=$$?; cat build/typical/both_modes.log; \
	$(PYTHON) tools/typical_verdict.py biopreamp build/typical/both_modes.log $$code || status=1; \
	$(SIGNOFF) sim signoff/opamp.toml $(TYPICAL_OPAMP) $(TYPICAL_SIM) --out build/typical/opamp \
		> build/typical/opamp.log 2>&1; code=$$?; cat build/typical/opamp.log; \
	$(PYTHON) tools/typical_verdict.py opamp build/typical/opamp.log $$code || status=1; \
	exit $$status

# RECORDS
# too long for CI, or tied to the schematic's device names; doc/design_review.rst keeps the figures
records: spice layout records-model
	$(SIGNOFF) sim signoff/records/records.toml ac inject loop --corner ss_cold,ff_hot --out build/records/extremes
	$(SIGNOFF) sim signoff/records/records.toml supply --corner ff_hot_rc_high,ss_cold_rc_low --out build/records/crossings
	$(SIGNOFF) sim signoff/records/records.toml opamp_op --schematic --corner tt,ss_cold,ff_hot,ff_hot_rc_high,ss_cold_rc_low --at mode=1,0 --out build/records/margins
	$(SIGNOFF) sim signoff/records/records.toml hold_long --corner ff_hot --at temp=85 --at mode=1,0 --out build/records/hold_long_hot
	$(SIGNOFF) sim signoff/records/records.toml hold_long --corner tt --at temp=37 --at mode=1,0 --out build/records/hold_long_tt37
	$(SIGNOFF) sim signoff/records/records.toml hold_days --corner tt --at temp=27,37 --at mode=1,0 --out build/records/hold_days

# the model's long records, from a card that the model bench derives at tt
records-model: spice layout
	$(SIGNOFF) sim signoff/biopreamp.toml model --corner tt --out build/records/model
	$(PYTHON) benches/model/records.py build/records/model/spec/model/tt/model_card.spice --out build/records/long \
		--note doc/model_records.rst --source "The card came from the model bench of commit $$(git rev-parse --short HEAD)."

# CHANNEL MODEL
model: build/model/biopreamp.osdi

build/model/biopreamp.osdi: model/biopreamp.va
	mkdir -p $(@D)
	openvaf $< -o $@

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
