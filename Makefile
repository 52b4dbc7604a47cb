# elk-loom user targets

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIG := signoff/elk_loom.toml
CH ?= 850
CORNER ?= typ
PDK_ROOT ?= /opt/pdk

.PHONY: all test logic plan tone model sim layout floorplan flow corners signoff datasheet clean

all: logic layout

# measurement, plan and pattern tests
test:
	$(PYTHON) -m pytest -q tests

# Verilator library of elk_demux for d_cosim
logic: build/logic/elk_cosim.so

build/logic/elk_cosim.so: rtl/elk_demux.sv benches/logic/elk_cosim.v benches/logic/elk_demux_bench.sv benches/logic/elk_patterns.svh
	bash benches/logic/build_cosim.sh

# frequency plan of every channel centre
plan:
	$(PYTHON) -m elk_loom.plan

# transistor tone at one channel, every spur printed
tone: logic layout
	CH=$(CH) $(SIGNOFF) sim $(CONFIG) tone --corner $(CORNER) --samples 0
	cat build/signoff/elk_loom.sim.tone/spec/tone/$(CORNER)/command.log

# model characterised at one corner, every channel centre, the spur table of one
model: logic layout
	CH=$(CH) $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0
	cat build/signoff/elk_loom.sim.model/spec/model/$(CORNER)/command.log

# one bench at one corner, as while designing
sim: logic layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# drawn path: GDS and picture, then its extracted netlist with the fingers merged
# Each KLayout run gets its own temporary folder, because the kit's PCell library
# writes its preprocessed module there under a fixed name and deletes it.
layout:
	TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/elk_path.py
	$(SIGNOFF) extract layout/extract.toml elk_path
	$(PYTHON) layout/merge_fingers.py build/extracted/elk_path.spice build/layout/elk_path.extracted.spice --schematic circuits/elk_path.spice

# top-level floorplan, its branch table and picture, checked against the wire estimates
floorplan:
	$(PYTHON) layout/floorplan.py

# elk_demux through the stock OpenROAD flow, timed in every mode, into build/flow
flow:
	$(PYTHON) -m elk_loom.flow

# datasheet from the finished sign-off runs of both configurations
datasheet:
	$(PYTHON) -m elk_loom.datasheet $(if $(RUNS),--runs $(RUNS))

# crossed corners of the specification's ranges, outside CI, into doc/corners.md
corners: logic layout
	$(PYTHON) -m elk_loom.corners

# the whole sign-off, both configurations
signoff: logic layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/elk_path.toml

clean:
	rm -rf build
