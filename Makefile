CELLS := unit_cap cap_array binary_array finger_cap guard_ring nwell_guard_ring nmos_pair pmos_pair current_mirror transmission_gate comparator cny
CONFIGS := primitives sar_adc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory'
LIBRARY := $(wildcard lib/matched/*.tcl)
PYTHON_EXE ?= python3

MODEL := $(wildcard model/*.tcl)

.PHONY: all layouts netlists unit layout-tests model-tests bench-tests energy-study energy-doc test pictures clean

all: layouts netlists

layouts: $(CELLS:%=build/mag/%.mag)
netlists: $(CELLS:%=build/xschem/%.spice)

build/mag/%.mag: layout/%.tcl $(LIBRARY)
	@mkdir -p build/mag build/log
	MAGIC_SCRIPT=$< $(MAGIC) lib/run_magic.tcl < /dev/null > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s $@

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@

unit: layout-tests model-tests bench-tests

# The layout tests run inside Magic, whose own chatter goes to the log.
layout-tests: all
	@mkdir -p build/test
	@rm -f build/test/layout.result; TEST_SUITE=layout MAGIC_SCRIPT=tests/all.tcl $(MAGIC) lib/run_magic.tcl < /dev/null > build/test/magic.log 2>&1; \
	status=$$?; \
	if [ -f build/test/layout.result ]; then cat build/test/layout.result; else tail -20 build/test/magic.log; fi; \
	exit $$status

model-tests:
	@mkdir -p build/test
	@rm -f build/test/model.result; TEST_SUITE=model tclsh tests/all.tcl > build/test/model.log 2>&1; \
	status=$$?; \
	if [ -f build/test/model.result ]; then cat build/test/model.result; else tail -20 build/test/model.log; fi; \
	exit $$status

# The benches' hand checks run on the netlists that signoff extracts.
bench-tests: all
	@mkdir -p build/test
	@signoff extract signoff/primitives.toml cap_array binary_array finger_cap transmission_gate > build/test/extract.log 2>&1 || { cat build/test/extract.log; exit 1; }
	@signoff extract signoff/sar_adc.toml comparator cny >> build/test/extract.log 2>&1 || { cat build/test/extract.log; exit 1; }
	@rm -f build/test/bench.result; TEST_SUITE=bench tclsh tests/all.tcl > build/test/bench.log 2>&1; \
	status=$$?; \
	if [ -f build/test/bench.result ]; then cat build/test/bench.result; else tail -20 build/test/bench.log; fi; \
	exit $$status

# The energy study, rerun and held against the generated files in doc/
energy-study: $(MODEL)
	@mkdir -p build/model
	tclsh model/energy.tcl -table build/model/energy_per_code.csv -plot build/model/energy_per_code.svg
	@for file in energy_per_code.csv energy_per_code.svg; do \
	    cmp -s build/model/$$file doc/$$file || { echo "doc/$$file differs from the study's output; run make energy-doc"; exit 1; }; \
	done

energy-doc: $(MODEL)
	tclsh model/energy.tcl -table doc/energy_per_code.csv -plot doc/energy_per_code.svg

test: unit energy-study
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# Layout pictures for doc/library.md
pictures: layouts
	@mkdir -p build/gds
	@for cell in $(CELLS); do \
	    CELL=$$cell MAGIC_SCRIPT=doc/write_gds.tcl $(MAGIC) lib/run_magic.tcl < /dev/null > build/log/$$cell.gds.log 2>&1 || exit 1; \
	    $(PYTHON_EXE) doc/render_layout.py build/gds/$$cell.gds doc/$$cell.png 640 || exit 1; \
	done

clean:
	rm -rf build
