ENCODER_RTL    := rtl/encoder.sv
ENCODER_KIT    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ENCODER_TESTS  := encoder_cosim encoder_cells
ENCODER_RUNDIR := build/test/encoder

.PHONY: encoder encoder-test encoder-tb encoder-reset encoder-flow encoder-clocks

encoder: build/cosim/encoder_cosim.vvp build/encoder/encoder_cells.spice

# COSIMULATION MODEL
build/cosim/encoder_cosim.vvp: rtl/encoder_cosim.sv $(ENCODER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s encoder_cosim -o $@ $^

# KIT CELL NETLIST
# ABC can hang when TMPDIR is a long path, so synthesis runs with TMPDIR=/tmp.
build/encoder/encoder.json: $(ENCODER_RTL) scripts/synth_encoder.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/encoder/synth.log -c scripts/synth_encoder.tcl

build/encoder/encoder_cells.spice: build/encoder/encoder.json scripts/encoder_cells.tcl $(ENCODER_KIT)
	tclsh scripts/encoder_cells.tcl $< $(ENCODER_KIT) $@

# TESTS AT TT
# The decks run in their own folder with $ROOT replaced by the project's path,
# as signoff does.
encoder-test: encoder
	@rm -rf $(ENCODER_RUNDIR) && mkdir -p $(ENCODER_RUNDIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/encoder/encoder_cells.spice $(ENCODER_RUNDIR)/
	for file in spice/encoder_cosim.spice $(ENCODER_TESTS:%=tests/cases/%.sp); do \
	    sed 's|\$$ROOT|$(CURDIR)|g' $$file > $(ENCODER_RUNDIR)/$$(basename $$file); \
	done
	cd $(ENCODER_RUNDIR) && for test in $(ENCODER_TESTS); do \
	    PDK=ihp-sg13g2 ngspice -b $$test.sp > $$test.log 2>&1; \
	    grep '^word' $$test.log; \
	    grep -q '^errors = 0$$' $$test.log || { echo "$$test failed, see $(ENCODER_RUNDIR)/$$test.log"; exit 1; }; \
	    echo "$$test passed"; \
	done

# RTL BENCHES, FLOW AND CLOCK INSTANTS
# encoder-tb takes MODEL=file.sv PARAMS=file in place of the model and its typical parameters.
encoder-tb:
	tclsh tests/encoder/run.tcl tb $(if $(MODEL),$(MODEL) $(PARAMS))

encoder-reset:
	tclsh tests/encoder/run.tcl reset

encoder-flow:
	tclsh scripts/encoder_flow.tcl

encoder-clocks: netlists layout
	signoff sim $(CONFIG) encoder_clocks --corner tt,ss_cold,ff_cold -j 2 --out build/signoff/encoder_clocks
