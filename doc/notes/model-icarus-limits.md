# Model: Icarus constructs that compile and misbehave

## Cause

The first runs of the model in Icarus 13 (`iverilog -g2012`) stopped at elaboration or read the
parameter file wrongly in four ways.

- A `parameter string` of an instance cannot take the value of a parameter of the module that
  instantiates it ("Unable to bind variable"). A literal or a `defparam` is taken.
- A `case` on a `string` compares the items as bit vectors padded to the longest item, so every
  name of the parameter file failed with a width mismatch in vvp.
- The escape `"\r"` is read as the letter r, so "source" was split at its r.
- A variable declared with an initial value inside a loop body keeps the value of its first pass,
  so a line's characters were not taken one by one.

## Fix

- The model's PARAMS is declared untyped and holds a string, so a testbench can pass its own
  parameter down.
- Parameter names are matched by an `if` chain of string comparisons.
- Tab, line feed and return are compared as byte values (9, 10 and 13).
- Variables in loops are declared at the top of their task and assigned in the loop.

With these the model reads `tests/cases/model_typical.params` and stops with `$fatal` on a broken
file, which `tests/unit/model.test` checks.
