# Pufra build: leaf netlists from xschem, the calibration logic for d_cosim
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
space := $(subst ,, )
comma := ,

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl noise layout extraction layout-png test check receive noise-check timing sar-spread records decision landing decision-statistics convergence total-noise robustness sensitivity kick kick-mismatch baseband-mismatch plots logic flow model model-convergence sar-sizing crossed clean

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
LAYOUT_CELLS := pufra_sro pufra_dac pufra_inj pufra_trim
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

$(EXTRACTIONS): build/extraction/%.spice: layout/extract.tcl layout/extraction_netlist.py build/xschem/%.spice layout
	rm -rf build/extraction/$* $@
	@mkdir -p build/extraction
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/extraction/$*.log 2>&1 < /dev/null
	@test -s build/extraction/$*/$*.spice || { echo "no netlist for $*, see build/extraction/$*.log" >&2; exit 1; }
	$(PYTHON) layout/extraction_netlist.py $* build/extraction/$*/$*.spice build/xschem/$*.spice $@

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
	signoff sim benches/records.toml receiver --corner tt --samples 0 --out build/receive
	cat build/receive/spec/receiver/tt/post.log

noise-check: noise
	$(PYTHON) benches/noise_check.py build/noise_check

# the logic bench and the reset test in Icarus
logic:
	$(PYTHON) benches/logic.py

# calibration logic through the stock ORFS flow, in build/flow
flow:
	flow/run.sh

# recorded runs, not part of CI
timing: all
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at stop_us=2

sar-spread: all
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at noise_delay=0,1.1e-6,2.3e-6,3.7e-6,5.3e-6 --at stop_us=9.2

records: all
	signoff sim benches/records.toml growth --corner tt --samples 0 --at code=37
	signoff sim benches/records.toml kick --corner tt --samples 0 --at code=37
	signoff sim benches/records.toml noise_start --corner tt --samples 0
	signoff sim benches/records.toml noise_floor --corner tt --samples 0
	signoff sim benches/records.toml baseband --corner tt --samples 0

# the decision at fixed codes around each corner's calibrated code
decision: all
	signoff sim benches/records.toml decision --corner tt --samples 0 --at code=20,23,26 --out build/decision/tt
	signoff sim benches/records.toml decision --corner ss_cold --samples 0 --at code=28,31,34 --out build/decision/ss_cold
	signoff sim benches/records.toml decision --corner ss_hot --samples 0 --at code=41,44,47 --out build/decision/ss_hot
	signoff sim benches/records.toml decision --corner ff_cold --samples 0 --at code=16,19,22 --out build/decision/ff_cold

# -70 dBm windows at every code where the calibration lands, each corner at its own codes (the landing rows
# of benches/records.toml), and the receiver at ff_cold on a noise realisation whose search ends at 18, the
# lowest result there
landing: all
	signoff sim benches/records.toml decision --samples 0 -j 4 --out build/landing/decision
	signoff sim benches/records.toml receiver --corner ff_cold --samples 0 --at noise_delay=1.1e-6 --out build/landing/receiver

# The level detector's threshold in 30 mismatch samples at ff_cold and ss_cold, and the decision at
# ff_cold's lowest accepted code in 5 mismatch samples
baseband-mismatch: all
	signoff sim benches/records.toml level --corner ff_cold,ss_cold --samples 30 -j 2 --out build/baseband_mismatch/level
	signoff sim benches/records.toml decision --corner ff_cold --samples 5 --at code=14 -j 2 --out build/baseband_mismatch/decision

# the receiver at tt with the fine step halved, margins compared strobe by strobe
convergence: all
	signoff sim benches/records.toml receiver --corner tt --samples 0 --out build/convergence/reference
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at probe_freq=6e9 --out build/convergence/halved
	$(PYTHON) benches/convergence.py build/convergence/reference/spec/receiver/tt/margins.txt \
		build/convergence/halved/spec/receiver/tt_probe_freq_*/margins.txt

# the receiver with the source noise raised by noise_excess's allowance, at every corner, and the docs' table.
# signoff sim exits 1 when a receive row misses, which is what this record shows today, so the table is
# written anyway and fails on any run that printed no figures.
total-noise: all
	-signoff sim benches/records.toml receiver --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at excess_db=15 \
		-j 4 --out build/total_noise
	$(PYTHON) doc/total_noise.py

# The receiver at the slow corners with three noise realisations each, for the quiet windows decided 1 and the
# bit errors. The post's log of each run gives both.
decision-statistics: all
	signoff sim benches/records.toml receiver --corner ss_cold,ss_hot --samples 0 --at noise_delay=0,1.1e-6,2.3e-6 \
		-j 3 --out build/decision_statistics

