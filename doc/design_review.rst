Design review findings
======================

The plan was reviewed before design work by reading it against the specification, and every
finding below was fixed in the plan before the circuits were designed. A second reading of the
plan added S1 to S3. Each row names the bench or the recorded run that covers it. Benches run in
CI through ``signoff run signoff/dauflash.toml`` at all five corners unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 0.9 V every NMOS slice forms its input channel at the decision while every PMOS slice
       is off, so eight slices pull 16 to 35 mV out of a 1.5 pF hold node.
     - high
     - The plan's replica devices were built first and cancelled the net kick after the decision,
       but left vh swinging by up to 70 mV while the slices integrated (``ped_kick`` at tt, first
       cut). Every slice now has a static preamplifier, the plan's fallback, and the replicas are
       gone. Budget 0.5 fC per slice over the integration window.
     - ``ped_kick`` at 0.3, 0.3375, 0.8625 and 0.9 V, kick and pedestal printed apart.
   * - R2
     - A half-size dummy on trk_b forms no channel near 0.9 V, so the pedestal is not cancelled at
       the top of the range, and a larger Ch does not help at a fixed time constant.
     - high
     - Ch near 1.5 pF, time constant budget 0.4 ns, pedestal cancelled by a cap_cmim from trk_b
       onto vh. Budget 3 mV.
     - ``ped_kick`` with the comparators held in reset.
   * - R3
     - PMOS slice 7 (0.5625 V) may be left in weak inversion at ss_cold and miss 1.5 ns.
     - high
     - Threshold against length was simulated first (``doc/threshold_vs_length.md``). Slice 7 keeps
       41 mV of overdrive at L = 0.3 um, so by the plan's rule it needed no complementary pair, but
       the bare StrongARM still missed 1.5 ns at ss_cold at 0.525 and 0.5625 V. The static
       preamplifier fixed it without a complementary pair, because its outputs sit near vss and
       give the PMOS latch pair about 1 V of Vsg at every threshold.
     - The threshold sweep, and ``cmp_decide`` at ss_cold on slices 6, 7 and 8.
   * - R4
     - The charge-worst corner (ff, 1.32 V, 85 C) was missing.
     - medium
     - Fifth corner ff_hot.
     - Every row runs at ff_hot.
   * - R5
     - Offsets were to be measured on the central slices, whose gain hides the latch mismatch.
     - medium
     - Offset rows measure the end slices (0.3375 V PMOS, 0.8625 V NMOS). Central slices are
       printed beside them.
     - ``offset_p`` and ``offset_n``, 30 fixed-seed samples at tt.
   * - R6
     - A mid-code start-up test cannot see a half-charged boost capacitor, and slow tap decoupling
       needs many cycles to settle.
     - medium
     - The start-up input alternates between mid-code 1 and mid-code 14 and the bench prints the
       boost capacitor's voltage at each hold edge. R_seg times C_tap is about 50 ps.
     - ``startup``, and the planted fault that weakens the boost charging device, which
       ``th_settle`` catches.
   * - R7
     - Reading th_settle at the 50 % point of the gate fall reads after the switch has opened.
     - medium
     - Error read at the 90 % point of the gate's fall, in both directions.
     - ``th_settle``.
   * - R8
     - The encoder clocked from the bench clock samples a slow slice too early.
     - medium
     - ``dauflash_analog`` exports enc_clk, taken from the reset edge of the comparator clock.
     - ``ramp`` at every corner, with monotonicity printed.
   * - R9
     - The sign-off runs had no CPU time budget.
     - medium
     - CPU time of one period measured and tabled in the README. Ramp with 64 samples, offsets by
       bisection.
     - The README's run-time table and the wall time that CI prints.
   * - R10
     - The stress rule could not hold for the switch's gate to bulk, and the 400 MS/s stretch row
       had no bench.
     - low
     - Rule is abs(Vgs), abs(Vgd) and abs(Vds) at most 1.65 V at 1.32 V. A ``ramp400`` deck.
     - The stress figure of ``th_settle`` at ff_hot and ff_cold, and ``ramp400``.
   * - S1
     - Reading ped_kick after the latch has regenerated misses the kick that the saturated input
       device leaves uncancelled while the slice integrates.
     - high
     - The ped_kick figure is the largest abs(held - tracked) from the clock edge of the slice
       nearest vin until its latch regenerates. The replica budget holds over the same window.
     - ``ped_kick``.
   * - S2
     - A straight-line pedestal in the model is only offset and gain, which the sine fit removes,
       so the model can pass SNDR where the transistors miss it.
     - medium
     - The model takes pedestal plus kick as a table over the ped_kick input levels at the same
       corner, measured by its own block runs, with linear interpolation between levels.
     - The ``model`` bench, which prints the table it used (``ped_mv``), and the model's tests
       in ``tests/unit/model.test``.
   * - S3
     - Drawing slices 7 to 10 leaves no ordinary PMOS slice in the drawn core when slice 7 needs
       the complementary fallback, and cmp_decide would measure slice 7 at 0.3375 and 0.525 V.
     - medium
     - The core holds slices 6 to 9. cmp_decide measures 0.3375 and 0.525 V on slice 6,
       0.5625 V on slice 7, 0.6 V on slice 8 and 0.8625 V on slice 9.
     - ``cmp_decide`` on the core's slices.

