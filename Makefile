# cooqclk build and checks

CELLS := vco qdiv tspc_div2 pfd cp lpf bias
NETLISTS := $(CELLS:%=build/%.sp)
PYTHON ?= python3
export PDK ?= ihp-sg13g2

.PHONY: all netlists check test signoff lock clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and memory undo when several run at once
build/%.sp: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s build/xschem/$*.spice
	cp build/xschem/$*.spice $@

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
