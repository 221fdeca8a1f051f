PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
CONFIG := signoff/lonvet.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := numpy scipy pytest klayout

# every configuration is run even after one fails, and status records a failure
RUN_CONFIGS = status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done

RTL := rtl/lonvet_sar.sv
COSIM := build/cosim/lonvet_sar_cosim.so
OSDI := build/model/lonvet_amp.osdi
FLOW := build/flow/done
ROUTED := build/flow/results/ihp-sg13g2/lonvet_sar/base/6_final.v
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

.PHONY: all setup cosim model rtl-bench reset-bench flow flow-bench pytest signoff pending test layout layout-rules crossings samples characteristics clean

# main whole-circuit bench at the typical corner, on the extracted core
all: setup cosim layout
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

# python packages that the measurements and tests import; an interpreter that
# refuses user installs (PEP 668) gets them with --break-system-packages
setup: build/python.stamp

build/python.stamp:
	mkdir -p build
	$(PYTHON) -c "import numpy, scipy, pytest, klayout.db" 2>/dev/null \
		|| $(PYTHON) -m pip install -q $(PACKAGES) \
		|| $(PYTHON) -m pip install -q --break-system-packages $(PACKAGES)
	$(PYTHON) -c "import numpy, scipy, pytest, klayout.db"
	touch $@

cosim: $(COSIM)

model: $(OSDI)

$(OSDI): model/lonvet_amp.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# vlnggen names its library after the first .v file, so it is renamed here
$(COSIM): $(RTL) benches/cosim/lonvet_sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -sv --top-module lonvet_sar_cosim \
		$(CURDIR)/$(RTL) $(CURDIR)/benches/cosim/lonvet_sar_cosim.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

build/sim/lonvet_sar_tb: $(RTL) tests/lonvet_sar_tb.sv
	mkdir -p build/sim
	$(IVERILOG) -g2012 -o $@ $^

build/sim/lonvet_sar_reset_tb: $(RTL) tests/lonvet_sar_reset_tb.sv
	mkdir -p build/sim
	$(IVERILOG) -g2012 -o $@ $^

# the kit's cell models draw warnings on their specify blocks, which are not used
build/sim/lonvet_sar_reset_routed_tb: $(FLOW) tests/lonvet_sar_reset_tb.sv
	mkdir -p build/sim
	$(IVERILOG) -g2012 -o $@ $(ROUTED) $(CELL_MODELS) tests/lonvet_sar_reset_tb.sv \
		> build/sim/reset_routed_compile.log 2>&1 || { grep -v 'sorry: ifnone' build/sim/reset_routed_compile.log; exit 1; }

# fails on any failed check that is not a listed miss
rtl-bench: build/sim/lonvet_sar_tb setup
	$(VVP) -n $< > build/sim/lonvet_sar_tb.log
	$(PYTHON) -m measure.bench_log build/sim/lonvet_sar_tb.log tests/cases/rtl_misses.txt

# the same reset test on the RTL and on the routed netlist, failing on any unknown output
reset-bench: build/sim/lonvet_sar_reset_tb build/sim/lonvet_sar_reset_routed_tb
	/usr/bin/time -f '%U %S' -o build/sim/reset_cpu.txt sh -c '$(VVP) -n build/sim/lonvet_sar_reset_tb > build/sim/reset_rtl.log \
		&& $(VVP) -n build/sim/lonvet_sar_reset_routed_tb > build/sim/reset_routed.log'
	$(PYTHON) -m measure.reset_report build/sim/reset_rtl.log build/sim/reset_routed.log build/sim/reset_cpu.txt

flow: $(FLOW)

# the logic's OpenROAD flow, run again when the RTL or a file of flow/ changes
$(FLOW): $(RTL) $(wildcard flow/*)
	flow/run.sh run

flow-bench: $(FLOW)
	PYTHON=$(PYTHON) flow/run.sh report

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim model layout flow
	$(RUN_CONFIGS); exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup cosim model layout flow layout-rules pytest rtl-bench
	$(RUN_CONFIGS); $(MAKE) -s pending; exit $$status

# core layout from the kit's device generators, with stdin closed so that a failing script cannot hang
layout:
	mkdir -p build/layout && rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -f build/layout/core.gds || { tail -20 build/layout/magic.log; exit 1; }

# signoff takes no figures from a command that reads no netlist, so this measure
# of the drawn GDS gates the build here
layout-rules: layout setup
	$(PYTHON) -m measure.layout_rules build/layout/core.gds --cell core --check

# block benches at the crossings of the specification's ranges, outside CI (JOBS=2 limits the cores)
# doc/crossings.rst is written from the run, failures too
crossings: setup cosim layout
	status=0; $(SIGNOFF) run $(if $(JOBS),-j $(JOBS)) crossings/crossings.toml || status=1; \
		$(PYTHON) doc/crossings_table.py > doc/crossings.rst && exit $$status

# every whole-circuit bench at five mismatch samples at tt, outside CI; doc/samples.rst
# is written from the run and counts the runs that gave no value
samples: setup cosim layout
	status=0; $(SIGNOFF) run $(if $(JOBS),-j $(JOBS)) crossings/samples.toml || status=1; \
		$(PYTHON) doc/samples_table.py > doc/samples.rst && exit $$status

# block figures of the datasheet at the three corners, outside CI
characteristics: setup
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim crossings/characteristics.toml bias_vok bias_vref trim_dac_unit \
			--corner $$corner --out build/characteristics/$$corner || exit 1; \
	done

clean:
	rm -rf build
