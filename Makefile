PYTHON ?= python3
CONFIG := signoff/rovane.toml
BENCH ?= ramp
CORNER ?= tt
JOBS ?= $(shell nproc)

VVP := build/phase_gen.vvp build/phase_gen_settled.vvp
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all build test states bench ramp signoff settle benchmark crossings mismatch clean

all: build

build: $(VVP) build/stress_save.sp build/rovane_core_loop.sp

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

benchmark: build
	scripts/benchmark.sh $(CORNER)

clean:
	rm -rf build
