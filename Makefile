# CELDA build

CONFIG := signoff/celda.toml
STIMULUS := build/stimulus/tone.inc
CROSSINGS_JOBS := 2
TRIM_JOBS := 2
PSRR_SAMPLES := 8
PSRR_JOBS := 4

.PHONY: all build test signoff tt tt-tone tt-psrr tt-idle compare psrr-mismatch plot clean logic flow

all: build test

VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

build: $(STIMULUS) build/stimulus/clipping.inc build/stimulus/stuck_inp.inc build/stimulus/stuck_inn.inc build/celda_trim_dac.spice build/gds/celda_int1.gds build/extracted/celda_int1.spice build/cosim/celda_seq.so

$(STIMULUS): scripts/stream.tcl Makefile
	mkdir -p $(dir $@)
	tclsh scripts/stream.tcl tone 5e3 0.652 50 > $@

build/stimulus/clipping.inc: scripts/stream.tcl Makefile
	mkdir -p $(dir $@)
	tclsh scripts/stream.tcl clipping steps 0.5 12 0.98 8 0.5 16 > $@

# a stream line stuck for four periods after two, then five more
build/stimulus/stuck_inp.inc build/stimulus/stuck_inn.inc: scripts/stream.tcl Makefile
	mkdir -p $(dir $@)
	tclsh scripts/stream.tcl $(basename $(notdir $@)) stuck $(subst stuck_,,$(basename $(notdir $@))) 0.5 2 4 5 > $@

# regenerate the trim DAC and check the committed netlist
build/celda_trim_dac.spice: scripts/trim_dac_netlist.tcl cells/celda_trim_dac.spice
	mkdir -p build
	tclsh scripts/trim_dac_netlist.tcl $@
	cmp $@ cells/celda_trim_dac.spice

# draw the first integrator
build/gds/celda_int1.gds: layout/celda_int1.tcl layout/rows.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/celda_int1.tcl

# extract it with parallel fingers merged, for the whole-loop benches
build/extracted/celda_int1.spice: build/gds/celda_int1.gds layout/extract_int1.tcl layout/read_int1.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract_int1.tcl

# compile the sequencer for ngspice's d_cosim
# Vlnggen names its library after the first .v file it is given, so with only .sv sources it
# writes .so, which is renamed here.
build/cosim/celda_seq.so: logic/celda_seq.sv logic/celda_seq_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- --build-jobs 1 --top-module celda_seq_cosim \
		../../logic/celda_seq_cosim.sv ../../logic/celda_seq.sv > vlnggen.log 2>&1
	mv build/cosim/.so $@

test:
	tclsh tests/run.tcl

signoff: build
	signoff run $(CONFIG)

# run the whole loop at typical, three benches side by side
tt:
	$(MAKE) build
	$(MAKE) -j3 tt-tone tt-psrr tt-idle

tt-tone tt-psrr tt-idle:
	signoff sim $(CONFIG) $(@:tt-%=%) --corner tt

# the sequencer's testbench with its reset test, and its OpenROAD flow
logic flow:
	signoff sim $(CONFIG) $@ --corner tt --out build/$@_run

# compare the short whole-loop records with long ones at tt and ss_hot
compare: build
	tclsh scripts/compare.tcl

# the picture of the drawn int1 in doc/, outside CI (needs xvfb-run and ImageMagick)
plot: build/gds/celda_int1.gds layout/plot_int1.tcl layout/read_int1.tcl
	xvfb-run -a magic -d XR -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/plot_int1.tcl

# the psrr run at ss_hot under eight fixed-seed mismatch samples, outside CI
psrr-mismatch: build
	mkdir -p build/psrr_mismatch
	printf '%s\n' 'include = "signoff/celda.toml"' '[[spec]]' 'name = "psrr_mismatch"' \
		'figure = "psrr.psrr_db"' 'min = 55' 'unit = "dB"' 'samples = $(PSRR_SAMPLES)' \
		'about = "PSRR at 10 kHz under mismatch, run outside CI"' > build/psrr_mismatch/config.toml
	rm -rf build/psrr_mismatch/runs
	signoff sim build/psrr_mismatch/config.toml psrr --corner ss_hot --samples $(PSRR_SAMPLES) -j $(PSRR_JOBS) --out build/psrr_mismatch/runs

clean:
	rm -rf build

# the ripple run at other ripple frequencies and duties, outside CI
.PHONY: variations
variations: build
	status=0; \
	signoff sim $(CONFIG) psrr --corner tt --at ripple_hz=1e3,20e3 --out build/variations/ripple || status=1; \
	signoff sim $(CONFIG) psrr --corner ff_cold --at duty=0.1,0.9 --out build/variations/duty || status=1; \
	exit $$status

# the clipping-recovery run at ss_cold, outside CI
.PHONY: clipping
clipping: build
	signoff sim $(CONFIG) clipping --corner ss_cold --out build/clipping

# every row at the corner crossings and the locked corners, outside CI
.PHONY: crossings
crossings: build
	signoff run sweeps/crossings.toml --only spec -j $(CROSSINGS_JOBS) --out build/crossings

# the whole-loop start at the ends of the duty range, every locked corner and crossing, outside CI
STARTS_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_cold_3v6,ff_hot_3v0,tt_wcs,tt_bcs,ff_cold_vio_1v14
STARTS_JOBS := 2
.PHONY: starts
starts: build
	signoff sim sweeps/crossings.toml starts --corner $(STARTS_CORNERS) --at duty=0.02,0.2,0.8,0.98 -j $(STARTS_JOBS) --out build/starts/table

# sweeps on the real-number model, outside CI
MODEL_PARAMS := tests/cases/model_params_tt.txt
MODEL_OUT := build/model_sweeps
MODEL_SWEEPS := model-thdn-power model-psrr-freq model-psrr-duty model-tracking
.PHONY: model-sweeps $(MODEL_SWEEPS) model-step-check
model-sweeps: $(MODEL_SWEEPS)

model-thdn-power model-psrr-freq model-psrr-duty model-tracking model-step-check:
	mkdir -p $(MODEL_OUT)
	tclsh scripts/model_sweeps.tcl $(subst -,_,$(@:model-%=%)) $(MODEL_PARAMS) $(MODEL_OUT)

# the production trim on the whole loop under 30 fixed-seed samples at typical, outside CI
.PHONY: trim-production
trim-production: build
	status=0; \
	signoff sim $(CONFIG) trim_production --corner tt --samples 30 -j $(TRIM_JOBS) --out build/trim_production/runs || status=1; \
	tclsh scripts/production_trim_table.tcl build/trim_production/runs build/trim_production/table.txt || status=1; \
	exit $$status

# the datasheet's plots from the model at tt and ss_hot, outside CI (needs gnuplot)
PLOTS := build/plots
.PHONY: plots
plots: build
	rm -rf $(PLOTS)
	signoff sim $(CONFIG) model --corner tt,ss_hot -j 2 --out $(PLOTS)/runs
	for corner in tt ss_hot; do \
		for sweep in thdn-power psrr-freq psrr-duty tracking; do \
			$(MAKE) model-$$sweep MODEL_PARAMS=$(PLOTS)/runs/spec/model/$$corner/params/params.txt MODEL_OUT=$(PLOTS)/$$corner || exit 1; \
		done; \
	done
	tclsh scripts/plots.tcl $(PLOTS) doc
