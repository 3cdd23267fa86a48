CELLS := int1 int2 comparator dac
CONFIG := signoff/suisigma.toml
PYTHON ?= python3

.PHONY: all sim plots corners crossings netlist netlist-check sndr test check lock layout model decim clean

all: netlist

netlist: $(CELLS:%=cells/%.spice)

cells/%.spice: cells/%.py cells/schematic.py cells/netlist.sh
	cells/netlist.sh $*

# both integrators are built by cells/nauta.py
cells/int1.spice cells/int2.spice: cells/nauta.py

# whole modulator at typical, then the bitstream is measured
sim: netlist
	signoff sim $(CONFIG) modulator_tone --corner tt
	mkdir -p build
	cp build/signoff/suisigma.sim.modulator_tone/spec/modulator_tone/tt/bitstream.txt build/bitstream_tt.txt
	$(PYTHON) -m suisigma.measure build/bitstream_tt.txt

# the datasheet's spectrum, from the bitstream that make sim leaves
plots: build/bitstream_tt.txt
	$(PYTHON) -m suisigma.plot build/bitstream_tt.txt doc/spectrum_tt.png "modulator_tone, tt, schematic"

corners: netlist
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_fast_supply_cold,ff_slow_supply_hot,ss_passives_low,ff_passives_high
crossings: netlist
	for bench in ota_gain int1_loop int2_loop comparator dac startup modulator; do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 || exit 1; done

sndr:
	@test -n "$(FILE)" || { echo "usage: make sndr FILE=bitstream.txt"; exit 2; }
	$(PYTHON) -m suisigma.measure $(FILE)

test:
	$(PYTHON) -m pytest -q tests

# the committed netlists must be what the schematics give
netlist-check:
	for cell in $(CELLS); do cells/netlist.sh $$cell || exit 1; done
	git diff --exit-code -- cells

check: netlist-check test
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

lock:
	cp ../shared/lock/signoff/suisigma.limits.toml signoff/suisigma.limits.toml

layout model decim:
	@echo "make $@: not built yet"; exit 1

clean:
	rm -rf build
