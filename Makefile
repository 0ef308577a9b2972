# dauflash build and test entry points

XSCHEMRC := xschem/xschemrc
CELLS    := th cmp_p cmp_n ladder clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/dauflash.toml

export PDK ?= ihp-sg13g2

.PHONY: all netlists test clean

all: netlists

# LEAF CELL NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
