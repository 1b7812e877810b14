# Pufra build: leaf netlists from xschem, the calibration logic for d_cosim
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl noise layout layout-png test check receive noise-check timing sar-spread records plots clean

all: netlists rtl noise layout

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

plots:
	$(PYTHON) doc/plots.py
