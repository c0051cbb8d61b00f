SIGNOFF ?= signoff
CONFIG := signoff/lynwavebuffer.toml
CORNER ?= tt
PLANS := channel pulse power
STIMULI := $(PLANS:%=benches/%_stimulus.inc)

.PHONY: all channel pulse test signoff check stimulus plots crossed layout layout-plot model-sweep clean

all: check

stimulus: $(STIMULI)

benches/%_stimulus.inc: tcl/channel_stimulus.tcl tcl/channel_plan.tcl
	tclsh tcl/channel_stimulus.tcl $*

# whole channel at one corner, then its readback table
channel: $(STIMULI) build/layout/lwb_array.gds
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)
	@cat build/signoff/lynwavebuffer.sim.channel/spec/channel/$(CORNER)/channel_reads.txt

pulse: $(STIMULI) build/layout/lwb_array.gds
	$(SIGNOFF) sim $(CONFIG) pulse --corner $(CORNER)
	@cat build/signoff/lynwavebuffer.sim.pulse/spec/pulse/$(CORNER)/pulse_readback.txt

# unit tests of the measurements, and the committed stimuli and test cases against their generators
test:
	@for plan in $(PLANS); do \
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
signoff: $(STIMULI) build/layout/lwb_array.gds
	$(SIGNOFF) run signoff/lwb_array.toml; array=$$?; \
	$(SIGNOFF) run $(CONFIG); channel=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$array -eq 0 && test $$channel -eq 0

check: test signoff

plots:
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

clean:
	rm -rf build
