CELLS := int1 int2 comparator dac
CONFIG := signoff/suisigma.toml
PYTHON ?= python3

.PHONY: all sim plots corners crossings netlist netlist-check sndr test check lock gds layout model decim clean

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

# the datasheet's spectrum and layout plots, from what make sim and make gds leave
plots: build/bitstream_tt.txt gds
	$(PYTHON) -m suisigma.plot build/bitstream_tt.txt doc/spectrum_tt.png "modulator_tone, tt, int1 extracted"
	$(PYTHON_EXE) layout/plot.py build/layout/int1.gds doc/int1_layout.png int1

# the first integrator drawn by Magic, then extracted
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds:
	mkdir -p build/layout
	rm -f build/layout/int1.gds
	$(MAGIC) layout/int1.tcl < /dev/null > build/magic.log 2>&1 || { tail -20 build/magic.log; exit 1; }
	@test -s build/layout/int1.gds || { grep -i -m5 error build/magic.log; echo "magic wrote no build/layout/int1.gds"; exit 1; }

layout: gds
	signoff extract signoff/int1.toml int1

corners: netlist layout
	signoff run signoff/int1.toml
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

check: netlist-check test layout
	signoff run signoff/int1.toml
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

lock:
	cp ../shared/lock/signoff/suisigma.limits.toml signoff/suisigma.limits.toml

model decim:
	@echo "make $@: not built yet"; exit 1

clean:
	rm -rf build
