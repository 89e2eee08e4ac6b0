PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/barrel_trim.toml
CELLS := bias_gen halfscale_source trim_offset trim_gain dac_unit array_bias bit_driver buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# every layout script but the shared drawing procedures draws one cell
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
# drawn cells that the macro simulates extracted with parallel fingers merged;
# the buffer is left to signoff's own extraction (signoff/barrel_trim.toml), and
# the unit cell is extracted for the tiled array (signoff/tiled_array.toml)
MACRO_DRAWN := bias_gen halfscale_source trim_offset trim_gain array_bias bit_driver
MERGED := $(MACRO_DRAWN:%=build/merged/%.spice) build/merged/dac_unit.spice

.PHONY: all setup netlists layout merged layout-plots model transfer records model-sigmas model-records crossings datasheet test tcltest signoff clean

all: setup netlists spice/dac_array.spice transfer

# distribution packages and checks of the tools that come with the machine
setup:
	bash scripts/setup.sh

netlists: $(NETLISTS) build/array/dac_unit.spice

# xschem writes no parameters on the top cell's .subckt line, so a cell whose
# devices take their multiplicity from a parameter gets its default here
SUBCKT_PARAMS_dac_unit := units=1

# xschem batch runs started together need their own undo store and a ~/.xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	$(if $(SUBCKT_PARAMS_$*),sed -i 's/^\.subckt $* .*/& $(SUBCKT_PARAMS_$*)/' $@ && grep -q '^\.subckt $* .* $(SUBCKT_PARAMS_$*)$$' $@)

# each cell in its own Magic folder, emptied first so that no stale generated
# device cell is read back
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl >magic.log 2>&1
	@test -s $@ || { cat build/layout/$*/magic.log; echo "magic wrote no layout for $*"; exit 1; }

# signoff's extraction of each drawn cell in its own configuration, then every
# group of parallel fingers as one instance of mult = m = count
merged: $(MERGED)

# the unit cell keeps its parameter units, so that one instance stands for a
# bit's tiles
MERGE_ARGS_dac_unit := -copies units

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml scripts/merge_parallel.tcl
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* >build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	tclsh scripts/merge_parallel.tcl $(MERGE_ARGS_$*) build/extracted/$*.spice $@

# the unit as the schematic array holds it, with the tile's estimated wire loads
build/array/dac_unit.spice: build/xschem/dac_unit.spice spice/dac_unit_wiring.inc
	@mkdir -p build/array
	sed '/^\.ends/e cat spice/dac_unit_wiring.inc' $< > $@.tmp
	@grep -q '^cwire_ng ' $@.tmp || { echo "no wire loads in $@"; exit 1; }
	mv $@.tmp $@

# the layout pictures in doc/, outside CI
layout-plots: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

spice/dac_array.spice: scripts/dac_array.tcl
	tclsh scripts/dac_array.tcl > $@.tmp && mv $@.tmp $@

model: build/model/barrel_trim.osdi

build/model/barrel_trim.osdi: model/barrel_trim.va
	@mkdir -p build/model
	openvaf $< -o $@

# the tester takes the drawn cells extracted, and the configuration loads the model
transfer: netlists layout merged model spice/dac_array.spice
	signoff sim $(CONFIG) tester --corner tt_27C_1v80 --samples 0 --out build/transfer
	@cat build/transfer/spec/table.md

# mismatch records outside CI: 300 fixed-seed samples at ss_m10C_1v60, offset,
# gain and trim reach at the trim point, and the array's DNL at the carries into
# bits 6 and 7
RECORDS := build/records
records: netlists spice/dac_array.spice
	signoff sim benches/design.toml trim_reach --corner ss_m10C_1v60 --at temp=27 --at vdd=1.8 --samples 300 --out $(RECORDS)/trim_reach
	signoff sim benches/design.toml array_dnl --corner ss_m10C_1v60 --samples 300 --out $(RECORDS)/array_dnl
	python3 scripts/records.py $(RECORDS)/trim_reach/spec/trim_reach $(RECORDS)/array_dnl/spec/array_dnl > $(RECORDS)/summary.md
	@cat $(RECORDS)/summary.md

# mismatch record on the model outside CI: the block sigmas over 300 samples
# (model-sigmas, copied into scripts/model_records.py), then 10,000 parts drawn
# from them, trimmed at the trim point and read at
# ss_m10C_1v60 and at 1.55 V, on the model bench's nominal figures of each
MODEL_RECORDS := build/model_records
model-sigmas: netlists spice/dac_array.spice
	signoff sim benches/design.toml macro_blocks --corner ss_m10C_1v60 --samples 300 --out $(MODEL_RECORDS)/blocks
	python3 scripts/model_records.py sigmas --blocks $(MODEL_RECORDS)/blocks

model-records: netlists layout merged spice/dac_array.spice model
	signoff sim $(CONFIG) model --corner ss_m10C_1v60 --at temp=27 --at vdd=1.8 -j 1 --out $(MODEL_RECORDS)/trim_point
	signoff sim $(CONFIG) model --corner ss_m10C_1v60 -j 1 --out $(MODEL_RECORDS)/corner
	signoff sim $(CONFIG) model --corner ss_m10C_1v60 --at vdd=1.55 -j 1 --out $(MODEL_RECORDS)/low_supply
	python3 scripts/model_records.py --out $(MODEL_RECORDS) parts --trim $(MODEL_RECORDS)/trim_point \
	  --corner $(MODEL_RECORDS)/corner --low $(MODEL_RECORDS)/low_supply

# crossings of the specification's ranges outside CI: every block bench and the
# start-up at ten crossings, the tester, settling and loop at the two worst
crossings: netlists spice/dac_array.spice
	bash scripts/crossings.sh

# datasheet benches outside CI at the three sign-off corners, two runs at a
# time, then doc/plots from them and from the tester's transfers in a signoff
# build folder (SIGNOFF_BUILD, named in the plots by SIGNOFF_LABEL)
datasheet: netlists layout merged spice/dac_array.spice
	for corner in tt_27C_1v80 ss_m10C_1v60 ff_70C_1v98; do \
	  for bench in noise psrr idd rout edges loop_gain; do echo "$$corner $$bench"; done; \
	done | xargs -P 2 -n 2 sh -c 'mkdir -p build/datasheet/$$0 && signoff sim benches/datasheet.toml $$1 --corner $$0 --samples 0 --out build/datasheet/$$0/$$1 >build/datasheet/$$0/$$1.log 2>&1 || { cat build/datasheet/$$0/$$1.log; exit 255; }; tail -n 2 build/datasheet/$$0/$$1.log'
	@python=; for candidate in $(PYTHON_EXE) python3; do \
	  $$candidate -c 'import matplotlib' 2>/dev/null && { python=$$candidate; break; }; \
	done; \
	test -n "$$python" || { echo "datasheet: no Python with matplotlib"; exit 1; }; \
	commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD || commit="the working tree of $$commit with uncommitted changes"; \
	$$python scripts/datasheet_plots.py \
	  --signoff $(or $(SIGNOFF_BUILD),build/signoff/barrel_trim) \
	  --signoff-label "$(or $(SIGNOFF_LABEL),signoff run in $(or $(SIGNOFF_BUILD),build/signoff/barrel_trim))" \
	  --datasheet build/datasheet --datasheet-label "make datasheet of $$(date +%F) on $$commit" --out doc/plots

tcltest:
	tclsh tests/all.tcl

signoff: netlists layout merged model spice/dac_array.spice
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

test: setup
	$(MAKE) tcltest signoff

clean:
	rm -rf build
