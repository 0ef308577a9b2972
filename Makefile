# dauflash build and test entry points

XSCHEMRC := xschem/xschemrc
CELLS    := th cmp_p cmp_n ladder ladder_mid clkgen
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/cmp_p_wired.spice build/netlist/cmp_n_wired.spice
CONFIG   := signoff/dauflash.toml
CONFIGS  := signoff/core.toml signoff/dauflash.toml
CORNER   ?= tt

export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all netlists encoder layout figure core-parasitics test unit signoff ramp crossings clean

all: netlists encoder layout

# LEAF CELL NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# SLICES OUTSIDE THE CORE, WITH THE DRAWN SLICES' WIRING
build/netlist/%_wired.spice: build/netlist/%.spice scripts/wired_slice.tcl
	tclsh scripts/wired_slice.tcl $* $< $@

# CORE LAYOUT
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py build/netlist/th.spice build/netlist/cmp_p.spice \
		build/netlist/cmp_n.spice build/netlist/ladder_mid.spice
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "Generating output for cell core" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

figure: build/layout/core.gds
	$(PYTHON_EXE) doc/core_layout.py $< doc/core_layout.png

# SLICE PARASITICS
core-parasitics: layout
	signoff extract signoff/core.toml core
	tclsh scripts/core_parasitics.tcl build/extracted/core.spice

# ENCODER: COSIMULATION AND KIT CELLS
include mk/encoder.mk
include mk/offsets.mk
include mk/model.mk

encoder: build/cosim/encoder_cosim.vvp build/encoder/encoder_cells.spice

# MAIN JOB: THE WHOLE CONVERTER ON A RAMP
ramp: all
	signoff sim $(CONFIG) ramp --corner $(CORNER)

# CROSSINGS OF THE RANGES
# Outside CI: each block's shortest bench at the crossings that the specification's ranges allow.
CROSSINGS         := ff_hot_low,sf_typ,fs_typ,tt_pass_wcs,tt_pass_bcs
CROSSING_BENCHES  := th_settle ped_kick cmp_decide
CROSSING_OFFSETS  := offset_p offset_n
CROSSING_JOBS     ?= 3

crossings: all
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings/nominal | tee build/crossings/nominal.log
	signoff sim benches/crossings.toml $(CROSSING_OFFSETS) --corner $(CROSSINGS) --samples 5 -j $(CROSSING_JOBS) \
	    --out build/crossings/offsets | tee build/crossings/offsets.log

# TESTS
unit: all
	tclsh tests/run.tcl

# Every configuration runs, even after one fails, and the target fails if any did.
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
