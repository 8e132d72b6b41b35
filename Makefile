CELLS := tia trim_array phase_splitter gain_cell offset_filter error_amp bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists test typical signoff levels blocks clean

all: netlists

netlists: $(NETLISTS)

# xschem runs that start together can exit with no netlist unless the undo
# buffer is kept in memory and ~/.xschem exists. it finds the project's own
# symbols from the folder it starts in.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/xschem
	@mkdir -p $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(notdir $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -H "IS MISSING" $@

build/xschem:
	mkdir -p $@

test:
	$(PYTHON) -m pytest -q tests

typical: netlists
	signoff sim signoff/rx.toml function --corner tt

signoff: netlists
	signoff run signoff/rx.toml

# doc/levels.txt is the record that the design notes include
levels: netlists
	$(PYTHON) -m receiver.levels > build/levels.txt
	cp build/levels.txt doc/levels.txt
	cat doc/levels.txt

blocks: netlists
	$(PYTHON) -m receiver.bias_bench
	$(PYTHON) -m receiver.offset_bench

clean:
	rm -rf build
