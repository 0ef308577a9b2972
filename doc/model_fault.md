# Model figures under the narrow-switch fault

The planted circuit fault `tests/faults/th_narrow_switch.patch` draws the hold switch Msw 4 um wide
instead of 12 um. The sign-off's fault check catches it with `th_settle`, which misses at every
corner on the faulted copy (36.9 mV at tt, 126.7 mV at ss_hot and 22.9 mV at ff_hot, against
18.75 mV, `signoff sim signoff/dauflash.toml th_settle`, extracted).

The same slip moves the model's parameters and its SNDR. Both columns come from `signoff sim
signoff/dauflash.toml model --corner tt` at revision a3574b2, the right one on a copy with the
patch applied and `make netlists layout` rerun. Every figure is a model figure, with parameters from
block runs on the extracted core at tt.

| Figure | Clean, seed 1 | Clean, seed 2 | Fault, seed 1 | Fault, seed 2 |
|---|---|---|---|---|
| tau_ns | 0.303 | 0.302 | 0.567 | 0.555 |
| memory_frac | 0.0025 | 0.0026 | 0.047 | 0.044 |
| sndr_db | 24.56 | 24.87 | 23.74 | 23.74 |

The model still meets the specification's 22.5 dB under the fault, because the sine fit takes out
most of a linear memory of the previous sample. That is why the fault is judged by `th_settle` and
not by the model.
