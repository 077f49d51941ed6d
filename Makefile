# ------------------------------------------------------------------------------
# Makefile  builds netlists and logic, runs the tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
JOBS     ?= $(shell nproc)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout test tcltest signoff calibrate clock_shift late_lo ripple_drift ripple_band full_drive accuracy crossings bracket_sweep plots clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem wants its own folder in HOME and a memory undo buffer when many
# netlists start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

rtl: build/ulliq_sar.vvp build/ulliq_trim_check.vvp

# co-simulation images: the SAR, and the SAR stepping to k-1 and k+1 after DONE
build/ulliq_sar.vvp: tb/ulliq_cosim.sv rtl/ulliq_sar.sv
	@mkdir -p build
	iverilog -g2012 -s ulliq_cosim -o $@ $^

build/ulliq_trim_check.vvp: tb/ulliq_cosim.sv tb/ulliq_trim_check.sv rtl/ulliq_sar.sv
	@mkdir -p build
	iverilog -g2012 -DTRIM_CHECK -s ulliq_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout: build/gds/core.gds build/core_schematic.spice

# Magic exits with 0 after a script error, so the log is checked too
build/gds/core.gds: layout/core.tcl
	@mkdir -p build/gds build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl \
	  < /dev/null > magic.log 2>&1
	@! grep -i "error" build/layout/magic.log || { echo "magic failed on layout/core.tcl"; exit 1; }
	@test -s $@ || { echo "no layout for core"; exit 1; }

# LVS reference: the leaf netlists and the core without its wire estimates
build/core_schematic.spice: build/xschem/ppf.spice build/xschem/gilbert.spice \
                            build/xschem/lpf.spice spice/core.spice
	cat build/xschem/ppf.spice build/xschem/gilbert.spice build/xschem/lpf.spice > $@
	grep -v core_wires spice/core.spice >> $@

# layout picture for the datasheet, committed under doc/
doc/core_layout.png: build/gds/core.gds scripts/layout_picture.py
	klayout -zz -r scripts/layout_picture.py -rd gds=build/gds/core.gds -rd png=$@

test: all tcltest signoff

tcltest:
	tclsh tests/all.tcl

# Every configuration in signoff/ at once: the whole circuit on JOBS workers,
# the others on two each beside it, so that they fill the cores its long
# calibrations leave idle at the end
SIDE_CONFIGS := $(filter-out signoff/ulliq.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j 2 $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) signoff/ulliq.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# one calibration at the typical corner, 3.5 GHz, largest input
calibrate: all
	signoff sim signoff/ulliq.toml calibrate --corner tt --at alo=0.6 --at flo=3.5e9 --samples 0 -j 1

# calibration at 2.4 GHz with CLK moved by a quarter LO period, against none
clock_shift: all
	signoff sim signoff/ulliq.toml calibrate --corner tt --at flo=2.4e9 --at alo=0.3 \
	  --at clkshift=0,104.17e-12 --samples 0 -j 2 --out build/clock_shift

# calibration with the LO starting 100 ns after the release of RST_N
late_lo: all
	signoff sim signoff/ulliq.toml calibrate --corner tt --at flo=3.5e9 --at alo=0.3 \
	  --at lostart=111e-9 --samples 0 -j 1 --out build/late_lo

# ripple bench without ripple, for the drift after DONE alone
ripple_drift: all
	signoff sim signoff/ulliq.toml ripple --corner tt,slow --at ripple=0 -j 2 --out build/ripple_drift

# ripple at the lower band frequencies, typical and slow
ripple_band: all
	signoff sim signoff/ulliq.toml ripple --corner tt,slow --at flo=2.4e9,3.5e9 -j 4 --out build/ripple_band

# calibrations from the largest input at the band edges, slow and fast
full_drive: all
	signoff sim signoff/ulliq.toml calibrate --corner slow,fast --at alo=0.6 --at flo=2.4e9,5.0e9 \
	  --samples 0 -j 4 --out build/full_drive

# solver settings against a converged reference at fixed code 32
accuracy: all
	JOBS=$(JOBS) tclsh scripts/accuracy.tcl

# block benches and the swing at the crossings of the operating ranges
crossings: all
	JOBS=$(JOBS) tclsh scripts/crossings.tcl

# trim_check at slow over 3.40 to 3.65 GHz, which moves the crossing by about
# 0.05 code a point; BRACKET_FLO picks points in place of the 42. signoff sim
# empties build/bracket_sweep first, so the table holds only the last run's points
bracket_sweep: all
	JOBS=$(JOBS) tclsh scripts/bracket_sweep.tcl build/bracket_sweep $(BRACKET_FLO)

# datasheet plots, committed under doc/
plots: all
	signoff sim signoff/blocks.toml ppf_codes --corner tt,slow,fast --out build/plots/ppf
	signoff sim signoff/ulliq.toml calibrate --corner tt --at alo=0.6 --at flo=3.5e9 \
	  --samples 0 -j 1 --out build/plots/calibrate
	tclsh scripts/plots.tcl ppf build/plots/ppf/spec/ppf_codes doc/ppf_phase.png
	tclsh scripts/plots.tcl calibration \
	  build/plots/calibrate/spec/calibrate/tt_alo_0.6_flo_3500000000.0/calibrate.txt doc/calibration.png

clean:
	rm -rf build