Review of the first transistor cut
----------------------------------

The first transistor cut was read against the specification and the plan, and D1 to D7 were
found. Each row names the bench or the recorded run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - model_sndr is judged on single fixed-seed draws, and a slice at the 7.5 mV offset limit
       leaves about one draw in five under 22.5 dB. Slices 1 and 15 weigh most.
     - high
     - Every slice is designed for an offset sigma of at most 5 mV at every corner. The rows stay
       at 7.5 mV at tt.
     - ``offset_p`` and ``offset_n`` with 30 samples at tt in CI, and the 30-sample runs at
       ss_cold and ff_hot recorded in ``doc/offsets.md`` (``make offsets-corners``).
   * - D2
     - A preamplifier gain of 3 at the first cut's output time constant needs twice the tail
       current, which puts the total power near the 2.4 mW limit.
     - high
     - Gain comes from the loads at the same current. The latch pair sees less gate drive.
       Longer latch devices at constant area gave no lower offset and were not kept, and the
       latch pairs were halved to hold the kick (``doc/notes/cmp-preamp.md``). The loads were
       21 to 22 kohm until every slice carried the drawn wiring (E1), and are now about 15 kohm
       (E2).
     - ``offset_p``, ``offset_n`` and ``power`` in CI. The drawn PMOS slices were slower than
       the schematic, and ``comparator_decision`` was missed at ss until E3.
   * - D3
     - ``ped_kick`` drove trk, trk_b and both comparator clocks from coincident bench pulses, so
       the PMOS group's kick was never seen alone.
     - medium
     - Every clock of ``ped_kick`` comes from ``clkgen``. In the reset run only the slices' clock
       pins are held, with an equal load left on the generator, and the latches start set.
     - ``ped_kick`` at every corner.
   * - D4
     - The PMOS group's clock was one stage ahead of the NMOS group's and the two loads differed,
       so the groups sampled 20 to 30 ps apart.
     - medium
     - Both comparator clocks come through the same number of stages with matched loads, and
       both groups have the same preamplifier time constant.
     - The ``model`` bench's block runs print both groups' sampling delays at every corner and
       seed. On the drawn core the PMOS group samples 41 to 64 ps early (run of revision
       32ae2ad), because its preamplifier outputs settle more slowly than the NMOS ones, so the
       finding stays open in ``signoff/pending``. Three clock generator changes that were tried
       are in ``doc/notes/cmp-group-skew.md``.
   * - D5
     - ``cmp_decide`` found the trip point under one history and tested the -1 mV case under the
       other, so memory of 0.5 mV already failed it.
     - medium
     - Trip points under both histories, each +-1 mV case from the trip point of its own
       history, the memory printed, SR latches started set.
     - ``cmp_decide`` at every corner. The memory is under 0.15 mV on the schematic. On the drawn
       core it was 0.9 to 2.1 mV, above our 0.5 mV budget, until E4.
   * - D6
     - ``cmp_decide`` reached the 30-minute bench limit on a clean clone.
     - high
     - One harness at a time, both histories in one transient, Newton steps on the latch's output
       difference instead of bisection.
     - The README's run-time table and the wall time that CI prints.
   * - D7
     - The tap capacitors and segments of taps 6 to 9 lay in ``ladder``, outside the drawn core.
     - medium
     - ``ladder_mid`` holds taps 6 to 9 with their decoupling and the three segments between
       them, and ``core`` holds ``ladder_mid``.
     - LVS of the drawn core (``signoff/core.toml``), and ``core_settle`` and ``core_decisions``
       on the core alone.

