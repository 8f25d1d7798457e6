PYTHON ?= python3
CONFIG := signoff/rovane.toml
BENCH ?= ramp
CORNER ?= tt
JOBS ?= $(shell nproc)

VVP := build/phase_gen.vvp build/phase_gen_settled.vvp
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_BLOCKS := sampler cap_array ota cmfb bias

.DELETE_ON_ERROR:

.PHONY: all build stage layout rules test states bench ramp signoff settle benchmark crossings mismatch extracted clean

all: build

build: stage layout

# what the stage benches need, which simulate the core's schematic
stage: $(VVP) build/stress_save.sp build/rovane_core_loop.sp

layout: build/layout/rovane_core.gds $(CORE_BLOCKS:%=build/lvs/%.sp) build/extracted/rovane_core_merged.spice

build/phase_gen.vvp: rtl/phase_gen.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# the benches that start settled run the same logic with no init samples
build/phase_gen_settled.vvp: rtl/phase_gen.sv
	@mkdir -p build
	iverilog -g2012 -Pphase_gen.INIT_SAMPLES=0 -o $@ $<

# every terminal node of the stress bench, so that its raw file holds no more than the search reads
build/stress_save.sp: benches/stress.sp benches/stage_fixture.sp $(wildcard netlist/*.sp) measure/netlist.py measure/savelist.py
	@mkdir -p build
	$(PYTHON) -m measure.savelist benches/stress.sp --library $(STDCELLS) --out $@

# the small-signal benches break the loops at the OTA outputs
build/rovane_core_loop.sp: netlist/rovane_core.sp scripts/loop_core.py
	@mkdir -p build
	$(PYTHON) scripts/loop_core.py $< $@

# the drawn core, with the layers that Magic leaves out of its poly resistors added
build/layout/rovane_core.gds: $(wildcard layout/*.tcl) layout/resistor_layers.py
	@mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@

build/extracted/rovane_core.spice: build/layout/rovane_core.gds $(CORE_BLOCKS:%=build/lvs/%.sp) netlist/rovane_core.sp
	signoff extract layout/extract.toml rovane_core

build/extracted/rovane_core_merged.spice: build/extracted/rovane_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

# LVS compares the layout with the schematic less its estimated wire loads
build/lvs/%.sp: netlist/%.sp
	@mkdir -p build/lvs
	grep -v 'cparasitic' $< > $@

# the kit's latch-up tie distance and wide-metal spacing, measured on the drawn core
rules: build/layout/rovane_core.gds
	$(PYTHON) layout/rules.py $<

test: build states
	$(PYTHON) tests/run.py

# every settled state carries the stamp of the netlists as they are and names only nodes that still exist
states:
	$(PYTHON) -m measure.state --all

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

ramp: build
	signoff sim $(CONFIG) ramp --corner tt --out build/ramp
	@column -s, -t build/ramp/spec/ramp/tt/samples.csv

signoff: build
	signoff run $(CONFIG) -j $(JOBS)

# after a netlist change, the settled initial conditions of the benches are written again
settle: build
	$(PYTHON) scripts/settle.py

# step, gain and stress at the crossings of the ranges, outside CI, into build/crossings/results.md
crossings: build
	$(PYTHON) scripts/crossings.py

# step at tt over ten fixed-seed mismatch samples, into build/mismatch/results.md
mismatch: build states
	$(PYTHON) scripts/mismatch.py

# the stage benches on the extracted core at one corner, outside CI, into build/extracted_stage/results_CORNER.md
extracted: layout
	$(PYTHON) scripts/extracted_stage.py --corner $(CORNER)

benchmark: build
	scripts/benchmark.sh $(CORNER)

clean:
	rm -rf build
