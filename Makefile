# ------------------------------------------------------------------
# Makefile -- views, benches and tests of the Vigla macro
# ------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= $(error PDK_ROOT is not set)
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/vigla.toml
CORNER     ?= tt

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
BENCHES    := cal im3 noise gain pd stab bias

.PHONY: all netlist rtl layout plot test signoff pending $(BENCHES) ramp por-ramp offsets decide headroom crossings recovery-fine stab-shunts \
        strobes shares openloop plates im3-plates \
        flow logic logic-build wake-trace model model-sweeps model-noise noise-density datasheet clean

all: netlist rtl layout

# schematics
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch | build/xschem
	@mkdir -p $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbol in $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

# OTA layout. Magic writes its GDS without EXTBlock on the rppd
# resistors, so extblock.py adds it afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ota.gds build/layout/ota_extracted.spice

build/layout/ota.gds: layout/ota.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > build/magic.log 2>&1 \
	  || { tail -20 build/magic.log; exit 1; }
	test -f build/layout/ota.gds || { tail -20 build/magic.log; exit 1; }
	python3 layout/extblock.py $@

# netlist of the drawn OTA for the filter's benches
build/layout/ota_extracted.spice: build/layout/ota.gds layout/extract.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/extract.tcl > extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	grep -q '^\.subckt ota vdda vss inp inn outp outn vcm ibias pd pdn$$' $@ \
	  || { echo "no ota subckt with the schematic's ports in $@"; rm -f $@; exit 1; }

# picture of the layout for the documents, committed
plot: build/layout/ota.gds
	python3 layout/plot.py $< doc/ota_layout.png

# logic for d_cosim
RTL_SOURCES := rtl/vigla_clock_gate.sv rtl/vigla_ctrl.sv rtl/vigla_ctrl_cosim.sv

rtl: build/rtl/vigla_ctrl.so

# vlnggen names the library after its first .v argument, so the top file
# is passed under that name. por_n is low from time zero and Verilator only
# resets on an edge, so --x-initial-edge is needed for the reset to act.
build/rtl/vigla_ctrl.so: $(RTL_SOURCES)
	rm -rf build/rtl
	mkdir -p build/rtl
	ln -s $(CURDIR)/rtl/vigla_ctrl_cosim.sv build/rtl/vigla_ctrl.v
	cd build/rtl && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice -n vlnggen -- --top-module vigla_ctrl_cosim --x-initial-edge \
	  $(filter-out %_cosim.sv,$(RTL_SOURCES:%=$(CURDIR)/%)) vigla_ctrl.v
	test -f $@

# logic bench in Verilator around the model, reset test in Icarus
LOGIC_BENCH := build/logic/vigla_ctrl_tb/Vvigla_ctrl_tb
LOGIC_RESET := build/logic/vigla_ctrl_reset_tb.vvp

logic-build: $(LOGIC_BENCH) $(LOGIC_RESET)

# Runts on en can fall on a clock edge, where the bench's phase delay is
# zero, so Verilator keeps #0 scheduling (--sched-zero-delay).
$(LOGIC_BENCH): benches/logic/vigla_ctrl_tb.sv rtl/vigla_clock_gate.sv rtl/vigla_ctrl.sv \
                model/vigla_filter.sv
	rm -rf build/logic/vigla_ctrl_tb
	mkdir -p build/logic
	verilator --binary --timing --sched-zero-delay -j 2 --timescale 1ns/1ps \
	  --top-module vigla_ctrl_tb -Mdir build/logic/vigla_ctrl_tb $^ \
	  > build/logic/verilator.log 2>&1 || { tail -30 build/logic/verilator.log >&2; exit 1; }

$(LOGIC_RESET): benches/logic/vigla_ctrl_reset_tb.sv rtl/vigla_clock_gate.sv rtl/vigla_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^ > build/logic/iverilog.log 2>&1 \
	  || { cat build/logic/iverilog.log >&2; rm -f $@; exit 1; }

logic: logic-build
	$(LOGIC_BENCH)
	vvp -n $(LOGIC_RESET)

