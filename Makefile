# TexDeadTimeTDC

PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

RTL_NETLIST := build/rtl/tdc_ctrl.spice
CELLS := build/rtl/cells.spice

.PHONY: all setup rtl gds benches check-generated typ test size area sim signoff layout logic flow range-timing model dnl agree cosim clean

all: rtl

setup:
	$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt
	@for tool in ngspice yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

rtl: $(RTL_NETLIST) $(CELLS)

build/rtl/tdc_ctrl.v: rtl/tdc_ctrl.sv tools/synth.tcl
	mkdir -p build/rtl
	yosys -q -c tools/synth.tcl -l build/rtl/yosys.log >/dev/null

$(RTL_NETLIST): build/rtl/tdc_ctrl.v tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

# kit cells with junction areas, for every cell that the controller and the decks use
$(CELLS): $(RTL_NETLIST) spice/tdc.spice $(wildcard benches/*.spice) tools/cells.py
	$(PYTHON) tools/cells.py $@ $(RTL_NETLIST) spice/tdc.spice $(wildcard benches/*.spice)

benches: rtl
	$(PYTHON) tools/gen_benches.py
	$(PYTHON) tools/gen_carray.py

check-generated:
	$(PYTHON) tools/gen_benches.py --check
	$(PYTHON) tools/gen_carray.py --check

# whole converter at tt, 16 delays per range
# The codes are printed even when a row is missed, and the exit status still says so.
typ: setup rtl gds
	@echo "make typ: fine and coarse benches at tt, the whole converter as transistors with 16"
	@echo "conversions each, side by side. A run takes 25 to 31 CPU-minutes, so expect about half"
	@echo "an hour with nothing printed until both have finished."
	signoff sim signoff/tdc.toml fine coarse --corner tt --samples 0 --out build/typ; \
	status=$$?; cat build/typ/spec/fine/tt/post.log build/typ/spec/coarse/tt/post.log; exit $$status

test: setup rtl check-generated
	$(PYTHON) -m pytest -q tests

size:
	$(PYTHON) tools/size.py

area: rtl gds
	$(PYTHON) tools/area.py

# one bench at one corner: make sim BENCH=dac CORNER=slow
sim: setup rtl gds
	signoff sim signoff/tdc.toml $(BENCH) --corner $(CORNER)

signoff: setup rtl gds
	signoff run signoff/tdc.toml

GDS := build/layout/tdc_carray.gds

gds: $(GDS)

$(GDS): tools/draw_carray.py tools/gen_carray.py
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) tools/draw_carray.py

# draw the DAC array, then DRC, LVS, extraction and the array's benches on the extracted array
layout: setup rtl gds
	signoff run -j 2 signoff/tdc_carray.toml
	signoff sim signoff/tdc.toml dac speed --corner slow --samples 0 --out build/layout/benches

# controller testbench in Icarus, on the RTL and on the synthesised cells
logic: build/rtl/tdc_ctrl.v
	$(PYTHON) benches/logic/run.py --require-pass

# stock OpenROAD flow of the controller, slow and fast corners, in build/flow
flow:
	$(PYTHON) tools/flow.py

# RANGE's window at ENDD and DONE after ENDD on the routed block, for the datasheet
range-timing:
	@test -f build/flow/orfs/results/sky130hd/tdc_ctrl/base/6_final.odb || { echo "run make flow first"; exit 1; }
	CORNER=slow openroad -exit flow/range_timing.tcl
	CORNER=fast openroad -exit flow/range_timing.tcl

# the model on block runs at CORNER: make model RANGE=coarse CORNER=slow
# The block runs are the model bench's own, and their parameters are kept per corner.
# signoff sim also exits non-zero for a missed row, so only a bench that wrote no
# parameters stops the target.
RANGE ?= fine
MODEL_DIR := build/model/$(CORNER)
MODEL_PARAMETERS := $(MODEL_DIR)/model_parameters.json

$(MODEL_PARAMETERS): $(wildcard spice/*.spice) benches/frontend.spice benches/comparator.spice benches/coupling.spice tdc/blocks.py
	rm -rf $(MODEL_DIR)/run
	signoff sim signoff/tdc.toml model --corner $(CORNER) --samples 0 --out $(MODEL_DIR)/run; \
	cp $(MODEL_DIR)/run/spec/model/$(CORNER)/model_parameters.json $@

model: setup rtl gds $(MODEL_PARAMETERS)
	$(PYTHON) -m tdc.model_run sndr $(MODEL_PARAMETERS) $(RANGE)

dnl: setup rtl gds $(MODEL_PARAMETERS)
	$(PYTHON) -m tdc.model_run dnl $(MODEL_PARAMETERS) doc/model_dnl.csv doc/model_dnl.png

# the controller as an event-driven model (Icarus in ngspice through d_cosim), outside CI:
# build/cosim/tdc_ctrl_cosim.spice has the ports of the transistor netlist and takes its place
# in a deck (the simulation cost note)
cosim: rtl
	$(PYTHON) tools/cosim.py build/rtl/tdc_ctrl.v build/cosim

# the agreement bench at CORNER, outside CI: make agree CORNER=slow
# Sign-off judges its rows at tt alone. At slow and fast signoff sim holds the same figures
# to the same limits, so the codes and held differences are printed whatever the verdict.
AGREE_DIR := build/agree/$(CORNER)

agree: setup rtl gds
	rm -rf $(AGREE_DIR)
	signoff sim signoff/tdc.toml agree --corner $(CORNER) --samples 0 --out $(AGREE_DIR); \
	status=$$?; cat $(AGREE_DIR)/spec/agree/$(CORNER)/command.log; exit $$status

clean:
	rm -rf build
