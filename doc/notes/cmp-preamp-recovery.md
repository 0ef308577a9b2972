# Preamplifier recovery with the drawn wiring

## Cause

Once every slice carried the drawn slices' wiring (`cmp_p_wired`, `cmp_n_wired`), `startup` failed
at ss_hot and ss_cold. The input alternates between mid-code 1 (0.356 V) and mid-code 14
(0.844 V), and every low sample after the first read code 2 instead of 1, so slice 2 decided
"above" 19 mV below its threshold right after a sample 469 mV above it. tt, ff_cold and ff_hot
still gave 1 or 2 cycles (`signoff run signoff/dauflash.toml --only spec`, revision a3574b2).

Runs at ss_hot with the wiring loads split showed that the preamplifier outputs alone cause it:
with loads only on pn and pp (cmp_p) and nn and np (cmp_n) the codes were still wrong, and with
loads on every other net but those they were right. At 22 kohm and about 16 fF of wiring on
each output, the saturated preamplifier had not recovered by the comparator clock.

## Fix

The preamplifier loads are 70 % as long (60 um and 56 um of rppd, about 15 kohm). At ss_hot
`startup` gave 2 cycles again. `cmp_decide` gave 1.33 ns at tt and 2.23 ns at ss_cold (1.38 and
2.25 ns before), the memory fell from 1.34 to 0.44 mV at tt and from 2.13 to 0.92 mV at ss_cold,
and the offset sigma over 30 samples at tt rose from 2.85 to 3.99 mV (PMOS) and from 3.35 to
3.90 mV (NMOS). All runs are `signoff sim` of the named bench with the drawn core extracted.
