export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias pfd cpi cpp lpf vctl ring d2s div2 cnt cmpl cmph obuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# the undo setting keeps parallel xschem runs from exiting without a netlist
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*_stage.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/netlist -N $*.xschem $< 2>build/netlist/$*.log
	@test -s build/netlist/$*.xschem || { cat build/netlist/$*.log; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/$*.xschem > $@

clean:
	rm -rf build

test:
	python3 -m pytest -q tests

loop: netlists
	signoff sim signoff/rajtik.toml loop --corner typ

signoff: netlists
	signoff run signoff/rajtik.toml
