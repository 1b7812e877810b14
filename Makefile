# Pufra build: leaf netlists from xschem, the calibration logic for d_cosim
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl noise layout extraction layout-png test check receive noise-check timing sar-spread records decision convergence total-noise plots clean

all: netlists rtl noise layout extraction

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends, so restore them for plain ngspice
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(dir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@

rtl: build/rtl/pufra_cal.vvp

noise: build/noise/source_noise.txt

build/noise/source_noise.txt: benches/source_noise.py
	$(PYTHON) $< $@

build/rtl/pufra_cal.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s pufra_cal_cosim -o $@ $(RTL)

# Magic exits 0 after a Tcl error, so every leaf's GDS is looked for
LAYOUT_CELLS := pufra_sro pufra_dac pufra_inj
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pufra_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || { echo "no GDS for $$cell, see build/layout/magic.log" >&2; exit 1; }; done

# Capacitance-only netlists of the leaves with parallel fingers merged, in the schematic's port order.
# The phony layout prerequisite re-extracts them whenever the GDS is rewritten.
EXTRACTIONS := $(LAYOUT_CELLS:%=build/extraction/%.spice)

extraction: $(EXTRACTIONS)

$(EXTRACTIONS): build/extraction/%.spice: layout/extract.tcl layout/port_order.py build/xschem/%.spice layout
	rm -rf build/extraction/$* $@
	@mkdir -p build/extraction
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/extraction/$*.log 2>&1 < /dev/null
	@test -s build/extraction/$*/$*.spice || { echo "no netlist for $*, see build/extraction/$*.log" >&2; exit 1; }
	$(PYTHON) layout/port_order.py $* build/extraction/$*/$*.spice build/xschem/$*.spice $@

layout-png: layout
	$(PYTHON) doc/layout_plot.py --out doc/layout.png

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests

# every configuration is run whole, then the worst verdict decides
check: test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# signoff prints the figures, and the post's own log says which bits were sent and received
receive: all
	signoff sim signoff/pufra.toml receiver --corner tt --samples 0
	cat build/signoff/pufra.sim.receiver/spec/receiver/tt/post.log

noise-check: noise
	$(PYTHON) benches/noise_check.py build/noise_check

# recorded runs, not part of CI
timing: all
	signoff sim signoff/pufra.toml receiver --corner tt --samples 0 --at stop_us=2

sar-spread: all
	signoff sim signoff/pufra.toml receiver --corner tt --samples 0 --at noise_delay=0,1.1e-6,2.3e-6,3.7e-6,5.3e-6 --at stop_us=9.2

records: all
	signoff sim benches/records.toml growth --corner tt --samples 0 --at code=37
	signoff sim benches/records.toml kick --corner tt --samples 0 --at code=37
	signoff sim benches/records.toml noise_start --corner tt --samples 0
	signoff sim benches/records.toml noise_floor --corner tt --samples 0
	signoff sim benches/records.toml baseband --corner tt --samples 0

# the decision at fixed codes around each corner's calibrated code
decision: all
	signoff sim benches/records.toml decision --corner tt --samples 0 --at code=22,25,28 --out build/decision/tt
	signoff sim benches/records.toml decision --corner ss_cold --samples 0 --at code=32,36,40 --out build/decision/ss_cold
	signoff sim benches/records.toml decision --corner ss_hot --samples 0 --at code=40,44,48 --out build/decision/ss_hot
	signoff sim benches/records.toml decision --corner ff_cold --samples 0 --at code=14,17,20 --out build/decision/ff_cold

# the receiver at tt with the fine step halved, margins compared strobe by strobe
convergence: all
	signoff sim benches/records.toml receiver --corner tt --samples 0 --out build/convergence/reference
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at probe_freq=6e9 --out build/convergence/halved
	$(PYTHON) benches/convergence.py build/convergence/reference/spec/receiver/tt/margins.txt \
		build/convergence/halved/spec/receiver/tt_probe_freq_*/margins.txt

# the receiver with the source noise raised by noise_excess's allowance, at every corner
total-noise: all
	for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim signoff/pufra.toml receiver --corner $$corner --samples 0 --at excess_db=15 \
			--out build/total_noise/$$corner || exit 1; \
	done

plots:
	$(PYTHON) doc/plots.py