# wake-up trace of the logic around the model, for the datasheet
WAKE_BENCH := build/wake/vigla_wake_tb/Vvigla_wake_tb
WAKE_TRACE := build/wake/wake_trace.txt

$(WAKE_BENCH): benches/logic/vigla_wake_tb.sv rtl/vigla_clock_gate.sv rtl/vigla_ctrl.sv \
               model/vigla_filter.sv
	rm -rf build/wake/vigla_wake_tb
	mkdir -p build/wake
	verilator --binary --timing -j 1 --timescale 1ns/1ps \
	  --top-module vigla_wake_tb -Mdir build/wake/vigla_wake_tb $^ \
	  > build/wake/verilator.log 2>&1 || { tail -30 build/wake/verilator.log >&2; exit 1; }

$(WAKE_TRACE): $(WAKE_BENCH)
	rm -f $@
	$(WAKE_BENCH) +trace=$@.part > build/wake/run.log 2>&1 || { tail -5 build/wake/run.log >&2; exit 1; }
	mv $@.part $@

wake-trace: $(WAKE_TRACE)

# benches, one corner while designing
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# whole macro on a 20 us supply ramp with en tied high, outside CI
ramp: all
	signoff sim benches/outside_ci.toml ramp --corner $(CORNER) --out build/ramp_$(CORNER)

# power-on reset alone on 1 ms and 10 us ramps, outside CI
por-ramp: all
	signoff sim benches/outside_ci.toml por_ramp --corner tt,ss_cold,ff_hot \
	  -j 3 --out build/por_ramp

# rep_amp and StrongARM offsets, 20 fixed-seed mismatch samples, outside CI
offsets: all
	signoff sim benches/outside_ci.toml offsets --corner tt --samples 20 \
	  -j 2 --out build/offsets

# StrongARM decisions on the inputs of the first search steps, outside CI
decide: all
	signoff sim benches/outside_ci.toml decide --corner tt --samples 0 --out build/decide

# output-stage headroom of both OTAs at their operating point, outside CI.
# It reads device parameters by instance name, so it runs on the schematic.
headroom: all
	signoff sim benches/outside_ci.toml headroom --corner tt,ss_cold,ff_hot \
	  --samples 0 --schematic -j 2 --out build/headroom

# replica against vref at each strobe of cal's search, at cal's trtol of 1
# and at the 7 it had before, outside CI
strobes: all
	signoff sim benches/outside_ci.toml strobes --corner tt --samples 0 \
	  --at trtol=1,7 -j 2 --out build/strobes

# StrongARM offset per millivolt of threshold shift on each device, outside
# CI. It alters device parameters by instance name, so it runs on the
# schematic.
shares: all
	signoff sim benches/outside_ci.toml shares --corner tt --samples 0 \
	  --schematic --out build/shares

# one OTA in open loop on its schematic, the project's extraction and
# signoff's own, outside CI
openloop: all
	signoff sim benches/outside_ci.toml openloop --corner tt --samples 0 \
	  --schematic --out build/openloop/schematic
	signoff sim benches/outside_ci.toml openloop --corner tt --samples 0 \
	  --out build/openloop/own
	signoff sim benches/ota_outside_ci.toml openloop --corner tt --samples 0 \
	  --out build/openloop/signoff

# leakage on the open plates of one cap array, swept from below vss to
# the virtual ground, outside CI
plates: all
	signoff sim benches/outside_ci.toml plates --corner ss_cold,ff_hot --samples 0 \
	  --out build/plates

# the im3 bench with the open plates of the cap arrays set to vss after the
# search, one corner, outside CI; PLATE_LEVEL=v sets them to v instead
PLATE_LEVEL ?=
im3-plates: all
	signoff sim benches/outside_ci.toml im3_plates --corner $(CORNER) --samples 0 \
	  $(if $(PLATE_LEVEL),--at plate_level=$(PLATE_LEVEL)) \
	  --out build/im3_plates_$(CORNER)$(if $(PLATE_LEVEL),_$(PLATE_LEVEL))

