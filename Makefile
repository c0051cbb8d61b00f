SIGNOFF ?= signoff
CONFIG := signoff/lynwavebuffer.toml
CORNER ?= tt
PLANS := channel pulse power
PWL_PLANS := channel_2g model
STIMULI := $(PLANS:%=benches/%_stimulus.inc) $(PWL_PLANS:%=benches/%_stimulus.inc)
PROGRAMS := $(PLANS:%=benches/%_program.svh)
SEQUENCER ?= rtl/lwb_sequencer.sv
COSIM := $(PLANS:%=build/cosim/%.vvp)

.PHONY: all channel channel_2g pulse test signoff check stimulus plots crossed layout layout-plot flow model-sweep clean

# the programs are committed, so make must not delete them as intermediates of the cosim builds
.SECONDARY: $(PROGRAMS)

all: check

stimulus: $(STIMULI) $(COSIM)

benches/%_stimulus.inc benches/%_program.svh: tcl/channel_stimulus.tcl tcl/channel_plan.tcl
	tclsh tcl/channel_stimulus.tcl $*

# plans without the sequencer have no program
$(PWL_PLANS:%=benches/%_stimulus.inc): benches/%_stimulus.inc: tcl/channel_stimulus.tcl tcl/channel_plan.tcl
	tclsh tcl/channel_stimulus.tcl $*

# the tester's logic of each plan for d_cosim: the sequencer, its clocks and the plan's passes
build/cosim/%.vvp: benches/%_program.svh benches/channel_driver.sv $(SEQUENCER)
	@mkdir -p build/cosim
	iverilog -g2012 -DPROGRAM='"benches/$*_program.svh"' -o $@ benches/channel_driver.sv $(SEQUENCER)

# whole channel at one corner, then its readback table
channel: $(STIMULI) $(COSIM) build/layout/lwb_array.gds
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)
	@cat build/signoff/lynwavebuffer.sim.channel/spec/channel/$(CORNER)/channel_reads.txt

# the same channel sampling at 2 GS/s from a 1 GHz clock, at tt
channel_2g: benches/channel_2g_stimulus.inc build/layout/lwb_array.gds
	$(SIGNOFF) sim $(CONFIG) channel_2g --corner tt
	@cat build/signoff/lynwavebuffer.sim.channel_2g/spec/channel_2g/tt/channel_2g_reads.txt

pulse: $(STIMULI) $(COSIM) build/layout/lwb_array.gds
	$(SIGNOFF) sim $(CONFIG) pulse --corner $(CORNER)
	@cat build/signoff/lynwavebuffer.sim.pulse/spec/pulse/$(CORNER)/pulse_readback.txt

# unit tests of the measurements, and the committed stimuli and test cases against their generators
test:
	@for plan in $(PLANS) $(PWL_PLANS); do \
	  tclsh tcl/channel_stimulus.tcl $$plan build/stimulus_check.inc >/dev/null && \
	  cmp -s build/stimulus_check.inc benches/$${plan}_stimulus.inc || \
	  { echo "benches/$${plan}_stimulus.inc is not what tcl/channel_stimulus.tcl writes"; exit 1; }; \
	done
	@rm -rf build/cases && for generator in tests/cases/*_cases.tcl; do tclsh $$generator build/cases >/dev/null; done
	@for file in $$(cd build/cases && find . -type f); do \
	  cmp -s build/cases/$$file tests/cases/$$file || { echo "tests/cases/$$file is not what its generator writes"; exit 1; }; \
	done
	tclsh tests/all.tcl

# every configuration in signoff/, the drawn array first
signoff: $(STIMULI) $(COSIM) build/layout/lwb_array.gds
	$(SIGNOFF) run signoff/lwb_array.toml; array=$$?; \
	$(SIGNOFF) run $(CONFIG); channel=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$array -eq 0 && test $$channel -eq 0

check: test signoff

# datasheet curves from their own runs, then the pulse figures from make pulse
plots: build/layout/lwb_array.gds
	$(SIGNOFF) sim $(CONFIG) inl --corner tt --out build/plots_inl
	$(SIGNOFF) sim $(CONFIG) bandwidth --corner tt --out build/plots_bandwidth
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/plots_noise
	$(SIGNOFF) sim $(CONFIG) droop --corner ff_hot,tt --out build/plots_droop
	tclsh tcl/curves.tcl
	tclsh tcl/plots.tcl

# each block's shortest bench at the crossings of corners/crossed.toml, outside ci; the table records
# a missed row too, so a miss does not stop the target
CROSSED_BENCHES := pointer pointer_1ns readout bandwidth droop ota_loop startup supply_order overrange
CROSSINGS = $(shell awk '/^\[\[corner\]\]/ {inside = 1; next} inside && /^name/ {gsub(/"/, "", $$3); printf "%s%s", sep, $$3; sep = ","; inside = 0}' corners/crossed.toml)
JOBS ?= 4

crossed: $(STIMULI) build/layout/lwb_array.gds
	-$(SIGNOFF) sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossed
	tclsh tcl/crossed_table.tcl corners/crossed.toml build/crossed doc/crossed_corners.md

# the model bench at tt for its parameters, then the records too long for ci through the model, with
# plots and a results file in doc/ (gnuplot)
MODEL_RUN := build/model_sweep

model-sweep: build/layout/lwb_array.gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
	tclsh tcl/model_sweep.tcl $(MODEL_RUN)/spec/model/tt/lwb_params.txt $(MODEL_RUN)/records doc/model_sweep.md

# array layout from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lwb_array.gds

build/layout/lwb_array.gds: layout/lwb_array.tcl
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) layout/lwb_array.tcl > build/layout.log 2>&1
	@test -s $@ || { tail -20 build/layout.log; exit 1; }

# top view of the array for the documents (pnmtopng is in netpbm)
layout-plot: doc/lwb_array.png

doc/lwb_array.png: build/layout/lwb_array.gds layout/lwb_array_plot.tcl
	$(MAGIC) layout/lwb_array_plot.tcl > build/layout_plot.log 2>&1
	@test -s build/layout/lwb_array.ppm || { tail -20 build/layout_plot.log; exit 1; }
	pnmtopng -compression 9 build/layout/lwb_array.ppm > $@

# sequencer through the stock OpenROAD flow, timed at the kit's slow and fast corners
flow:
	tclsh flow/lwb_sequencer.tcl

clean:
	rm -rf build
