CELLS := int1 int2 comparator dac
CONFIG := signoff/suisigma.toml
PYTHON ?= python3

.PHONY: all sim plots corners crossings drift netlist netlist-check sndr test check lock gds layout model sweep decim clean

all: netlist

netlist: $(CELLS:%=cells/%.spice)

cells/%.spice: cells/%.sch cells/netlist.sh
	cells/netlist.sh $*

# the second integrator's schematic is typed out by its script through cells/nauta.py
cells/int2.spice: cells/int2.py cells/nauta.py cells/schematic.py

# whole modulator at typical, then the bitstream is measured
sim: netlist
	signoff sim $(CONFIG) modulator_tone --corner tt
	mkdir -p build
	cp build/signoff/suisigma.sim.modulator_tone/spec/modulator_tone/tt/bitstream.txt build/bitstream_tt.txt
	$(PYTHON) -m suisigma.measure build/bitstream_tt.txt

# the datasheet's plots are generated, each by the script on its line: the spectra
# from what make sim and make model leave, the layouts from make gds, and the first
# integrator's loop gain and offset from their benches at tt, which run here in seconds.
# signoff sim exits 1 for a missed row as well as for a failed run, and the offset
# row is open, so only exit 2 (no run at all) stops here. The plot scripts refuse
# a failed run's folder.
LOOP_RUN := build/signoff/suisigma.sim.int1_loop/spec/int1_loop/tt
OFFSET_RUN := build/signoff/suisigma.sim.int1_offset/spec

plots: build/bitstream_tt.txt build/model_tt.txt layout
	$(PYTHON) -m suisigma.plot build/bitstream_tt.txt doc/spectrum_tt.png "modulator_tone, tt, int1, comparator and dac extracted"
	$(PYTHON) -m suisigma.plot build/model_tt.txt doc/model_spectrum_tt.png "model, tt parameters (make model)"
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png $$cell || exit 1; done
	signoff sim $(CONFIG) int1_loop --corner tt || test $$? -eq 1
	$(PYTHON) -m suisigma.loop_gain $(LOOP_RUN) doc/int1_loop_gain.png
	signoff sim $(CONFIG) int1_offset --corner tt || test $$? -eq 1
	$(PYTHON) -m suisigma.offset_histogram $(OFFSET_RUN) doc/int1_offset_histogram.png

# the drawn blocks, each by its Magic script, then extracted
DRAWN := int1 comparator dac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
	    rm -f build/layout/$$cell.gds; \
	    echo "magic layout/$$cell.tcl"; \
	    $(MAGIC) layout/$$cell.tcl < /dev/null > build/magic_$$cell.log 2>&1 || { tail -20 build/magic_$$cell.log; exit 1; }; \
	    test -s build/layout/$$cell.gds || { grep -i -m5 error build/magic_$$cell.log; echo "magic wrote no build/layout/$$cell.gds"; exit 1; }; \
	done

layout: gds
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

corners: netlist layout
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_fast_supply_cold,ff_slow_supply_hot,ss_passives_low,ff_passives_high
crossings: netlist
	for bench in ota_gain int1_loop int2_loop comparator dac startup modulator; do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 || exit 1; done

# trip points of self-biased inverters at the five corners into doc/trip_drift.csv, outside CI
drift:
	$(PYTHON) -m suisigma.drift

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
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

lock:
	cp ../shared/lock/signoff/suisigma.limits.toml signoff/suisigma.limits.toml

# real-number model at tt: block runs at the corner, then Icarus; the tone's bitstream is measured.
# signoff sim exits 1 for a missed row as well as for a failed run, and the sndr row is
# open, so a failed run is caught by the copies below, which find no files.
MODEL_RUN := build/signoff/suisigma.sim.model/spec/model/tt
model: netlist gds
	signoff sim $(CONFIG) model --corner tt || test $$? -eq 1
	mkdir -p build
	cp $(MODEL_RUN)/tone/bitstream.txt build/model_tt.txt
	cp $(MODEL_RUN)/parameters.json build/model_tt.json
	$(PYTHON) -m suisigma.measure build/model_tt.txt

# SNDR against input level from the model with the tt parameters that make model leaves, outside CI
sweep: build/model_tt.json
	$(PYTHON) -m suisigma.sweep build/model_tt.json doc/sndr_vs_level.csv doc/sndr_vs_level.png --title "model, tt parameters (make model), 2^16 clocks"

# the decimator's Icarus bench, then its flow on sky130hd
decim:
	signoff sim $(CONFIG) decim_sim
	signoff sim $(CONFIG) decim_flow

clean:
	rm -rf build