# the recovery bench at reltol 1e-4 with longer cases, outside CI;
# RECOVERY_VIEW=--schematic runs the OTA's schematic in place of its extraction
RECOVERY_FINE    ?= tt_fine,ss_cold_fine,ff_hot_fine
RECOVERY_VIEW    ?=
recovery-fine: all
	signoff sim benches/outside_ci.toml recovery --corner $(RECOVERY_FINE) --samples 0 \
	  $(RECOVERY_VIEW) -j 3 --out build/recovery_fine$(subst -,_,$(RECOVERY_VIEW))

# the stability bench with weaker and stronger node shunts, outside CI
STAB_SHUNTS ?= tt_shunt_1e8,tt_shunt_1e12,ss_cold_bcs_shunt_1e8,ss_cold_bcs_shunt_1e12
stab-shunts: all
	signoff sim benches/outside_ci.toml stab --corner $(STAB_SHUNTS) --samples 0 \
	  -j 2 --out build/stab_shunts

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS       := ss_cold_bcs,ff_hot_low_wcs,ss_hot_low,ff_cold_high
CROSSING_BENCHES := stab bias gain recovery

CROSSING_FLAGS   ?=
CROSSING_CORES   ?= 4
CROSSING_OUT     ?= build/crossings

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 $(CROSSING_FLAGS) -j $(CROSSING_CORES) --out $(CROSSING_OUT) > $(CROSSING_OUT).log 2>&1; \
	  status=$$?; cat $(CROSSING_OUT).log; exit $$status

# logic through the stock OpenROAD flow, slow and fast corners
FLOW_CORES   ?= 2
FLOW_WORK    := build/flow
FLOW_RESULTS := ihp-sg13g2/vigla_ctrl/base

# The flow runs in a make of its own, so that variables given to this
# one on the command line (CORNER) do not reach the platform scripts.
flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@cd $(FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	  make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  NUM_CORES=$(FLOW_CORES) > flow.log 2>&1 \
	  || { tail -40 flow.log >&2; echo "flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@python3 scripts/flow_figures.py \
	  --route-metrics $(FLOW_WORK)/logs/$(FLOW_RESULTS)/5_2_route.json \
	  --slack         $(FLOW_WORK)/reports/$(FLOW_RESULTS)/6_corner_slack.rpt \
	  --def           $(FLOW_WORK)/results/$(FLOW_RESULTS)/6_final.def \
	  --liberty       $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  --netlist       spice/vigla.spice

# real-number model: block runs and the cutoff against vigla_core at one
# corner, then the sweeps that only the model carries, outside CI
MODEL_RUN := build/model_$(CORNER)/spec/model/$(CORNER)

model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

$(MODEL_RUN)/model_params.svh:
	$(MAKE) model CORNER=$(CORNER)

model-sweeps: $(MODEL_RUN)/model_params.svh
	python3 scripts/model_sweeps.py $(MODEL_RUN) build/model_sweeps_$(CORNER)

# the model's input-referred noise at the noise bench's gain and code, outside CI
model-noise: $(MODEL_RUN)/model_params.svh
	python3 scripts/model_noise.py $(MODEL_RUN) build/model_noise_$(CORNER)

# input-referred noise density at 18 dB over frequency, outside CI
NOISE_DENSITY := build/noise_density/spec/noise_density/tt/noise_density.txt

noise-density: all
	signoff sim benches/outside_ci.toml noise_density --corner tt --samples 0 \
	  --out build/noise_density

$(NOISE_DENSITY):
	$(MAKE) noise-density

# curves of doc/datasheet.rst, from the model sweeps, the noise density and
# the wake-up trace at tt
DATASHEET_SWEEPS := build/model_sweeps_tt

$(DATASHEET_SWEEPS)/gain_steps.txt:
	$(MAKE) model-sweeps CORNER=tt

datasheet: $(DATASHEET_SWEEPS)/gain_steps.txt $(NOISE_DENSITY) $(WAKE_TRACE)
	python3 scripts/datasheet_figures.py --sweeps $(DATASHEET_SWEEPS) \
	  --noise $(NOISE_DENSITY) --wake $(WAKE_TRACE) --out doc

# sign-off and tests
# every configuration in signoff/, each run whole even when another fails
test: all
	python3 -m pytest -q tests
	status=0; \
	for config in signoff/ota.toml $(CONFIG); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
