# encoder_tb: the model's parameter file as a string parameter

## Cause

The model takes its parameter file as `parameter string PARAMS`. The first `encoder_tb` passed
its own parameter on (`dauflash_model #(.PARAMS(MODEL_PARAMS))`), and Icarus 13 stopped at
elaboration with "Unable to bind variable `MODEL_PARAMS'". It does the same for `defparam` and for
a parameter in the module header, and binds the override only when the instance's parameter is
untyped or the value is a literal.

## Fix

The bench takes the file name as the macro `MODEL_PARAMS`, which expands to a string literal in
the instance, and `tests/encoder/run.tcl` sets it with `-DMODEL_PARAMS="..."`. The literal binds
whether the model declares `PARAMS` as a string or leaves it untyped.