# kick and noise start at each corner's calibrated code (the receivers of the clean-clone CI run of fdcefb8)
KICK_CODES := tt:23 ss_cold:31 ss_hot:44 ff_cold:19
kick: all
	for pair in $(KICK_CODES); do \
		corner=$${pair%%:*}; code=$${pair##*:}; \
		signoff sim benches/records.toml kick --corner $$corner --samples 0 --at code=$$code --out build/kick/$$corner || exit 1; \
		signoff sim benches/records.toml noise_start --corner $$corner --samples 0 --at code=$$code --out build/noise_start/$$corner || exit 1; \
	done

# the kick in 10 mismatch samples at tt's calibrated code
kick-mismatch: all
	signoff sim benches/records.toml kick --corner tt --samples 10 --at code=23 --out build/kick_mismatch

# The pattern 141, 266 and 16 ns into a window (391 ns in the sign-off run) and up to four windows later, the
# carrier at 90 degrees, EN inside the VDD ramp, which moves the first Q rise to 1.13125 us, and the
# pair's sides 3 sigma (2.55 mV) apart either way at ff_cold and ss_hot
robustness: all
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at t0=8.68e-6,9.305e-6,10.555e-6 --at stop_us=29.2 --out build/robustness/offset
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at carrier_phase=90 --out build/robustness/phase
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at en_at=0.25e-6 --at first_q=1.13125e-6 --out build/robustness/enable_ramp
	signoff sim benches/records.toml receiver --corner ff_cold --samples 0 --at pair_offset=-2.55e-3,2.55e-3 --out build/robustness/pair_ff_cold
	signoff sim benches/records.toml receiver --corner ss_hot --samples 0 --at pair_offset=-2.55e-3,2.55e-3 --out build/robustness/pair_ss_hot

# Lower carrier levels at tt and at ss_hot (the thinnest margins), with the source noise alone (-73 to -90 dBm)
# and with it raised by noise_excess's allowance (-70 to -58 dBm); the sign-off run gives -70 dBm
sensitivity: all
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at carrier_peak=100.2e-6,50.2e-6,31.7e-6,20e-6 --out build/sensitivity/tt
	signoff sim benches/records.toml receiver --corner ss_hot --samples 0 --at carrier_peak=141.6e-6,100.2e-6 --out build/sensitivity/ss_hot
	signoff sim benches/records.toml receiver --corner tt --samples 0 --at excess_db=15 --at carrier_peak=282.5e-6,399.0e-6 --out build/sensitivity/tt_total
	signoff sim benches/records.toml receiver --corner ss_hot --samples 0 --at excess_db=15 --at carrier_peak=200e-6,282.5e-6,399.0e-6,563.7e-6,796.2e-6 --out build/sensitivity/ss_hot_total

# from a whole signoff run of signoff/pufra.toml and make sensitivity
plots:
	$(PYTHON) doc/plots.py

# the receiver model's bench at tt: block runs, the model, and the transistor run it is compared with
model: all
	signoff sim signoff/pufra.toml model --corner tt --samples 0 --out build/model/tt
	cat build/model/tt/spec/model/tt/command.log

# recorded runs, not part of CI: the model bench at tt with every resolved step halved
model-convergence: all
	signoff sim signoff/pufra.toml model --corner tt --samples 0 --out build/model_convergence/reference
	signoff sim signoff/pufra.toml model --corner tt --samples 0 --at fine=0.5 --out build/model_convergence/halved

# the calibration search's landing spread and yield against the first cut's binary search, every corner
sar-sizing: all
	for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim signoff/pufra.toml model --corner $$corner --samples 0 --at sizing=1 \
			--out build/sar_sizing/$$corner || exit 1; \
		grep '^sizing' build/sar_sizing/$$corner/spec/model/$${corner}_sizing_1*/command.log || exit 1; \
	done

# recorded runs, not part of CI: the block benches at the crossed corners of benches/crossed.toml, the receiver at
# four of them (the model's most false windows, its highest and lowest codes, the most noise), and the datasheet's table
CROSSED := ss_cold_1v62_rc_low \
	ss_cold_1v98_rc_low \
	ss_cold_1v98_rc_high \
	ss_hot_1v62_rc_low \
	ss_hot_1v98_rc_low \
	ss_hot_1v98_rc_high \
	ff_cold_1v62_rc_low \
	ff_cold_1v62_rc_high \
	ff_cold_1v98_rc_high \
	ff_hot_1v62_rc_low \
	ff_hot_1v62_rc_high \
	ff_hot_1v98_rc_low \
	ff_hot_1v98_rc_high \
	tt_rc_low \
	tt_rc_high \
	sf_cold_1v98 \
	sf_hot_1v62 \
	fs_cold_1v98 \
	fs_hot_1v62
crossed: all
	signoff sim benches/crossed.toml range s11 noise model --corner $(subst $(space),$(comma),$(CROSSED)) \
		--samples 0 -j 6 --out build/crossed
	signoff sim benches/crossed.toml receiver --corner ff_hot_1v62_rc_high,ss_cold_1v98_rc_low,tt_rc_high,ss_hot_1v62_rc_low \
		--samples 0 -j 4 --out build/crossed_receiver
	$(PYTHON) doc/crossed.py
