# JABIFA build and check

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# The stage model has ideal gate drive, and the transistor low range came out
# 0.7 dB below it at ss_hot, so the model's middle is set that much higher.
LOW_RANGE_DBM := -3.3

# The transistor high range comes out about 0.7 dB below the stage model at tt.
HIGH_RANGE_DBM := 9.5

# one thread for every numerical library, as for ngspice
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export MKL_NUM_THREADS := 1

.PHONY: sim check test tune crossings layout layout-png clean

sim:
	$(SIGNOFF) sim signoff/jabifa.toml acceptance --corner tt --at range=1,0

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

build/tune/switch_op.log: benches/switch_op.sp spice/jabifa_switch.spice
	mkdir -p build/tune
	printf '* switch operating point at tt\n.lib $(KIT_LIB) tt\n.temp 27\n.param vdd=1.5\n.include ../../benches/switch_op.sp\n.end\n' > build/tune/switch_op.sp
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/tune/.spiceinit
	cd build/tune && ngspice -b switch_op.sp > switch_op.log 2>&1 || (cat switch_op.log; exit 1)
	@! grep -q "Transient op finished" build/tune/switch_op.log || (echo "switch_op: the operating point did not converge"; exit 1)

tune: build/tune/switch_op.log
	$(PYTHON) -m jabifa.tuning build/tune/switch_op.log --target $(HIGH_RANGE_DBM) --low $(LOW_RANGE_DBM) --netlist spice/jabifa_network.spice

crossings:
	mkdir -p build/crossings
	$(SIGNOFF) sim benches/crossings.toml acceptance -j 2 --out build/crossings/sim \
	  --corner ss_cold_low_passives,ff_hot_low_supply,ff_hot_high_passives,ss_cold_high_supply > build/crossings/sim.log 2>&1 \
	  || (cat build/crossings/sim.log; exit 1)
	$(PYTHON) -m jabifa.crossings build/crossings/sim.log build/crossings/sim/spec/table.md doc/crossings.md

# Switch stage layout and its LVS schematic: the drawn switch replaces the
# ideal wire-load capacitors (CW*, CN*), so the LVS copy drops them
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

$(LAYOUT_DIR)/jabifa_switch.gds: layout/jabifa_switch.tcl
	mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/jabifa_switch.tcl < /dev/null
	test -s $@

$(LAYOUT_DIR)/jabifa_switch.spice: spice/jabifa_switch.spice
	mkdir -p $(LAYOUT_DIR)
	grep -v -E '^C(W|N)[A-Z0-9]* ' $< > $@
	! grep -q -E '^[Cc]' $@

layout: $(LAYOUT_DIR)/jabifa_switch.gds $(LAYOUT_DIR)/jabifa_switch.spice

doc/jabifa_switch_layout.png: $(LAYOUT_DIR)/jabifa_switch.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

layout-png: doc/jabifa_switch_layout.png

clean:
	rm -rf build spec
