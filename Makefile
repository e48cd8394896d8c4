CELLS := lna_stage lna_bank lna_follower lna_bias
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/geltrimlna.toml
BENCHES := sparam noise supply powerdown bias tran inductors trim

.PHONY: all netlists test results clean

all: results

netlists: $(NETLISTS)

xschem/lna_bias.sch: xschem/lna_bias.tcl
	tclsh $< > $@

xschem/lna_bank.sch: xschem/lna_bank.tcl
	tclsh $< > $@

build/netlists/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: netlists
	tclsh tests/run.tcl
	signoff run $(CONFIG)

results: netlists
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

clean:
	rm -rf build
