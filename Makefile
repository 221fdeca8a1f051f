PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
CONFIG := signoff/lonvet.toml

RTL := rtl/lonvet_sar.sv
COSIM := build/cosim/lonvet_sar_cosim.so

.PHONY: all cosim rtl-bench reset-bench pytest signoff pending test layout clean

# main whole-circuit bench at the typical corner
all: cosim
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

cosim: $(COSIM)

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

# fails on any failed check that is not a listed miss
rtl-bench: build/sim/lonvet_sar_tb
	$(VVP) -n $< > build/sim/lonvet_sar_tb.log
	$(PYTHON) -m measure.bench_log build/sim/lonvet_sar_tb.log tests/cases/rtl_misses.txt

reset-bench: build/sim/lonvet_sar_reset_tb
	$(VVP) -n $< | grep -E '^[a-z_]+ = '

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: cosim pytest rtl-bench
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) -s pending; exit $$status

# core layout from the kit's device generators, with stdin closed so that a failing script cannot hang
layout:
	mkdir -p build/layout && rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -f build/layout/core.gds || { tail -20 build/layout/magic.log; exit 1; }

clean:
	rm -rf build
