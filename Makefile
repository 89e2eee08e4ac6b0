PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/barrel_trim.toml
CELLS := bias_gen halfscale_source trim_offset trim_gain dac_unit array_bias bit_driver buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists transfer test tcltest signoff clean

all: setup netlists spice/dac_array.spice transfer

# distribution packages and checks of the tools that come with the machine
setup:
	bash scripts/setup.sh

netlists: $(NETLISTS)

# xschem batch runs started together need their own undo store and a ~/.xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

spice/dac_array.spice: scripts/dac_array.tcl
	tclsh scripts/dac_array.tcl > $@.tmp && mv $@.tmp $@

transfer: netlists spice/dac_array.spice
	signoff sim $(CONFIG) tester --corner tt_27C_1v80 --samples 0 --out build/transfer
	@cat build/transfer/spec/table.md

tcltest:
	tclsh tests/all.tcl

signoff: netlists spice/dac_array.spice
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

test: setup
	$(MAKE) tcltest signoff

clean:
	rm -rf build
