Design review
=============

The plan was reviewed before design work by reading it against the requirements, with no
simulation. Each finding below gives the case that failed, its severity, what the design does
about it now, and the run that covers it. Runs named here are benches of
``signoff/bilfold.toml``. Their current figures are in the README, and a finding whose run is
still open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Ladder taps fed straight into differential-difference fold cells, so each half pair saw
       half of Vd (100 mV per fold). Neighbours 16 LSB apart were only 80 to 90% saturated and
       the crossing slope was 1.5 to 3 uA/LSB.
     - serious
     - Twenty preamps (gain near 3, rppd loads) drive simple degenerated fold pairs. The
       neighbour of a crossing is saturated to within 0.1% on the schematic.
     - ``dnl`` at every corner, ``ramp`` at every corner.
   * - 2
     - Replica target unreachable, so the search stopped at code 0 at every corner.
     - serious
     - The replica now has its own preamp, so the pair reaches 90% at half the fold spacing. The
       target lies inside the trim span at every locked corner, at codes 18.97 (typ), 7.05
       (slow_hot), 20.94 (slow_cold) and 24.15 (fast_cold) in the recorded sweep.
     - ``replica_sweep`` at four corners (``make replica-sweep``, recorded in
       ``doc/replica_sweep.txt``), ``calibration`` with the code row.
   * - 3
     - A 1 uA comparator offset against the real slope moved rising and falling crossings
       apart, so code 31 went missing at slow_hot.
     - serious
     - Offsets are stated in LSB through the slope at each corner. The dnl bench adds the
       comparator's measured systematic offset to every crossing with the sign of its slope.
     - ``dnl`` at every corner (offset and codes 1 to 5 and 58 to 62 printed), ``comparator``.
       The random part is in the ``inl`` bench (the model's INL over 20 draws).
   * - 4
     - Open folder ends: with wide cells crossing 4 moved past crossing 5 at 110 C, so the ramp
       stepped by 4 codes.
     - serious
     - Sharp pairs after the preamps saturate within the fold spacing, so the five-pair folder
       cancels at its end crossings.
     - ``dnl`` codes 1 to 5 and 58 to 62 at every corner, ``ramp`` max step.
   * - 5
     - A constant-gm master made It R follow 1/(beta R), outside the trim span at the
       corners.
     - serious
     - The bias forces the tap 0 to tap 64 span across an rppd resistor, so It times the
       degeneration follows a resistor ratio, and the trim covers 0.5 to 1.5 of nominal. The
       loop has a stability bench.
     - ``calibration`` at every corner (code row 2 to 29), ``stability``.
   * - 6
     - The search could decide before the bias had started, and the start-up figure was taken
       against the run's own final value.
     - serious
     - trim_search starts at the later of reset release and ready. Start-up is measured
       against the tap span forced across the resistor.
     - ``calibration`` from a 1 us supply ramp with reset released at 200 ns, ``startup``.
   * - 7
     - Folder mirror too slow: 2.4 ns to a quarter LSB at typical, 1.2 LSB left at slow_hot.
     - serious
     - Mirror units of 2u x 0.4u at a fold current of 100 uA, and the bottom plate regrounded
       about 120 ps after the edge. The folder is drawn (``layout/folder.py``) and every bench
       simulates its extracted layout.
     - ``folder_extracted`` on the extracted folder at every corner (open, listed; three
       attempts in the design notes).
   * - 8
     - SNDR and INL budgets left 0.38 LSB rms beyond quantisation, and the first shares gave
       INL near 1 LSB.
     - serious
     - Budget redone with the preamps (0.2 LSB rms static). Preamp input devices of 16 um2.
     - ``sine`` at typical, the ``model`` bench's SNDR in bin 59 at every corner and the
       ``inl`` bench over 20 draws.
   * - 9
     - Coarse and fine polarity: the (-1)^k rule applied to the coarse cells inverted two of
       them, and uniform comparator wiring read code 28 for 12.
     - moderate
     - Every coarse channel has the same sense. The fine path is turned by its common-gate
       buffer and the coarse path, whose PMOS diode loads and NMOS mirror do not invert, reads
       1 above its position. Folders 2 and 3 take their inputs swapped because their
       over-range pair comes first in order of n.
     - ``ramp`` at every corner, which passes through every code.
   * - 10
     - A 5 pF tap decoupling capacitor turned kickback into a step of 4 to 8 mV that was
       still 1.5 to 3 mV at the strobe.
     - moderate
     - The taps have no decoupling capacitor.
     - ``ramp`` prints the largest tap error at the strobe (``tap_error_lsb``), ``dnl``.

Review of the first cut and of the second revision
--------------------------------------------------

The first cut was then run with mismatch and at a crossed corner, outside the sign-off, and
the revised plan was reviewed again by reading, from the side of matching, speed and power.
Findings 11 to 20 come from those runs and that reading. Cases R1 to R3 come from a second
reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Random offsets never simulated. Four draws of the first cut's fine path gave an INL of
       1.5 to 2.3 LSB and up to 8 missing codes.
     - serious
     - Fold current 100 uA, 0.8 um2 mirror units, 16 um2 preamp inputs, a comparator gain
       stage. The matching rows measure each contributor against the plan's budget.
     - ``matching`` rows ``preamp_match``, ``folder_match``, ``comparator_match`` (20 draws);
       ``make mismatch`` (``doc/mismatch.txt``); the ``inl`` bench (the model's INL over 20
       draws).
   * - 12
     - Comparator offset unresolved: half of the draws fell outside +/-5 uA.
     - serious
     - Gain stage of 3.0 to 3.85 ahead of the latch. The bench ramps over +/-10 uA and a draw
       outside it fails its measure.
     - ``comparator_match`` (0.98 uA, 0.07 LSB over 20 draws), ``comparator`` at every corner.
   * - 13
     - Trim search random under mismatch (codes 0 to 31 in four draws).
     - serious
     - The replica's pair drives rppd loads of 1 to 19 in its own compare stage, so no MOS
       mirror stands in the comparison.
     - ``calibration_range_draws`` (8 draws at typical), ``make calibration-draws`` at slow_cold.
   * - 14
     - Folds collapsed at ff, 1.08 V, 110 C, because the weak-inversion preamps' gain fell as 1/T.
     - serious
     - Preamps biased from a constant-gm reference with bleed sources.
     - ``make crossed`` (``benches/crossed.toml``), recorded in the design notes, where
       ff, 1.08 V, 110 C still gives 0.81 LSB of DNL at the fold ends (listed);
       ``calibration_code`` at every corner.
   * - 15
     - CI near its limit: 79 minutes with the whole-converter decks at 28 to 45 minutes.
     - serious
     - The bias raises ready once the supply stops rising, the search ends 424 ns after a
       100 ns ramp at the slow corners, and the records start at the 87th clock edge.
       Matching draws are short block runs. The time-step stop at fast_cold is cured
       (xmu 0.49), a stop of the ramp at slow_hot is open (listed), no deck is run again,
       and the extracted folder is simulated with its parallel units merged. The CI run on
       commit 48307e4 took 45.1 minutes and 232 CPU-minutes on 8 cores (open against the
       200 CPU-minutes of a 2-core machine, listed).
     - The README's measured CI time.
   * - 16
     - The revision's mirror budget was half of what 0.8 um2 units give (0.32 LSB at 11 uA/LSB).
     - serious
     - nm2 units at 100 uA and 13 to 14 uA/LSB. Larger units and more current were tried and
       recorded. The per-channel trim of the plan is the fallback.
     - ``folder_match``, 0.190 LSB over its 20 draws since the extraction's parallel units
       were merged (0.226 over the draws before), so it meets 0.20 LSB by less than the
       scatter of a 20-draw sigma.
   * - 17
     - The enlarged mirror misses 2.0 ns at slow_hot with a bin 59 input.
     - serious
     - The settling bench is driven by a bin 59 sine with its hold edges led by the measured
       aperture delay, judges each output against its response to the held input, and runs
       the extracted folder and its schematic in the same run. Three attempts (more preamp
       current, larger inputs, short fold pairs) are recorded; the extracted folder takes
       2.24 to 2.79 ns, and 4.29 ns at slow_hot, where the search finds trim code 7.
     - ``folder_extracted`` at every corner, rows ``folder_settle`` and ``folder_crossings``
       (open, listed).
   * - 18
     - Preamp inputs leave saturation at slow_hot under a constant-gm bias.
     - serious
     - PMOS bleed sources keep the loads' drop near 0.2 V. The inputs at n = 64 keep 0.17 V at
       slow_hot.
     - ``dnl`` codes 1 to 5 and 58 to 62 at slow_hot; ``make crossed``.
   * - 19
     - The replica comparison could not hold one trim code through separate mirrors.
     - serious
     - Ratio of rppd loads and a compare stage with a gain near 8 ahead of its latch.
     - ``replica`` bench; ``calibration_range_draws``; ``make calibration-draws``.
   * - 20
     - The CI budget did not close with the long decks and the planned draws.
     - serious
     - Short draws, shorter records and search decks, the merged extraction. The sign-off
       queues runs in the order of the locked rows, so the long decks cannot be put first, and
       the sine starts about 25 minutes into the run.
     - The README's measured CI time.
   * - R1
     - The interpolator mirror cannot meet a 100 ps pole and a 0.2 LSB static error at once.
     - serious
     - Fold current doubled and more, mirror pole relaxed toward 300 ps, contributors budgeted
       and measured apart.
     - ``folder_match`` (open), ``preamp_match`` (open),
       ``make mismatch``, the ``inl`` bench.
   * - R2
     - The settling bench let the folder settle during track, before its timer started.
     - serious
     - The bench now holds a full-scale bin 59 sine that passes one LSB above each crossing
       at the track-and-hold's real sampling instant and times settling from the hold edge
       to the end of the hold.
     - ``folder_extracted`` on the extracted folder (open, listed).
   * - R3
     - The replica comparator's random offset used up the 10% calibration window.
     - serious
     - Mirror-free comparison through a 1 to 19 resistor ratio with its own compare stage,
       whose offset is about 0.2 code at typical.
     - ``calibration_range_draws``, ``make calibration-draws``.
   * - R4
     - A trim code found at 0 C and held at 110 C (ff, 1.08 V) lost codes 1 to 4.
     - serious
     - Both DACs run from a trim current that falls with temperature.
     - ``signoff/held_trim.toml`` (open), ``make held-trim``.
   * - R5
     - No document said when rst_n may be released, so a search could run on a supply below
       1.08 V.
     - moderate
     - The datasheet says to release it once the supply is in range and ready is high.
     - The datasheet's rst_n row and Operation.
