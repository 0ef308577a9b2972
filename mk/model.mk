MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
MODEL_RUNDIR  := build/model
MODEL_JOBS    ?= 2
SPECTRUM_PNG  ?= build/model/spectrum.png
LINEARITY_PNG ?= build/model/linearity.png

.PHONY: linearity spectrum linearity-plot

# LINEARITY AT THE CORNERS
# Outside CI: the model bench at every corner with two mismatch samples, then DNL and INL of the
# model on each parameter file that the bench wrote, collected in doc/linearity.md.
linearity: netlists layout
	@test -f scripts/model_params.tcl || { echo "linearity needs scripts/model_params.tcl for the block runs"; exit 1; }
	@mkdir -p $(MODEL_RUNDIR)
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 2 -j $(MODEL_JOBS) \
	        --out $(MODEL_RUNDIR)/$$corner > $(MODEL_RUNDIR)/$$corner.log 2>&1 \
	        || { echo "model at $$corner failed, see $(MODEL_RUNDIR)/$$corner.log"; exit 1; }; \
	done
	tclsh scripts/linearity.tcl --doc doc/linearity.md \
	    $(foreach corner,$(MODEL_CORNERS),$$(ls $(MODEL_RUNDIR)/$(corner)/spec/model/*/model.params))

# SPECTRUM FOR THE DATASHEET
# make spectrum PARAMS=FILE [SPECTRUM_PNG=PATH]
spectrum:
	@test -n "$(PARAMS)" || { echo "spectrum needs PARAMS=FILE, a parameter file of the model"; exit 1; }
	@mkdir -p $(dir $(SPECTRUM_PNG))
	tclsh scripts/spectrum.tcl $(PARAMS) $(SPECTRUM_PNG)

# DNL AND INL PLOT FOR THE DATASHEET
# make linearity-plot PARAMS=FILE [LINEARITY_PNG=PATH], with gnuplot
linearity-plot:
	@test -n "$(PARAMS)" || { echo "linearity-plot needs PARAMS=FILE, a parameter file of the model"; exit 1; }
	@mkdir -p $(dir $(LINEARITY_PNG))
	tclsh scripts/plot_linearity.tcl $(PARAMS) $(LINEARITY_PNG)
