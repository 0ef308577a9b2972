# dauflash build and test entry points

XSCHEMRC := xschem/xschemrc
CELLS    := th cmp_p cmp_n ladder ladder_mid clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/dauflash.toml
CORNER   ?= tt

export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all netlists encoder test unit signoff ramp clean

all: netlists encoder

# LEAF CELL NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# ENCODER: COSIMULATION AND KIT CELLS
include mk/encoder.mk
include mk/offsets.mk

encoder: build/cosim/encoder_cosim.vvp build/encoder/encoder_cells.spice

# MAIN JOB: THE WHOLE CONVERTER ON A RAMP
ramp: all
	signoff sim $(CONFIG) ramp --corner $(CORNER)

# TESTS
unit: all
	tclsh tests/run.tcl

signoff: all
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
