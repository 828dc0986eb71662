# JABIFA build and check

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

# The stage model has ideal gate drive, and the transistor low range came out
# 0.7 dB below it at ss_hot, so the model's middle is set that much higher.
LOW_RANGE_DBM := -3.3

# The transistor high range comes out about 0.4 dB below the stage model at tt.
# The target holds the total supply at tt under 28 mW with the driver's 8 mW.
HIGH_RANGE_DBM := 9.4

# The network cancels this fraction of the switch's swing capacitance at f0. In
# transistor runs at tt and ss_cold over fractions of 0.5 to 1.5, the drain
# efficiency peaked near 0.7, where the drain falls before the switch turns on.
SWING_FRACTION := 0.7

# one thread for every numerical library, as for ngspice
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export MKL_NUM_THREADS := 1

.PHONY: sim check test tune crossings layout layout-png sweeps plots plot-enable plot-antenna clean

sim:
	$(SIGNOFF) sim signoff/jabifa.toml acceptance --corner tt --at range=1,0

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the drawn switch's checks are
# mostly single-threaded, and each one's output is printed whole in turn.
check: test layout
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/check_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  cat build/check_$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Run a tuning deck at tt: $(1) is its title, $(2) the netlist, $(3) the bench, $(4) the log.
define tune_deck
	mkdir -p build/tune
	printf '* $(1)\n.lib $(KIT_LIB) tt\n.temp 27\n.param vdd=1.5\n.include $(2)\n.include $(3)\n.end\n' > $(4:.log=.sp)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/tune/.spiceinit
	cd build/tune && ngspice -b $(notdir $(4:.log=.sp)) > $(notdir $(4)) 2>&1 || (cat $(notdir $(4)); exit 1)
	@! grep -q "Transient op finished" $(4) || (echo "$(4): the operating point did not converge"; exit 1)
	@! grep -qi "error" $(4) || (grep -i "error" $(4); exit 1)
endef

build/tune/switch_op.log: benches/switch_op.sp spice/jabifa_switch.spice
	$(call tune_deck,switch device terms at tt,../../spice/jabifa_switch.spice,../../benches/switch_op.sp,$@)

build/tune/drain_schematic.log: benches/switch_drain.sp spice/jabifa_switch.spice
	$(call tune_deck,switch drain terms at tt from the schematic,../../spice/jabifa_switch.spice,../../benches/switch_drain.sp,$@)

build/extracted/jabifa_switch.spice: $(LAYOUT_DIR)/jabifa_switch.gds spice/jabifa_switch.spice signoff/jabifa_switch.toml
	$(SIGNOFF) extract signoff/jabifa_switch.toml

build/tune/drain_extracted.log: benches/switch_drain.sp build/extracted/jabifa_switch.spice
	$(call tune_deck,switch drain terms at tt from the extracted layout,../extracted/jabifa_switch.spice,../../benches/switch_drain.sp,$@)

tune: build/tune/switch_op.log build/tune/drain_schematic.log build/tune/drain_extracted.log
	$(PYTHON) -m jabifa.tuning build/tune/switch_op.log --drain build/tune/drain_schematic.log build/tune/drain_extracted.log \
	  --target $(HIGH_RANGE_DBM) --low $(LOW_RANGE_DBM) --swing-fraction $(SWING_FRACTION) --netlist spice/jabifa_network.spice

# switch stage layout

$(LAYOUT_DIR)/jabifa_switch.gds: layout/jabifa_switch.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/jabifa_switch.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 \
	  || (cat $(LAYOUT_DIR)/magic.log; exit 1)
	grep -E "^(placing|outline|magic drc|wrote)|Strap|strap" $(LAYOUT_DIR)/magic.log
	test -s $@

layout: $(LAYOUT_DIR)/jabifa_switch.gds

doc/jabifa_switch_layout.png: $(LAYOUT_DIR)/jabifa_switch.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

layout-png: doc/jabifa_switch_layout.png

# A crossing may miss rows, which the report records, so only a run that ends in
# error (exit 2 or more) or lacks a point stops it.
crossings:
	mkdir -p build/crossings
	status=0; $(SIGNOFF) sim benches/crossings.toml acceptance -j 4 --out build/crossings/sim \
	  --corner ss_cold_low_passives,ff_hot_low_supply,ff_hot_high_passives,ss_cold_high_supply > build/crossings/sim.log 2>&1 \
	  || status=$$?; \
	$(PYTHON) -m jabifa.crossings build/crossings/sim.log build/crossings/sim/spec/table.md doc/crossings.md \
	  --expect 24 --status $$status

# Model sweeps over drive, supply and temperature with transistor check points,
# and the model against the transistors at every corner
SWEEP_JOBS ?= 6

sweeps: layout
	$(PYTHON) -m jabifa.sweeps --jobs $(SWEEP_JOBS)

# Datasheet curves from doc/sweeps.csv and one settled acceptance run of the
# model bench at tt, whose transistor run holds waves.txt and drain.txt
PLOT_RUN := build/plots/spec/model/tt_range_1.0

# The wake-up and shutdown curves come from one enable run at the corner
# whose wake-up is slowest in CI.
ENABLE_CORNER := ss_cold
ENABLE_RUN := build/plots_enable/spec/enable/$(ENABLE_CORNER)_range_1.0_vdd_1.35

plots: layout-png plot-enable plot-antenna
	$(SIGNOFF) sim signoff/jabifa.toml model --corner tt --at range=1 -j 1 --out build/plots > build/plots.log 2>&1 \
	  || (cat build/plots.log; exit 1)
	$(PYTHON) -m jabifa.plots doc/sweeps.csv $(PLOT_RUN)/transistors --out doc \
	  --c-out-pf $$(sed -n 's/^load_c_out_pf = //p' $(PLOT_RUN)/command.log)

plot-enable: layout
	$(SIGNOFF) sim signoff/jabifa.toml enable --corner $(ENABLE_CORNER) --at range=1 --at vdd=1.35 -j 1 --out build/plots_enable \
	  > build/plots_enable.log 2>&1 || (cat build/plots_enable.log; exit 1)
	$(PYTHON) -m jabifa.enableplot $(ENABLE_RUN) --out doc/plot_enable.png

# The burst curves come from one antenna run at the corner and phase whose
# stack peak is highest in CI. The run misses its rows while vds_mismatch is
# open, so only an error (exit 2 or more) stops it, and the plot then needs
# the run's node file.
ANTENNA_CORNER := ff_cold
ANTENNA_PHASE := 90

plot-antenna: layout
	rm -rf build/plots_antenna
	status=0; $(SIGNOFF) sim signoff/jabifa.toml antenna --corner $(ANTENNA_CORNER) --at phase=$(ANTENNA_PHASE) --at step=0 --at range=1 --at vdd=1.65 \
	  -j 1 --out build/plots_antenna > build/plots_antenna.log 2>&1 || status=$$?; \
	  test $$status -le 1 || (cat build/plots_antenna.log; exit 1)
	$(PYTHON) -m jabifa.antennaplot build/plots_antenna/spec/antenna/$(ANTENNA_CORNER)_*_step_0*_* --out doc/plot_antenna.png \
	  --label "$(ANTENNA_CORNER) 1.65 V, 3:1 at $(ANTENNA_PHASE) degrees"

clean:
	rm -rf build spec
