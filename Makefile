# cooqclk build and checks

CELLS := vco qdiv tspc_div2 pfd cp lpf bias qdet latch_cmp
NETLISTS := $(CELLS:%=build/%.sp)
PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all netlists layout layout-plot check test signoff lock long-run plots cosim-order logic logic-verilator lint-logic trim-search qdet-bench band-sweep trim-draws crossings clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and memory undo when several run at once
build/%.sp: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s build/xschem/$*.spice
	cp build/xschem/$*.spice $@

# the pfd netlist carries its own flip-flop cell
build/pfd.sp: xschem/pfd_ff.sch

test:
	$(PYTHON) -m pytest -q tests

# the drawn divider: Magic places and wires it, then KLayout adds the rppd's EXTBlock,
# which Magic does not write
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/qdiv.gds build/qdiv_pex.spice

build/qdiv.gds: layout/qdiv.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/qdiv.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/qdiv.tcl
	@test -s build/layout/qdiv.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/qdiv.gds $@

# The benches' netlist: signoff's capacitance-only extraction of that GDS (Magic, one instance
# a finger, schematic net names), with each transistor's fingers joined again.
build/qdiv_pex.spice: build/qdiv.gds build/qdiv.sp layout/fingers.py
	rm -rf build/layout/extracted
	signoff extract -D pex= --out build/layout/extract --to build/layout/extracted signoff/qdiv.toml qdiv
	$(PYTHON) layout/fingers.py build/layout/extracted/qdiv.spice $@

layout-plot: build/qdiv.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/qdiv_layout.png

# every configuration, whole; the last line of each is its verdict
signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlists test signoff

# typical loop over 40 cycles and its plot (outside CI)
lock: netlists
	$(PYTHON) benches/pll.py lock | tee build/lock.log
	$(PYTHON) -m cooqclk.plots lock build/lock doc/plots/lock.png

# datasheet plots from the last whole signoff run
RUNS := build/signoff/cooqclk/spec
plots:
	$(PYTHON) -m cooqclk.plots lock $(RUNS)/loop/tt doc/plots/lock.png
	$(PYTHON) -m cooqclk.plots tuning $(RUNS)/vco/tt/run.log $(RUNS)/vco/ss_hot/run.log $(RUNS)/vco/ff_cold/run.log doc/plots/tuning.png

# 150 cycles all on transistors at ss_hot, against the model cycle by cycle (hours; outside CI)
long-run: netlists
	$(PYTHON) benches/pll.py long ss_hot | tee build/long_ss_hot.log

# logic bench, lint and a generic synthesis for the cell count
RTL := rtl/ctrl.sv rtl/div_count.sv rtl/band_search.sv rtl/lock_detect.sv rtl/qtrim.sv

logic:
	$(PYTHON) benches/logic.py

# the same testbench in Verilator, as a check that both simulators agree
logic-verilator:
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 2 --Mdir build/logic_vlt \
	  --top-module logic_tb -o logic_tb benches/logic_tb.sv $(RTL)
	build/logic_vlt/logic_tb

lint-logic:
	verilator --lint-only -Wall --top-module ctrl $(RTL)
	verilator --lint-only -Wall --top-module ctrl_cosim rtl/ctrl_cosim.v $(RTL)
	@mkdir -p build/yosys
	yosys -q -l build/yosys/ctrl.log -p "read_slang $(RTL); synth -top ctrl; tee -o build/yosys/ctrl_stat.txt stat"
	@grep -E "^ +[0-9]+ +cells" build/yosys/ctrl_stat.txt

# the whole quadrature trim search on transistors at tt, qtrim through d_cosim,
# against the split search of the qdiv bench (hours; outside CI)
trim-search: netlists
	@mkdir -p build
	$(PYTHON) benches/trim_search.py | tee build/trim_search.log

# model cold starts from 195 to 205 MHz in 0.25 MHz steps at tt, one at a time (outside CI)
band-sweep: netlists
	@mkdir -p build
	bash -o pipefail -c '$(PYTHON) -m cooqclk.modelruns band-sweep build/band_sweep | tee build/band_sweep.log'

# the logic's trim on 1000 mismatch draws of the model's trim curves at tt (outside CI)
trim-draws: netlists
	@mkdir -p build
	bash -o pipefail -c '$(PYTHON) -m cooqclk.modelruns trim-draws build/trim_draws | tee build/trim_draws.log'

# each block bench once at the four crossings of benches/crossings.toml (outside CI)
CROSSINGS := ss_cold ff_hot tt_wcs tt_bcs
CROSSING_BENCHES := vco qdiv qdiv_span pump model qdet

crossings: $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)_$(corner)/done))

# bench and corner names both hold underscores, so the corner is the known name that ends the stem
crossing_corner = $(strip $(foreach corner,$(CROSSINGS),$(if $(filter %_$(corner),$(1)),$(corner))))

build/crossings/%/done: netlists layout
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(patsubst %_$(call crossing_corner,$*),%,$*) --corner $(call crossing_corner,$*) \
	  --samples 0 --out $(@D) > $(@D).log 2>&1 && touch $@

# detector bench at the three corners, as CI would run it
qdet-bench: netlists
	for corner in tt ss_hot ff_cold; do \
	  signoff sim benches/qdet.toml qdet --corner $$corner --samples 0 --out build/qdet/$$corner || exit 1; \
	done

# d_cosim bit order of the logic, on a known pattern in ngspice
cosim-order:
	$(PYTHON) tests/cosim_order.py

clean:
	rm -rf build
