# Comparator offsets at the corners

The specification's offset rows are judged at tt alone, but the model draws every slice's offset
at the corner it runs, and the end slices weigh most in the SNDR. We therefore design both slice
types for an offset sigma of at most 5 mV at every corner and record 30-sample runs at ss_cold and
ff_hot outside CI. `offset_p` holds a PMOS slice at 0.3375 V and `offset_n` an NMOS slice at
0.8625 V. Each also prints the slice nearest the split (0.5625 V and 0.6 V) as vos_center_mv.

The corner runs are made by

    make offsets-corners

which runs both benches with 30 fixed-seed samples at ss_cold and ff_hot into `build/offsets/`,
and collects the summary lines in `build/offsets/summary.txt`. It runs two samples at a time
(`OFFSET_JOBS=1` for one) and took 7.5 minutes at two. The tt figures come from
`signoff sim signoff/dauflash.toml offset_p --corner tt` (and offset_n), as in the sign-off.

| Bench | Corner | Samples | Sigma at the end slice (mV) | Sigma at the split (mV) | View |
|---|---|---|---|---|---|
| offset_p | tt | 30 | 3.44 | 2.72 | schematic |
| offset_p | ss_cold | 30 | 3.02 | 3.40 | schematic |
| offset_p | ff_hot | 30 | 4.17 | 3.15 | schematic |
| offset_n | tt | 30 | 3.56 | 2.54 | schematic |
| offset_n | ss_cold | 30 | 3.37 | 2.41 | schematic |
| offset_n | ff_hot | 30 | 3.87 | 2.74 | schematic |

Every figure meets our 5 mV at every corner run, and ff_hot leaves the least margin. The ss_cold and ff_hot runs were made with one sample at a
time (`OFFSET_JOBS=1`). ss_hot and ff_cold were not run.

The table predates the wider PMOS latch (review row E3) and the equalisers and narrower bias
diodes (E4). After E4, `signoff sim signoff/dauflash.toml offset_p --samples 30` (and offset_n)
on revision 707d48a gave 3.53 mV (PMOS) and 3.87 mV (NMOS) at tt, and 4.59 mV and 4.39 mV at
ff_hot, both at the end slice, schematic with the drawn wiring as loads. ss_cold was not rerun.

The first cut gave 10.18 mV (offset_p) and 7.75 mV (offset_n) at tt. The sizes and the steps
between are in the note Static preamplifier in front of each comparator slice.
