# sram64x4 build: leaf netlists from xschem, generated array netlist

SHELL := /bin/bash
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean
all: netlists spice/array.sp benches/march.sp spice/sram64x4_energy.sp build/layout/array.gds

# generated netlists and decks, committed beside their scripts
spice/array.sp spice/array_lvs.sp benches/array_column.sp: spice/array.tcl build/xschem/bitcell.spice
	tclsh spice/array.tcl

benches/march.sp benches/energy.sp benches/retention.sp benches/write.sp: benches/decks.tcl benches/stimulus.tcl benches/control.tcl benches/write_control.tcl
	tclsh benches/decks.tcl

spice/sram64x4_energy.sp: benches/energy.tcl spice/sram64x4.sp spice/timing.sp spice/decoder.sp
	tclsh benches/energy.tcl

netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem, so it gets its own under build/
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; cat build/xschem/$*.log; exit 1; }

clean:
	rm -rf build

.PHONY: test
test: build/model/access_tb.vvp
	tclsh tests/run.tcl

# the real-number model must compile before its tests and bench
build/model/access_tb.vvp: model/sram64x4.sv model/access_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ model/sram64x4.sv model/access_tb.sv

# model bench at typical: block simulations, the model and a short read of the macro (about 5 minutes)
.PHONY: model
model: all
	signoff sim signoff/sram64x4.toml model --corner tt --out build/signoff/model

# threshold against length at the five corners, and its plot (a few minutes)
.PHONY: vth
vth:
	tclsh benches/vth_length.tcl build/vth_length doc/vth_length.png

# block benches at the crossing corners, outside CI (about 15 minutes on two cores)
.PHONY: crossings
crossings: all
	signoff sim benches/crossings.toml snm decoder column -j 2 --out build/crossings/blocks; blocks=$$?; \
	signoff sim benches/crossings.toml timing --at fclk=250e3 -j 2 --out build/crossings/timing; timing=$$?; \
	test $$blocks -eq 0 && test $$timing -eq 0

# march_055 and bitline_separation on the drawn array's extraction, outside CI (over an hour on five cores)
.PHONY: extracted
extracted: all
	signoff sim benches/extracted.toml march --corner tt,ss,ff,sf,fs --at vdd=0.55 --at fclk=250e3 -j 5 --out build/signoff/extracted

# drawn array (GDS in build/layout/)
.PHONY: layout
layout: build/layout/array.gds
build/layout/array.gds: layout/array.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/array.tcl >build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS"; tail build/layout/magic.log; exit 1; }

# picture of the drawn array for the docs
.PHONY: layout-plot
layout-plot: build/layout/array.gds
	$(PYTHON_EXE) layout/plot.py build/layout/array.gds doc/array_layout.png

# energy of the march pattern by block supply, tt 0.6 V 1 MHz (about 20 minutes alone)
ENERGY_LOG = build/signoff/energy/spec/energy/tt_fclk_1000000.0/run.log
.PHONY: energy
energy: all
	rm -rf build/signoff/energy
	signoff sim signoff/sram64x4.toml energy --corner tt --at fclk=1e6 -j 1 --out build/signoff/energy
	@grep -E '^(errors|trim_code|energy_[a-z]+_pj) = ' $(ENERGY_LOG)
	@grep -q '^energy_sum_pj = ' $(ENERGY_LOG) || { echo "energy run printed no sum"; exit 1; }

# March C- BIST: benches in Icarus, lint, and the OpenROAD flow (about 2 minutes on 2 cores)
.PHONY: bist lint flow flow-plot
bist:
	tclsh tb/bist.tcl

lint:
	verilator --lint-only -Wall rtl/bist.sv

flow:
	tclsh flow/flow.tcl build/flow

# picture of the routed BIST, from the last make flow
flow-plot:
	$(PYTHON_EXE) flow/plot.py build/flow/results/sky130hd/bist/base/6_final.gds doc/bist_layout.png

# production trim on the model at the five corners, 0.55 V, and its histogram (about 8 minutes)
.PHONY: trim trim-plot
trim: all
	signoff sim signoff/sram64x4.toml trim --corner tt,ss,ff,sf,fs --at vdd=0.55 -j 1 --out build/signoff/trim
	tclsh trim/plot.tcl build/signoff/trim doc/trim_histogram.png

trim-plot:
	tclsh trim/plot.tcl build/signoff/trim doc/trim_histogram.png

# datasheet curves: marches at tt against supply and temperature and at ff, the model
# bench against supply and at ss and ff (about 35 minutes on seven cores), then the plots.
# signoff sim exits 1 when a row misses its limit (energy_pair does), so the exit codes are
# not judged here; the plots fail on any run that printed no figure.
CURVES ?= build/curves
.PHONY: curves plots
curves: all
	signoff sim signoff/sram64x4.toml march --corner tt --at fclk=1e6 --at vdd=0.55,0.6,0.65 -j 3 --out $(CURVES)/march_supply & \
	signoff sim signoff/sram64x4.toml march --corner tt --at fclk=1e6 --at vdd=0.6 --at temp=0,70 -j 2 --out $(CURVES)/march_temp & \
	signoff sim signoff/sram64x4.toml march --corner ff --at fclk=1e6 --at vdd=0.65 -j 1 --out $(CURVES)/march_fast & \
	{ signoff sim signoff/sram64x4.toml model --corner tt --at vdd=0.55,0.6,0.65 -j 2 --out $(CURVES)/model_supply; \
	  signoff sim signoff/sram64x4.toml model --corner ss,ff -j 2 --out $(CURVES)/model_corners; } & \
	wait
	$(MAKE) plots

plots:
	tclsh doc/plots.tcl doc $(wildcard $(CURVES)/*/)
