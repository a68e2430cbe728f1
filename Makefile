PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists layout layout_image lvs_netlists test check convert sine spread clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top .subckt line unless lvs_netlist is set, and
# lvs_netlist drops the junction areas, so the line is restored here instead
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1
	@test -s $@ || { cat build/cells/$*.log; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ota1 cmfb int1_cs int1_ci int1_switches int1_reset sampler dacswitch sampler3 dacswitch3 testlevel int1

# magic writes the kit's device cells beside each layout, so it runs inside build/layout
layout:
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && PDK_ROOT=$(PDK_ROOT) CELLS="$(LAYOUTS)" magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl >build.log 2>&1 \
		|| { tail -20 build.log; exit 1; }
	@for cell in $(LAYOUTS); do test -s build/layout/$$cell.gds || { echo "build/layout/$$cell.gds: not written"; exit 1; }; done

# int1 extracted with parallel fingers merged, for navsig.toml's extracted key
.PHONY: extraction
extraction: build/pex/int1.spice

# magic ends some substrate capacitors with a '$ **FLOATING' comment, which is cut off
build/pex/int1.spice: layout
	@mkdir -p build/pex
	rm -f build/pex/*.ext build/pex/int1_flat.spice
	cd build/pex && LAYOUT=../layout CELL=int1 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl >extract.log 2>&1 \
		|| { tail -20 extract.log; exit 1; }
	@test -s build/pex/int1_flat.spice || { tail -20 build/pex/extract.log; exit 1; }
	sed -e 's/^\.subckt int1_flat /.subckt int1 /' -e 's/^\.ends.*/.ends int1/' -e 's/ *\$$ .*//' build/pex/int1_flat.spice >$@.tmp
	@grep -q '^\.subckt int1 ' $@.tmp || { echo "$@: no .subckt int1"; exit 1; }
	@grep -q '^C' $@.tmp || { echo "$@: no wiring capacitance"; exit 1; }
	@grep -q '^X.* sky130_fd_pr__nfet_01v8 ' $@.tmp || { echo "$@: no transistors"; exit 1; }
	mv $@.tmp $@

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout_image: layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/plot.py build/layout/int1.gds doc/int1_layout.png

# LVS compares the drawn wiring, so the leaves' estimated wire loads are left out
LVS_LEAVES := ota1 cmfb sampler dacswitch testlevel

lvs_netlists: build/lvs/int1.spice

# ngspice applies m on a subcircuit call to every device inside and keeps one
# set of inner nets, which is how units 2 to 4 are drawn, but the LVS reader
# expands the call into separate copies. The m = 3 calls therefore take copies
# of their leaves with m = 3 on every device.
SCALED_LEAVES := sampler dacswitch

build/lvs/int1.spice: netlist/int1.spice $(addprefix build/cells/,$(addsuffix .spice,$(LVS_LEAVES)))
	@mkdir -p build/lvs
	cat $^ | grep -v -i '^cwire' >$@.tmp
	for cell in $(SCALED_LEAVES); do \
		sed -n "/^\.subckt $$cell /,/^\.ends/p" build/cells/$$cell.spice | grep -v -i '^cwire' \
			| sed -e "s/^\.subckt $$cell /.subckt $${cell}3 /" -e 's/ m=1$$/ m=3/' >>$@.tmp; \
		test $$(grep -c "^\.subckt $${cell}3 " $@.tmp) = 1 || { echo "$@: no copy of $$cell"; exit 1; }; \
		test $$(sed -n "/^\.subckt $${cell}3 /,/^\.ends/p" $@.tmp | grep -c '^[xX]') = \
			$$(sed -n "/^\.subckt $${cell}3 /,/^\.ends/p" $@.tmp | grep -c ' m=3$$') \
			|| { echo "$@: a device of $$cell has no m=1"; exit 1; }; \
	done
	sed -E -i 's/ (sampler|dacswitch) m=3$$/ \13/' $@.tmp
	@! grep -E -q ' (sampler|dacswitch) m=[0-9]+$$' $@.tmp || { echo "$@: an m = 3 call is left"; exit 1; }
	@grep -q '^\.subckt int1 ' $@.tmp || { echo "$@: no .subckt int1"; exit 1; }
	mv $@.tmp $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

setup:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

test: setup
	$(PYTHON) -m pytest -q tests

check: netlists layout lvs_netlists extraction test
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

convert: setup netlists
	signoff sim signoff/navsig.toml convert --corner tt

sine: setup netlists
	signoff sim signoff/navsig.toml sine --corner tt

spread:
	$(PYTHON) benches/record_spread.py

clean:
	rm -rf build