Verification of the model and the drawn wiring
-----------------------------------------------

The model's agreement run and the slice benches found E1 and E2, and the decision benches on the drawn core found E3 and E4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The eleven slices outside the drawn core had no wiring, so their preamplifiers lagged vh
       about a third as much as the drawn slices 6 to 9. On the 128-sample tone at tt the codes 6
       to 10 were sampled at another instant, and the transistors gave 21.96 dB.
     - high
     - ``scripts/wired_slice.tcl`` writes ``cmp_p_wired`` and ``cmp_n_wired`` with each inner
       net's wiring from the drawn core's extraction as a load to vss, and every slice outside
       the core uses them (``doc/notes/cmp-schematic-slice-wiring.md``).
     - ``agree`` at tt, and ``cmp_follow`` by hand.
   * - E2
     - With the drawn wiring on every slice, the 22 kohm preamplifier outputs had not recovered
       from a 469 mV step by the comparator clock at ss, and ``startup`` read code 2 for
       mid-code 1 at ss_hot and ss_cold.
     - high
     - Loads of about 15 kohm (``doc/notes/cmp-preamp-recovery.md``).
     - ``startup`` at every corner, and the memory that ``cmp_decide`` prints.
   * - E3
     - On the drawn core the PMOS slices decided in 2.19 ns at ss_hot and 2.23 ns at ss_cold
       against 1.5 ns, and ``core_decisions`` found 4 wrong decisions at ss. At ss_cold |Vtp| and
       Vtn nearly fill the supply, so the latch regenerates slowly against its wiring, and the
       NAND SR latch moved its two outputs one after the other.
     - high
     - A push-pull SR latch whose outputs move together, and wider latch devices: pair 4 um,
       tail 8 um, cross-coupled devices twice as wide. A 9 um pair was faster but slowed the
       preamplifier's recovery after a full-scale step, which ``core_decisions`` caught
       (``doc/notes/cmp-pmos-decision-time.md``).
     - ``cmp_decide`` and ``core_decisions`` at every corner, and ``power`` for the cost.
   * - E4
     - On the drawn core the PMOS slices' trip point leaned toward the previous decision by up to
       1.08 mV at ss_cold, against our 0.5 mV budget. The outputs of the preamplifier crossed the
       latch channels and picked up the latch's swing, and they lagged vh by about 5 % of the
       step before each sample.
     - medium
     - The preamplifier row moved between the loads and the latch, its two outputs spaced apart,
       and two equalisers that short pn to pp from the decision to reset. Narrower bias diodes
       pay for the equalisers' power (``doc/notes/cmp-preamp-memory.md``).
     - ``cmp_decide`` at every corner, ``ped_kick`` for the equalisers' kick on vh, and
       ``power``.
   * - E5
     - The datasheet put d 0.5 to 1.1 ns after clk, the encoder clock alone, without the
       flip-flops' clock-to-output.
     - low
     - The datasheet gives the 2.0 ns output constraint
       (``doc/notes/datasheet-code-delay.md``).
     - ``encoder_flow``.
