CELLS := lna_stage lna_bank lna_follower lna_bias lna_decap
GENERATED := lna_bank lna_bias
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/geltrimlna.toml
BENCHES := sparam noise supply powerdown bias tran wake inductors trim model logic flow

.PHONY: all netlists schematics layout model register frames test results crossings plots datasheet clean

all: results

netlists: $(NETLISTS) build/netlists/lna_core.spice $(GENERATED:%=build/generated/%.sch)

# lna_bank and lna_bias are typed out by their scripts; sign-off compares the
# committed schematics with the copies in build/generated, and make schematics
# renews them
build/generated/%.sch: xschem/%.tcl xschem/drawing.tcl
	@mkdir -p $(@D)
	tclsh $< > $@

schematics:
	for cell in $(GENERATED); do tclsh xschem/$$cell.tcl > xschem/$$cell.sch || exit 1; done

build/netlists/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# lna_core's schematic for LVS and for runs without its layout: the four
# leaves and the core above them, with no wire loads
build/netlists/lna_core.spice: $(NETLISTS) spice/lna_core.spice
	cat $(NETLISTS) spice/lna_core.spice > $@

# the drawn core, from its script alone
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lna_core.gds

# Magic exits 0 on a Tcl error, so the outputs are removed first and checked after
build/layout/lna_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	@rm -f $@ build/layout/lna_core_paths.spice
	$(MAGIC) layout/lna_core.tcl > build/layout/lna_core.log 2>&1 || { tail -20 build/layout/lna_core.log; exit 1; }
	@grep '^centroid\|^gate resistance\|^lna_core\|^path\|^  ' build/layout/lna_core.log || true
	@test -s $@ || { grep -i 'error\|path check' build/layout/lna_core.log | tail -5; echo "magic wrote no $@"; exit 1; }
	@test -s build/layout/lna_core_paths.spice || { echo "magic wrote no build/layout/lna_core_paths.spice"; exit 1; }

# the Verilog-A model and the wake bench's tone source, compiled for ngspice's OSDI
model: build/model/geltrimlna.osdi build/model/tone.osdi

build/model/geltrimlna.osdi: model/geltrimlna.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

build/model/tone.osdi: benches/tone.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }


# the trim register through the stock flow, and its transistors from the kit's
# cells; the flow's own folders stay in build/flow
REGISTER := rtl/geltrimlna_trim.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/run.tcl tcl/reports.tcl

register: build/netlists/geltrimlna_trim.spice

build/netlists/geltrimlna_trim.spice: $(REGISTER) flow/netlist.tcl
	@mkdir -p $(@D)
	tclsh flow/run.tcl build/flow
	tclsh flow/netlist.tcl build/flow $@

# frames written by trim::frame for the logic bench
frames:
	tclsh tests/cases/logic/frames.tcl > tests/cases/logic/frames.txt

test: netlists layout model register
	tclsh tests/run.tcl
	signoff run signoff/lna_core.toml
	signoff run signoff/lna_core_rc.toml
	signoff run $(CONFIG)

results: netlists layout model register
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

clean:
	rm -rf build

# crossings of the specification's ranges, outside CI; ss_cold is one of the five corners
CROSSINGS := ss_cold ss_hot_low ff_cold_high ff_hot_1v62
# bond wires of 0.5 and 2 nH for the 1 nH of every bench, at the two extreme corners
SUPPLY_CROSSINGS := 0.5e-9 2e-9

crossings: netlists layout
	@{ echo "# written by make crossings: signoff sim at each crossing on the extracted lna_core with its Pi models, iref_scale 1.0, then bond wires of 0.5 and 2 nH at ss_hot and ff_cold"; \
	for corner in $(CROSSINGS); do \
	    for bench in sparam noise supply bias tran trim; do \
	        signoff sim crossings/geltrimlna-crossings.toml $$bench --corner $$corner --samples 0 --at iref_scale=1.0 2>&1 | grep -v "^Not a sign-off"; \
	    done; \
	done; \
	for supply in $(SUPPLY_CROSSINGS); do \
	    for corner in ss_hot ff_cold; do \
	        for bench in sparam noise supply bias tran; do \
	            signoff sim crossings/geltrimlna-crossings.toml $$bench --corner $$corner --samples 0 --at l_supply=$$supply 2>&1 | grep -v "^Not a sign-off"; \
	        done; \
	    done; \
	done; } | tee crossings/results.txt

# datasheet curves at tt on the extracted core and the picture of the drawn
# core, outside CI; needs gnuplot and the klayout module of $(PYTHON_EXE)
PYTHON_EXE ?= python3

plots: netlists layout
	signoff extract signoff/lna_core.toml lna_core
	cd doc/plots && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && ngspice -b curves.sp > curves.log && gnuplot curves.gp
	tclsh doc/plots/compression.tcl
	gnuplot doc/plots/compression.gp
	$(PYTHON_EXE) doc/plots/layout.py build/layout/lna_core.gds doc/plots/lna_core.png

# the datasheet's tables from a sign-off run's spec folder; a table that fails
# leaves the committed one as it was
SPEC ?= build/signoff/geltrimlna/spec
TABLES := rows mismatch codes corners

datasheet:
	@mkdir -p build/datasheet
	@for table in $(TABLES); do \
	    tclsh doc/datasheet/$$table.tcl $(SPEC) > build/datasheet/$$table.rst || exit 1; \
	done
	cp $(TABLES:%=build/datasheet/%.rst) doc/datasheet/
