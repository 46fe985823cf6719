# CELDA build

CONFIG := signoff/celda.toml
STIMULUS := build/stimulus/tone.inc

.PHONY: all build test signoff tt tt-tone tt-psrr tt-idle clean

all: build test

build: $(STIMULUS) build/celda_trim_dac.spice

$(STIMULUS): scripts/stream.tcl
	mkdir -p $(dir $@)
	tclsh scripts/stream.tcl tone 5e3 0.711 100 > $@

# regenerate the trim DAC and check the committed netlist
build/celda_trim_dac.spice: scripts/trim_dac_netlist.tcl cells/celda_trim_dac.spice
	mkdir -p build
	tclsh scripts/trim_dac_netlist.tcl $@
	cmp $@ cells/celda_trim_dac.spice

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

clean:
	rm -rf build
