CELLS := tia trim_array phase_splitter gain_cell offset_filter error_amp bias bias_core bias_leg
DRAWN := tia trim_array phase_splitter gain_cell offset_filter error_amp bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layout plots records test typical signoff levels blocks crossings wander clean

all: netlists layout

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

layout: $(LAYOUTS)

# each script runs in build/layout/raw and writes CELL.gds there, with Magic's
# log beside it. Magic exits 0 when a script fails, so a stale GDS is removed
# first. Magic leaves out the rppd and rhigh marker layers, so finish_gds.py adds them
build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl) layout/finish_gds.py
	@mkdir -p build/layout/raw
	@rm -f build/layout/raw/$*.gds
	cd build/layout/raw && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s build/layout/raw/$*.gds || { tail -20 build/layout/raw/$*.log; echo "magic wrote no GDS for $*"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py build/layout/raw/$*.gds $@

# doc/layout.png is generated from the drawn cells, the other plots from a
# sign-off run of rx.toml and the model's records
RUN ?= build/signoff/rx
RECORDS ?= build/model/records.json

plots: layout records
	$(PYTHON_EXE) layout/render.py doc/layout.png $(LAYOUTS)
	$(PYTHON) -m receiver.plots $(RUN) $(RECORDS) doc

# records too long for CI, from the model bench's runs in $(RUN): BER against
# amplitude and the gain over process. doc/model_records.txt keeps the result
records:
	$(PYTHON) -m receiver.records $(RUN) $(RECORDS) doc/model_records.txt

test:
	$(PYTHON) -m pytest -q tests

typical: netlists
	signoff sim signoff/rx.toml function --corner tt

signoff: netlists
	signoff run signoff/rx.toml

# doc/levels.txt is the record that the design notes include
levels: netlists
	$(PYTHON) -m receiver.levels > build/levels.txt
	$(PYTHON) -m receiver.drift >> build/levels.txt
	cp build/levels.txt doc/levels.txt
	cat doc/levels.txt

blocks: netlists
	$(PYTHON) -m receiver.bias_bench
	$(PYTHON) -m receiver.offset_bench

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst
CROSSING_BENCHES := function trim ac noise tia_loop offset_loop startup
# a pipe into tee would hide a failed run, so the log is printed after it
crossings: netlists layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) -j 6 --out build/crossings > build/crossings.txt; \
		status=$$?; cat build/crossings.txt; exit $$status

# baseline wander over runs of 72 equal bits at tt and ff_cold, recorded in the design notes
wander: netlists layout
	signoff sim sweeps/wander.toml wander -j 2 --out build/wander

clean:
	rm -rf build
