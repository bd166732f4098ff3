Design notes
============

Each note gives a failure met while designing, its cause and the fix. Figures are from the
schematic in ngspice unless a note says otherwise.

Kit and simulator
-----------------

Wide single fingers.
  A 112 um PMOS drawn as one finger carried 1.3 uA where fourteen 8 um fingers carried
  139 uA, and PMOS current per micron falls away above about 16 um. NMOS current per micron
  rises by about half from 1 um to 24 um single fingers. Every wide device is therefore drawn
  with ``ng`` in fingers of 10 um or less, and every mirror is built from identical units so
  that a ratio never depends on finger width.

Drain dependence of plain current sources.
  A 2u x 0.5u tail copied 9.5% above its diode with 0.3 V more across it, and even 4u x 2u
  moved 8.6% from 0.4 to 0.7 V. In the folder this made the summing current 25% low, because
  the common-gate current is the small difference of 3.5 It and 2.5 It. The folder tails
  (unit nt) are now self-cascodes, 1u x 1u under 8u x 0.3u on one gate, which move 1.7% over
  the same range, and the bias makes vbn_tail with the same composite diode.

The kit's Rparasitic in a cell.
  signoff refuses a cell that uses Rparasitic ("has no .subckt Rparasitic"). The ladder's
  reference feeds are 100u x 0.5u rppd instead (about 2 ohm), and the bias block's sense links
  are rppd too.

Operating points of the bias.
  The bias block has a start-up latch and two loops, so it has a dead operating point as well
  as the running one. DC operating points of benches that hold the bias failed at slow_cold
  and fast_cold (gmin and source stepping both failed) or fell back to a transient operating
  point. Every bench that needs the bias settled (the replica sweep, the replica's linear
  range, the dnl sweep) is now a transient from a 100 ns supply ramp, with its sweep starting
  400 ns later. The whole-converter decks first used a standing supply with nodesets near the
  running bias, and at slow_cold their operating point failed outright (gmin stepping, source
  stepping and the transient operating point all failed). They now start from a 100 ns supply
  ramp too, and their records begin at the 150th clock edge (752.5 ns), about 120 ns after the
  search ends at the slowest corner. The clock is too weak to count while the supply rises, so
  the codes are read at edges found by time.

Simulation time of the whole converter.
  With reltol=1e-4 and a 20 ps step limit, 100 ns of the whole converter took 11.6 minutes on
  one core. The default reltol and a 100 ps step limit brought 20 ns down from 159 s to 69 s.
  The co-simulated logic about doubled the number of time steps (5118 against 2694 in 200 ns
  of the calibration bench). The bridge events were not the cause: the first 300 ns of the
  ramp deck took as many steps with the clock's bridge alone as with all 22. ngspice lowers
  trtol from 7 to 1 in any deck with XSPICE devices, and ignores a trtol option there; the
  decks with the logic now set xtrtol=7, as every other deck runs, and allow steps of up to
  1 ns between the clock edges. The first 300 ns of the ramp deck at typical took 4814 time
  points against 16788, and 367 s against 1095 s (runs outside signoff, several at once).

Convergence of the bridges' inputs.
  With the larger steps, decks with the logic stopped with "time step too small" and no named
  cause, at first always while the bias was still starting: with signoff sim the sine, ramp and
  calibration decks at typical (at 135.7, 225.7 and 1150.5 ns), and in a CI run the ramp at
  slow_cold (146.3 ns) and the dnl bench's trim search at slow_hot and slow_cold (215.8 and
  370.8 ns). XSPICE tests each analog input of a code model against reltol and abstol, which
  is a current tolerance of 1 pA, so an input near 0 V had to settle to 1 pV. An abstol of
  0.1 nA carried the three typical decks through those points, but 1 nA did not carry the
  slow_cold search or the slow_cold ramp, and neither xtrtol=3 nor gmin=1e-10 carried the
  slow_hot search (runs outside signoff). Trapezoidal integration in place of gear, in the
  decks with the logic only, ran the slow_hot and slow_cold searches to their end and the
  slow_cold ramp through 400 ns, so those decks now use it with abstol at 0.1 nA, still far
  below the 20 nA that a comparator decides; the other decks keep gear. It did not cure the
  fault: with it the calibration bench at typical stopped at 1075.6 ns, the ramp at typical
  at 215.7 ns and the sine at typical at 715.4 ns, after calibration had ended (signoff sim
  runs), while the calibration bench at the other three corners, the dnl bench's search at
  all four and the ramps at slow_hot, slow_cold and fast_cold (27.7 to 29.8 minutes each)
  ran through. Open: the cause is not found, and no such stop was seen in the
  decks with the logic at trtol 1. Until it is found, the runner keeps the stopped log, runs
  such a deck again at trtol 3 and then 1, and fails the run if that stops too. The
  calibration bench at typical then stopped once and ran through at trtol 3, with the same
  figures as before (33 clocks, code 18, range 0.994; 9.2 minutes in all).

Time step too small while the bias starts.
  With the second revision the ramp deck at typical stopped once at 120.663 ns (step
  1.25e-21 s, cause unrecorded), 0.3 ns after a strobe edge, and ran through at trtol 3. The
  stop was reproduced alone by the same deck cut at 121 ns. No input of the logic's bridges
  was near half the supply at that instant. The nodes that moved fastest were in the
  track-and-hold's bootstrap, which was switching to track (boot_bottom 0.17 V below ground,
  boot_top sagging by 0.25 V), but a block deck of the track-and-hold and clock generator from
  the same supply ramp ran 16 times through 400 ns with small phase shifts and never stopped,
  and two trial changes there did not lower the solver's work. At the same instant all twenty
  comparators' latches stood balanced at about 0.54 V with identical inputs while the bias
  was starting, and were resolving together. The calibration deck, which has no
  track-and-hold, stopped the same way 0.6 to 0.8 ns after a strobe edge, and in the first cut
  its stop after calibration came while the replica's comparator resolved a near-zero input.
  In the final CI run the ramp at slow_hot stopped the same way at 82 ns, while the supply
  was still rising, and ran through at trtol 3. That deck, cut at 90 ns, stopped alone at
  82.2 ns every time (71 s a run). With the strobe driver's input tied off, so that no latch
  ever left reset, it ran through; with the strobe gated by ready it ran through 300 ns.
  The clock generator now receives ready and holds the strobe low until ready rises, so no
  latch regenerates from balance while the bias starts. The calibration bench at typical gave the same figures with
  it (28 clocks, code 21, range 0.996). It did not cure the stop: in the next whole run the
  ramp at slow_hot stopped at 341.283 ns and ran through at trtol 3. With the comparator and
  replica outputs received through bridges of two thresholds (0.4 and 0.6 of the supply) in
  place of one, the deck stopped at the same instant, so a lingering bridge input is not its
  cause.

Time step too small at the trim reference's pair.
  In the first whole run on the trim reference (commit 1a6663d) four decks stopped with a
  time step too small: the ramp at slow_hot (525.6 ns) and at slow_cold, the calibration
  bench's draw 7 at typical (320 ns) and the folder settling bench's aperture run at
  fast_cold (179 ns, with ngspice naming node t_m8). The pair of the trim reference had its
  80u x 1u gates, about 0.8 pF, straight on the ladder taps t_m8 and t0. The aperture run
  and draw 7, run alone, stopped at the same instants; with a 21 kohm rppd in series with
  each gate both ran through, and so did a smaller pair on the same draws. The series
  resistors stay, since the pair draws no gate current.

Time step too small at slow_cold and slow_hot during the record.
  With the replica on its own line, the ramp at slow_cold stopped at 620.628 ns (step
  1.25e-21 s, cause unrecorded), 0.63 ns after a strobe edge in the record, and the deck cut at
  622 ns stopped alone at the same instant (8 minutes a run). In the last accepted step all
  twenty comparators' latch tails fell from 0.90 to 0.18 V, the comparator at the ramp's
  crossing stood 4 mV from balance in its gain stage, and the replica comparator's latch
  clock rose from 0.23 to 0.84 V while its latch, lifted 35 to 39 mV above the supply by the
  edge, stood 4 mV from balance on its 8 mV input. Every input of the logic's bridges stood
  at a rail. The same cut deck ran through 622 ns with the twenty comparators' strobe tied
  off, and again with only the replica comparator's strobe tied off. Nothing reads the
  replica comparator once the search has ended, so the top level now takes done from the
  logic, and the replica comparator's strobe receiver, a NAND of the strobe and done
  inverted, holds its latch in reset from then on. With it the whole ramp at slow_cold ran
  through, but in the CI run on commit 48307e4 the ramp at slow_hot, which had run through
  before, stopped the same way at 840.6 ns, 0.6 ns after a strobe edge, and the deck cut at
  842 ns stopped alone there. So the receiver moved the stop and did not remove its cause.
  Reading every bridge input against a node at -vdd (thresholds at 1.5 vdd), so that no
  input's convergence test sits near 0 V, moved the cut deck's stop to 310.6 ns, again
  0.6 ns after a strobe edge, and was not kept. At both stops the last steps show the
  clock generator's inner nodes (l1, f1, f0b, bn1, d0) and dclk alternating from step to
  step by 10 to 70 mV, the trapezoidal rule's ringing, but with xmu 0.45 in place of 0.49
  the cut deck stopped at 420.6 ns, once more 0.6 ns after a strobe edge, so stronger
  damping moves the stop too and was not kept. Open: the cause is not found, and the four
  ramp rows at slow_hot are listed without a value.

Balanced latches after ready at slow_hot.
  The ramp deck at slow_hot, cut at 345 ns, stopped alone at 341.283 ns (step 1.25e-21 s)
  after 1313 Newton iterations on its last time point, 0.88 ns after the second strobe that
  followed ready. With the comparator and coarse outputs taken off the logic's bridges it
  stopped at the same instant. Ready had risen at 335.2 ns while the folders' summing nodes
  were still at 0.03 to 0.35 V, so the common-gate buffers and the interpolator mirrors
  carried no current, and both loads of every fine comparator sat at the supply. The sixteen
  nominal latches then had exactly equal inputs, fell to 0.48 V together and left balance only
  through round-off, about 0.8 ns after the strobe. The solver took steps of 80 to 90 ps
  through that regeneration, and the step after a 0.22 V move of every latch never converged.
  A 0.05 fF load on one side of each comparator's latch now decides a latch with equal inputs
  high about 0.6 ns after the strobe. It costs 0.1 uA of offset at typical and the slow
  corners and 0.2 uA at fast_cold (comparator bench, 0.1 uA grid), and 0.1 to 1 fF decided
  sooner with 0.2 to 0.5 uA. With it the cut deck ran through 445 ns (10.9 minutes), decision
  times and held outputs are unchanged, the comparator offset sigma over 20 draws is still
  0.073 LSB, and the calibration bench at typical gives 28 clocks, code 19, range 1.000. The
  summing nodes at slow_hot came up only about 40 ns after ready (0.73 V at 385 ns), so the
  fine path is not yet biased when the bias reports ready there; the trim search reads the
  replica, not the folders, and the records start much later, so no figure depends on it.
  In the final CI run the ramp at slow_hot ran through without a retry.

Time step too small at fast_cold during the record.
  In the final CI run (commit 00673ca) the ramp at fast_cold stopped at 770.276 ns (step
  1.25e-21 s, cause unrecorded) after 20.3 minutes, in the middle of the record, and ran
  through at trtol 3 in another 37.0 minutes, which made the run 63.9 minutes long. The same
  deck cut at 772 ns stopped alone at the same instant (20 minutes a run). The stop came
  about 0.13 ns after the strobe's rising edge, with steps of about 25 ps, while both sides
  of every latch of the twenty comparators were being lifted together 60 to 70 mV above the
  supply by the edge. Every strobe edge lifts the latch nodes so, by up to 150 mV, through
  the reset devices' gate-drain capacitance, and the earlier edges passed. At the stop every
  input of the logic's bridges stood at a rail: the comparators' held outputs, ready, done and
  the replica comparator, whose latch resolves fully every cycle from its 14 mV input (rpp
  1.112 V, rpn 1.126 V). The digital clock dclk rang about its final level in successive
  steps after its edge (1.363, 1.297, 1.332, 1.314 and 1.323 V), the trapezoidal rule's ringing
  on a stiff node, which was the next suspect. The plain trapezoidal rule (xmu 0.5) has no
  damping, so a stiff node that a fast edge has kicked rings from step to step, and the
  latches lifted above the supply at every strobe edge ring with it until a step no longer
  converges. With xmu 0.49, which damps that ringing and changes nothing else, the same
  ramp at fast_cold ran through 963 ns with no stop (28.9 minutes beside six other
  simulations, trim code 23, codes 0 to 63 with no step down and none larger than one code,
  tap error 0.040 LSB, as in the retried CI run), and the sine at typical ran through with
  37.21 dB and 14.78 mW (37.1 dB and 14.78 mW in the CI run before). The cut ramp deck at
  typical took 4728 time points (899 rejected) and 19,825 iterations to 300 ns with xmu 0.49,
  against 4813 (956) and 20,099 with 0.5, with the same waveforms. Every deck with the logic
  now integrates with xmu 0.49, and the runner's retry at a lower trtol is gone, so a deck
  that stops fails its bench. In the final CI run (commit 753a0e5) no deck stopped, and the
  ramp and dnl figures are those of the run before (tap errors within 0.001 LSB), and the
  sine gives 37.21 dB against 37.1 dB.

Operating point of the stability bench at slow_cold.
  Since the constant-gm reference was added, the stability bench's operating point at
  slow_cold converges only through ngspice's transient fallback (source stepping reports a
  singular matrix at a ladder node), which the sign-off notes. Its figures (started = 1,
  margins of 72 to 75 degrees) look plausible, but a node may be unsettled. Two sets of
  starting guesses did not cure it. With every node guessed from the transient fallback's
  solution, Newton converges directly at slow_cold. Six of the typical guesses (vbn_master,
  vbn_cascode, vbp_master, vbn_tail, vbp_sum and gm_diode) lie 50 to 160 mV from the
  slow_cold solution, and any one of them alone breaks convergence there. The two slow corners
  share 1.08 V and ngspice takes no temperature in a parameter, so no nodeset written in vdd
  fits both, and guesses interpolated in vdd made typical need source stepping. With the six
  guesses set to the slow_cold solution (vbn_master 0.348 V, vbn_cascode 0.754 V, vbp_master
  vdd - 0.55 V, vbn_tail 0.56 V, vbp_sum vdd - 0.561 V, gm_diode 0.318 V), true gmin stepping
  reaches the slow_cold operating point and no corner needs the transient fallback: slow_hot
  converges directly, typical after one source stepping and fast_cold through gmin stepping,
  although the guesses lie up to 170 mV from their solutions there. The margins are 66.6 to
  80.8 degrees at the four corners. Guesses midway between the two slow corners still fell
  back to the transient at slow_cold. Newton still does not converge directly at slow_cold;
  the latch and delay nodes that have no DC path while the bias is dead (sense, ready_delay,
  hold_mid) were not tried.

Cost of the sign-off run.
  The CI run on commit 00673ca took 63.9 minutes on 8 cores, 37 of them in a ramp run again at
  trtol 3, and a run of the same tree beside other simulations 489 CPU-minutes. Three changes
  were made against the aim of 45 minutes and 250 CPU-minutes. The time-step stop was cured
  (xmu 0.49, below), so no deck runs twice. The extracted folder is simulated with its parallel
  units merged (below), which cut device time by about 38%. The trim-search decks end 250 ns
  sooner, the calibration draws use the 100 ns supply ramp, and the records start three clocks
  sooner. With the model, inl, logic and flow benches added, the final CI run (commit 753a0e5)
  took 57.9 minutes and 305 CPU-minutes. The sign-off queues runs in the order of the locked
  rows, so the sine starts after the 20 inl draws and the calibration, settling and model
  benches, about 25 minutes in, and ran alone for its last 14 minutes; the planted faults run
  after every row (9 minutes). A machine with 2 cores would need about 150 minutes for this
  run. The next costs to cut are the inl draws (about 2 minutes each), the settling bench's
  400 ns start-up at 100 ps steps, and the faults' model and dnl benches.

Parallel units of the extracted folder.
  Magic writes each unit of an array as a transistor of its own, so the extracted folder held
  248 devices where its schematic has 74 instances (the 35 summing-source units a side, the
  five tail units of each pair and the mirror units each count), and device evaluation takes
  most of a transient's time. The benches now simulate the extraction with each group of
  units whose four nets and sizes agree written as one device with m set to the group's size
  and the junction areas summed (``bilfold/netlist.py``, built by ``make layout`` and named in
  the models configuration). That leaves 52 devices and every capacitance of the extraction.
  The cut ramp deck at typical (300 ns) took the same 4728 time points and 19,807 iterations
  with it, its 37 saved nodes agree within 0.4 uV at every point, and it ran in 285 s against
  458 s (beside other simulations). The folder
  settling bench at typical gives the same figures (2.491 ns, schematic 2.379 ns, shift
  0.057 LSB). The kit scales an m device's mismatch by 1/sqrt(m w l), so the merged group draws
  the spread of its units' sum, but with other random numbers: over the 20 fixed-seed draws
  of the matching bench F0 against its preamp went from 0.226 to 0.190 LSB, and the preamp and
  comparator rows, whose devices did not change, stayed at 0.186 and 0.073 LSB. The estimate
  of a sigma from 20 draws scatters by about 16%, so folder_match now meets its 0.20 LSB by a
  margin smaller than that scatter. The merge runs ``signoff extract``, which refuses a layout
  that does not match its schematic, so the folder's planted layout fault rebuilds only the
  drawing (its build failed under ``make layout``, which is no catch).

Path of the compiled logic.
  ngspice lower-cases the netlist, and with it the path in the co-simulation's arguments. In
  a clone under a folder with capitals in its name the logic could not be opened, so some
  runs went on with no logic at all (the trim search never raised done) and some stopped at
  the start of their transient with both of ngspice's threads asleep. The decks with the
  logic now name a lower-case link in their run folder, and a run whose log says that a file
  could not be opened, or that the logic has no ports, fails.

Signal path
-----------

Fold collapse with a low preamp gain.
  The first preamp (16u x 0.5u inputs, Ip R = 0.2 V) had a gain of 1.8 at 27 C, not 3, and
  with a degeneration of 7.8 kohm the fold pairs were so linear that the end crossings of
  each folder moved in by 0.45 LSB and the slope at a crossing was 3.3 uA/LSB. The loads went
  to 7.5 kohm (Ip R = 0.3 V) and the inputs to 24u x 0.35u, which gives a gain near 3, and
  the degeneration came down to about 4.4 kohm (17 squares). The end crossings now sit within
  0.04 LSB at typical.

Temperature law of the fold shape.
  Weak-inversion preamps have a gain that falls as 1/T, and the pairs' own share of their
  linear range grows as T. Together they move the replica's target by about 28 trim codes
  between slow_hot and fast_cold, against 31 codes of span. The replica sweep
  (``doc/replica_sweep.txt``) puts the target at code 18.5 at typical, 25.7 at slow_cold and
  27.6 at fast_cold, and just below code 0 at slow_hot. At slow_hot the search therefore ends
  at code 0, where the replica's linear range is still within 3% of the fold spacing, so the
  calibration range row holds but the project's own row for the code (2 to 29) does not.
  Attempts, each run through the replica sweep at the four corners:

  1. Degeneration from 20 to 17 squares. Every corner moved up by 4 to 5 codes (typical from
     14.6 to 18.5) but slow_hot stayed just below code 0 (-0.05 uA at code 0).
  2. Fold pairs of 16u in place of 8u, in a scratch copy of the replica. slow_hot reached code
     2.2, but slow_cold and fast_cold left the span above code 31.
  3. Preamp inputs of 48u in place of 24u, in a scratch copy. slow_hot reached code 2.4, and
     again slow_cold and fast_cold left the span.

  The spread is set by temperature, and moving the whole law only trades one end for the
  other. A preamp current that rises with temperature, or a trim span wider than 0.5 to 1.5,
  would close it. Both change the plan.

Headroom of the end preamps.
  The weak-inversion input devices sit only about 0.3 V below their gates. A preamp whose
  tap is near 1.0 V therefore has its sources near 0.7 V, and at 1.08 V its outputs sit at
  about 0.78 V, so those devices keep only 0.08 V across them at their crossing. The DC sweeps
  show no loss of gain at the ends, but the margin is small at the slow corners.

Settling of the held step.
  The first settling bench stepped the input 0.6 ns before a sampling edge right after the
  operating point, and at the slow corners the track-and-hold had not yet started its
  bootstrap, so the folder saw no step and the bench printed 0 ns. The bench now runs four
  clock cycles first. With it, a step from -0.35 V to +6 mV settles to a quarter LSB in
  1.29 ns at typical, 1.53 ns at slow_cold and 1.08 ns at fast_cold, but takes 2.16 ns at
  slow_hot (trim code 16). A slow tail with a time constant near 0.75 ns sits on the summing
  and mirror-diode nodes there, and the preamp outputs keep about 1 mV of a slower tail. The
  row judges the extracted folder and stays open with the layout.

Run time of the settling bench.
  With 10 ps steps over its 800 ns, the settling bench on the extracted folder did not finish
  within its 30 minutes on a loaded machine. Steps of at most 100 ps, with the exit from the
  settling band interpolated between time points, gave 2.492, 2.406 and 2.332 ns at typical
  for crossings 16, 32 and 48, against 2.487, 2.432 and 2.353 ns with 25 ps steps, and the
  whole bench (the search, then the extracted and the schematic folder) took 9 minutes; with
  the aperture run (below) it takes 8.5 to 10 minutes a corner. The
  bench now also runs the folder's schematic in the same deck and prints how far the sampled
  crossings move between the two (0.037 LSB at typical). Its holds start at 400 ns, since
  ready now comes sooner.

  Of the 5856 time points of the extracted run at typical, 4026 fall in the 400 ns while the
  bias starts, where the 100 ps step limit alone sets them. Two ways to free those steps
  were tried on that run's deck (ngspice alone). A 1 ns limit took 2058 points in 55 s
  against 134 s, but settled in 2.354, 2.306 and 2.268 ns, own4 at the strobe moved from
  -0.237 to -0.084 LSB, and the sampled crossings by 0.15 LSB. A 1 ns limit with trtol 1 took
  148 s and still gave 2.399 ns and 0.058 LSB. Breakpoints every 100 ps in the four cycles
  before each hold and in the hold, with a 1 ns limit elsewhere, gave 2.518, 2.470 and
  2.453 ns (0.018 LSB from the 100 ps run) but restarted the step at every breakpoint, so
  the run took 5316 points and 118 s. The 100 ps limit stays. The trim search that comes
  first now ends 450 ns after the later of the supply ramp and reset release in place of
  700 ns, so the bench takes about 8 minutes a corner, against the 5 minutes aimed for.

Held input at slow_cold.
  With the extracted folder and the bias's rate detector, the settling bench stopped at
  slow_cold: the held input landed 4.03 LSB past its place one LSB above crossing 16, against
  the bench's guard of 4 LSB, which keeps a held value inside the fold's linear range, where
  the slope of each output can be taken. The hold edges were placed from the ideal sine, but
  the clock generator's chain and the switch's turn-off delay the real sampling instant, and
  the held value follows the bin 59 sine (17 LSB/ns there) until then. The bench now first
  runs the same clock and sine through the front end alone (ladder, bias, clock generator,
  track-and-hold and the twenty preamps with their loads, about a minute), takes as each
  crossing's aperture delay the time from the clock source's hold edge to the instant at which
  the ideal sine had the value held at the end of the hold, and leads that crossing's hold
  edge by it. The held inputs then land 0.90 to 1.37 LSB above their crossings.

  ==========  ==========================  ===========================
  corner      delay at 16, 32, 48 (ps)    held above crossing (LSB)
  ==========  ==========================  ===========================
  typ         79, 62, 30                  1.06, 0.99, 0.94
  slow_hot    185, 164, 47                1.37, 1.04, 1.07
  slow_cold   238, 208, 161               1.21, 1.11, 1.09
  fast_cold   9, -6, -26                  1.00, 0.94, 0.90
  ==========  ==========================  ===========================

  The delay is an equivalent one. It falls with the held level and turns negative at
  fast_cold near crossing 48, because the held value also moves after the edge by an amount
  that depends on the level, so each crossing has its own lead. With the edges not led, the
  front-end run puts the held input 4.03 LSB past its target at slow_cold, as the whole deck
  did.

Settling past the strobe.
  The settling bench timed each output's last exit from the quarter-LSB band within a window
  that ended at the strobe, 2.5 ns after the hold edge, so an output still outside the band
  at the strobe read as settled at the last time step before it. The 2.45 and 2.50 ns that
  earlier runs gave at slow_hot and typical were such readings. The window now runs to the
  end of the hold. The held input itself still moves during the 7.5 ns hold: at slow_hot
  near crossing 48 it falls from 1.95 LSB above the crossing at 1 ns to 1.27 at 2.5 ns and
  1.07 at 7.4 ns, against 0.05 and 0.1 LSB of movement at crossings 16 and 32 and the plan's
  0.1 LSB of droop in 2.5 ns, which the track-and-hold bench meets with held steps (0.06 mV).
  It comes from preamp input devices in triode (Held input moving after the edge). So that this movement is not charged to the folder, each output is now judged
  against its response to the input held at each instant (its final response plus its slope
  times the held input's change since). In ``signoff sim signoff/bilfold.toml folder_extracted
  --corner typ,slow_hot,slow_cold,fast_cold`` on the extracted folder this gives 2.49, 4.27,
  2.79 and 2.24 ns (schematic 2.38, 4.11, 2.67 and 2.17 ns) and crossing shifts of 0.057,
  0.249, 0.098 and 0.021 LSB. At slow_hot (trim code 8) every output still lies 0.76 to 0.94
  LSB from its response at the strobe at crossings 16 and 32 and settles with a time constant
  near 0.7 ns, on the schematic as on the layout. With the search's change (Search time after
  a fast supply ramp) the bench's own search finds code 7 at slow_hot, and there the folder
  settles in 4.29 ns (schematic 4.13) and its crossings move by 0.262 LSB against the 0.25 LSB
  limit; the other corners are unchanged.

Held input moving after the edge.
  In the folder settling bench's front-end run at slow_hot (trim code 8, edges not led, held
  input about 4 LSB above each crossing), the held difference near crossing 48 falls by
  0.85 LSB from 1 to 7.4 ns after the edge, almost all of it on hp (12.5 mV against 1.9 mV on
  hn), and by 0.09 and 0.13 LSB near crossings 16 and 32. In a scratch copy with the drains of
  every preamp pair tied to an ideal vdd - 0.25 V, and the sine still moving at the switch,
  the held difference moves 0.01 LSB or less at every crossing, at slow_hot and at typical,
  so feedthrough through the open switch, its gate and bootstrap nodes, the plate switch and
  leakage at 110 C add up to less than 0.1 mV over 6.4 ns. The movement comes from the
  preamps. Near crossing 48, hp sits at 0.9 V, and in the preamps at taps -8 to 20 both
  sub-pairs steer their current into outn, which falls to 0.51 to 0.53 V while the tail stays
  at 0.48 to 0.49 V. The hp input device then has 30 to 40 mV across it and works in triode,
  so its whole gate capacitance couples hp to outn and to the tail. While hp rises into the
  edge these nodes are pulled up with it, and after the edge they relax by 24 to 50 mV over
  several ns through the load resistance and take hp with them. The same capacitance slows
  tracking at high levels (130, 151 and 165 ps near crossings 16, 32 and 48 at slow_hot,
  against 119 to 127 ps with the drains tied). The track-and-hold bench cannot show it, since
  its load pairs have ideal tails and drains held at vdd - 0.2 V. A larger hold capacitor
  would cost bandwidth in proportion, and diode clamps of 1u x 1u between the preamp outputs
  only brought the movement from 0.85 to 0.71 LSB (scratch copy), so neither was taken. Open:
  the preamp's input devices must stay out of triode over the whole held range at 1.08 V,
  which needs a smaller load drop at full steer or a limited output swing.

Sampling window at the slow corners.
  At slow_hot near crossing 48, timed from the clock source's hold edge, the bottom phase
  falls through vdd/2 at 0.28 ns and the track phase at 0.41 ns. Inside the track-and-hold
  the plate switches open at 0.40 ns, the switch gates turn off at about 0.54 ns, and the
  plates are regrounded from 0.58 ns. For about 150 ps the hold capacitors float while the
  switches still conduct, so hp and hn follow the input and come back when the plates are
  regrounded, which is the 2 LSB movement between 0.5 and 1 ns. At typical the window runs
  from 254 to 350 ps and the movement is 0.37 to 0.46 LSB. Most of the window is the clock
  generator's 130 ps between bottom and track at slow_hot, against the plan's 60 ps (Clock
  phases). Delaying the plate's opening inside the track-and-hold would shorten it but would
  reverse the order at fast_cold, where the clock generator leaves 44 ps, so neither block
  was changed.

Clock phases.
  The clock generator's delays are plain inverter chains, so they scale with the corner: the
  sampling switch opens 63 ps after the bottom plate at typical, 95 ps at the slow corners and
  44 ps at fast_cold, and the bottom plate is regrounded after 117, 191 and 77 ps. The order of
  the edges holds at every corner, but the 20 ps budget of the plan is met at typical only.

Calibration from a ramping supply.
  With the references ramping with the supply, the bias raised ready at 79% of the supply at
  fast_cold and the search ended at code 15 against 27.6 on a standing supply, so the
  replica's linear range came out 0.81 of its target. The references come from the bench, so
  the calibration bench now holds them from the start and ramps only the supply.

Second revision of the fine path.
  With the first cut's mirror of 1u x 0.2u units at It/4 a unit, one crossing carried about
  3.5 uA of mirror error against a slope of 5.3 uA/LSB. The fold current is now 100 uA at
  typical (five nt units a half tail, 35 p1 units a summing source, the degeneration 2.5
  times wider), the mirror is built from nm2 units (2u x 0.4u, 0.8 um2) each its own
  instance, and the preamp inputs are 32u x 0.5u (16 um2) with pb bleed sources on vbp_pre
  and 10.4 kohm loads. Scratch runs at typical over ten fixed-seed draws, with the preamps
  replaced by an ideal drive, gave a crossing sigma of 0.272 LSB for the folder (0.26 from
  the mirror alone, 0.05 from the pairs, 0.09 from the tails, 0.05 from the summing sources
  and buffers) against 0.659 LSB for the first cut, and 0.166 LSB for the preamp crossing
  against 0.247. Pairs of 20u x 0.3u gave 0.249 LSB for the folder. Inputs of 48u x 0.6u gave
  0.125 LSB for the preamp, at a time constant of 0.70 ns.

Preamp time constant.
  At 40 uA a sub-pair and a gain near 3, the preamp's own drains and loads hold about 30 fF,
  and 0.15 ns allows only about 20 fF in all. The output time constant measured 0.20 ns with
  no load and 0.55 to 0.61 ns with the two fold-pair gates that it drives, so the 0.15 ns of
  the plan is not met by the revision. On the old step bench the folder settled to a quarter
  LSB in 1.62 ns at typical and 2.47 ns at slow_hot.

Preamp speed against power.
  Six n1 units a tail (60 uA, 120 uA a preamp), six bleed units a side and 24.6-square loads
  keep the gain near 2.9 and the 0.2 V load drop and bring the output time constant from 0.53
  to 0.40 ns with a fold pair and the 20 fF coarse stand-in (0.31 ns with the pair alone);
  0.15 ns would take about three times the preamp current. On the settling bench this gave
  1.69 ns at typical and 2.20 ns at slow_hot against 1.92 and 2.37 ns, for about 0.96 mW more,
  and the heavier vbn_pre and vbp_pre lines made the bias raise ready about 100 ns later at
  every corner, so that at slow_cold the dnl sweep started before the fine path was biased.
  The change is not taken (scratch and ``signoff sim`` runs on a branch, first revision of the
  bias). Inputs of 40u x 1u at the same current gave a preamp crossing sigma of 0.121 LSB over
  20 draws but loaded the hold capacitor with 159 fF a side against 76 fF, and settling at
  slow_hot went to 2.50 ns.

Mirror area against settling.
  In a scratch copy with mirror units of 6u x 1.2u (nine times the area), the crossing sigma of
  F0 against its preamp fell from 0.35 to 0.18 LSB over 20 draws, so the nm2 mirror alone gives
  about 0.30 LSB at It = 100 uA and 14 uA/LSB, and the pairs, the tails of the saturated pairs
  and the summing sources together about 0.18 LSB. The larger units slow the diode node
  beyond the settling budget, and 120 uA would cost about 1.4 mW for a gain of only about 1.2
  times. The summing node holds 175 fF of p1 units out of about 260 fF and gives 0.21 ns of the
  0.40 ns group delay of folder 0, and the mirror diode 0.16 ns. A PMOS cascode on the
  summing sources leaves the p1 units only 0.08 to 0.12 V.

Short fold pairs.
  The loaded preamp's output time constant is its load resistance times about 66 fF: about
  23 fF of its own, 23 fF of fold-pair gate and the 20 fF coarse stand-in. Its inputs run in
  weak inversion, so at a fixed current and gain only capacitance can be taken away. Scratch
  decks at typical (ideal held input and bias, preamps and folder 0 into seven comparators,
  crossing 32) gave 2.38 ns at code 21 for the sizes in use. Pairs of 8u x 0.3u gave 2.09 ns
  but 12.7 against 14.6 uA/LSB, loads of 25.5 squares 1.98 ns at 10.1 uA/LSB, inputs of
  16u x 1u 2.33 ns at 10.7 uA/LSB, and summing-source drains halved 2.35 ns. Pairs of
  8u x 0.15u (the same W/L at a quarter of the area) with 10% less degeneration were then
  run with ``signoff sim``: the settling bench gave 2.11, 2.50 (not settled), 2.39 and
  1.85 ns at typical, slow_hot, slow_cold and fast_cold, but the ``matching`` bench over 20
  draws gave a folder sigma of 0.301 against 0.244 LSB, so they were withdrawn. In a scratch
  deck 1.5 times the preamp current with the short pairs gave 1.62 ns at typical, for about
  1 mW more. At slow_hot the folder alone, driven by ideal steps at the hold edge, needs
  1.51 ns from -7.8 LSB with no single node setting its tail (mirror-diode wire 0.08 ns,
  summing drains 0.05 ns, a common-gate device twice as wide 0.05 ns), so a faster preamp
  alone does not bring slow_hot to 1.6 ns. The fold pairs stay at 16u x 0.3u, and the
  summing units share their drains.

Replica target and the degeneration.
  The replica bench put the target at codes 21.3, 8.6, 23.5 and 26.9 (typical, slow_hot,
  slow_cold, fast_cold), so fast_cold lay above the plan's 25. The degeneration of the
  folders and the replica is now 18.5 um long against 17 um, which moves every corner down by
  about two codes (``make replica-sweep``: 18.97, 7.05, 20.94 and 24.15). Because the
  ``matching`` bench sweeps at trim code 16, a lower calibrated code lowers the slope there,
  and the folder sigma read 0.254 against 0.244 LSB over 20 draws; at the calibrated code the
  slope and the mirror error both scale with the tail current.

Matching
--------

Mismatch benches.
  The ``matching`` bench takes one fixed-seed draw a run at the typical corner. It sweeps
  the fine path over three LSB either side of code 32 at trim code 16 from a ramped supply,
  and reads the crossing of preamp 32 (whose two references are both tap 32, so the ladder
  drops out), the crossing of F0 against it (folder 0's own output alone there, so the fold
  pairs, summing sources and mirror, diode against output) and the slope of F0. It then runs
  the comparator bench and refers its offset to LSB through that slope. The rows
  ``preamp_match``, ``folder_match`` and ``comparator_match`` hold the sigma over 20 draws to
  the plan's matching budget (0.12, 0.20 and 0.12 LSB).

  The first cut, before any change (``signoff sim signoff/bilfold.toml matching --corner typ
  --samples 20``, schematic): preamp crossing sigma 0.197 LSB, F0 against its preamp 0.643
  LSB, fine slope 5.32 uA/LSB (sigma 0.18). The comparator bench of the first cut spanned only
  +/-1 uA, so 15 of the 20 draws failed there and gave no comparator figure. The ``mismatch``
  bench (below) fed the sixteen fine comparators of one draw from ideal current sinks over
  +/-8 uA and found a sigma of 2.12 uA, or about 0.4 LSB at the first cut's slope.

Draws that follow the netlist.
  The kit draws each device's mismatch in the order that the netlist lists the devices, so a
  block that gains devices gives every device after it other random numbers, even where
  nothing else changed. With the trim reference the bias, which comes first, gained ten
  transistors and two resistors, and over the 20 new draws at typical (signoff sim, folder
  extracted) F0 against its preamp read 0.308 LSB against 0.190 on the draws of the CI run
  before, the preamp crossing 0.162 against 0.186 and the comparator 0.072 against 0.073 LSB.
  The tree before, with 13 unconnected transistors appended to its bias and no other change,
  read 0.374, 0.178 and 0.075 LSB on its own new draws. So ``folder_match`` was met by one
  draw set, and its sigma is near 0.3 LSB, as the earlier runs of 0.226 to 0.338 LSB had
  shown; it is listed again.

Transistor-level INL.
  ``make mismatch`` runs the ``mismatch`` bench over 20 fixed-seed draws at typical and
  records each in ``doc/mismatch.txt``, failures with their reason. A draw sweeps the whole
  fine path at trim code 16, takes the zero crossings of the sixteen fine signals, and then
  moves each by the offset of its comparator, found in one transient of sixteen comparators
  fed from ideal current sinks at the common current that the sweep measured at their
  crossings. INL is taken against the straight line through the first and last transitions,
  and DNL against the 12.5 mV LSB. Two draws of the first cut were run (seeds 1 and 2,
  outside the recorded run). Seed 1 gave an INL of 2.77 LSB, DNL of 1.84 LSB and 8 missing
  codes, and 1.71 LSB, 1.15 LSB and 2 missing codes before the comparator offsets. Seed 2
  failed, because one comparator did not flip within +/-8 uA. On the second revision with
  the extracted folder (before the bias's rate detector and the longer degeneration), the
  first 11 draws of ``make mismatch`` gave an INL of 0.69 to 1.58 LSB. With the bias's rate
  detector and the longer degeneration (commit 224b061, folder extracted), ``make mismatch``
  recorded all 20 draws in ``doc/mismatch.txt``. The INL is 0.64 to 1.83 LSB (median 0.96,
  13 of 20 draws over 0.9 LSB) and the DNL 0.45 to 1.01 LSB. Draw 10 misses two codes. Before
  the comparator offsets the fine path alone gives 0.63 to 1.58 LSB of INL and no missing
  code, so the mirror and preamp errors carry most of it. The INL still exceeds 0.9 LSB after
  the three matching attempts above, and the per-channel trim of the plan is not built.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench, the replica, folder settling, dnl and
calibration benches at ff, 1.08 V, 110 C (fast_hot_low), ss, 1.32 V, 0 C (slow_cold_high) and
tt with resistors and capacitors at wcs and at bcs (``benches/crossed.toml``), outside the
sign-off. The figures below are from its run on the tree of the replica's own tail line
(commit 48307e4; schematic, with the folder extracted).

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_hot_low
     - slow_cold_high
     - typ_passives_high
     - typ_passives_low
   * - dnl: DNL, trim code, smallest slope
     - 0.80 LSB, 21, 4.4 uA/LSB
     - 0.048 LSB, 14, 13.5 uA/LSB
     - 0.045 LSB, 18, 12.4 uA/LSB
     - 0.049 LSB, 15, 13.5 uA/LSB
   * - calibration: range, code, clocks
     - 1.046, 19, 27
     - 0.989, 14, 32
     - 0.988, 18, 32
     - 0.996, 15, 27
   * - folder settling, extracted
     - 3.39 ns
     - 2.68 ns
     - 2.59 ns
     - 2.17 ns
   * - crossing shift, extracted against schematic
     - 0.173 LSB
     - 0.078 LSB
     - 0.079 LSB
     - 0.037 LSB
   * - comparator decision, held output
     - 0.38 ns, 0.996
     - 0.34 ns, 0.997
     - 0.35 ns, 0.997
     - 0.36 ns, 0.997
   * - track-and-hold: bandwidth, switch spread, droop in 2.5 ns
     - 1052 MHz, 11.0%, 0.08 mV
     - 1199 MHz, 10.3%, 0.07 mV
     - 1109 MHz, 11.0%, 0.06 mV
     - 1251 MHz, 11.6%, 0.08 mV
   * - bias: start-up, worst phase margin
     - 62 ns, 75.9 degrees
     - 121 ns, 67.6 degrees
     - 80 ns, 68.5 degrees
     - 52 ns, 65.0 degrees
   * - replica: target code
     - 16.9 (its comparator's offset reads -38.9 mV in this bench)
     - 14.6
     - 18.8
     - 15.3

Every figure holds at the crossed corners as at the locked ones, except the DNL at
fast_hot_low below, and the folder settling, which misses its 2.0 ns there as at every
locked corner (listed under the settling row). On the trees before the trim reference the
same benches gave the same verdicts, with the DNL at fast_hot_low at 0.80 and 0.81 LSB at
trim code 6; the trim reference moves the code found there to 21 and leaves the fold ends
where they were.

Fold ends at ff, 1.08 V, 110 C.
  The dnl bench gave 0.81 LSB at code 4 and 0.74 LSB at code 5, against the 0.7 LSB of the
  locked corners, and the code-63 edge lay 1.13 LSB low, with no missing code. The search ends
  at code 5 to 6 there, so the tails carry about 0.68 of nominal, and the slope at the end
  crossings falls to 4.3 uA/LSB against 12.5 to 13.5 elsewhere. This is the fold collapse of
  the first cut in a milder form; it is listed, not mended. In the first revision's run of the
  same corner the fine sweep stopped with a time step too small at 40 ns at node vbn_cmp while
  the supply rose; with the bias's rate detector it ran through. The replica bench found its
  target at code 3.5 there and could not measure its comparator's offset, because at code 16
  its ramp of +/-5 uA does not reach balance; the calibration bench's search, which is what
  the converter uses, ends at code 5 with a range of 1.053. With the trim reference the
  search ends at code 21 there, since the trim current itself falls with temperature, and
  the dnl bench gives 0.80 LSB at code 4 with a smallest slope of 4.4 uA/LSB (``make
  crossed`` on commit 48307e4); the replica bench reads its comparator's offset as -38.9 mV
  there against -2.3 to -3.7 mV at the other corners, which was not looked into further,
  while the calibration bench's range is 1.046.

Layout
------

Folder layout.
  ``layout/folder.py`` draws the folder from the kit's PCells. Each fold pair is drawn as
  dummy, A, BB, A, dummy by fingers, and each side's interpolator mirror is one row of twenty
  units, every unit its own device, with a dummy at each end. The diode and the outputs of
  four and two units are centred exactly. The outputs of three units lie 0.17 of a pitch off
  centre and those of one unit half a pitch, because single and triple units cannot be
  centred in one row; both sides use the same order, so a gradient moves both sides alike.
  The 35 summing units of a side are five devices of seven fingers, interleaved with the
  other side's. The cell is 128 x 98.7 um (``signoff run signoff/folder.toml``: zero DRC
  errors, LVS match, 79 devices after merging).

Wire loads against LVS.
  The first layout could not match, because the sign-off's LVS treats the schematic's
  cparasitic wire loads as ideal elements. The folder's schematic dropped them, and the
  level above now carries the run from the two folders of a fine signal to its comparator
  (40 fF a fine net, 20 fF an output in the settling bench). Extraction gives 74 and 76 fF on
  the summing nodes against the 15 fF estimated, most of it the sidewall of the 8 um Metal1
  drain strips of the summing sources over their n-well, and 32 fF on each diode node against
  20 fF. Narrower or wider supply tracks changed the summing nodes by only 1 to 4 fF. F0's
  small-signal delay on the ``folder_dc`` deck (ideal drives) rose by 13 to 16 ps over the
  schematic at every corner (410 against 423 ps at typical, 480 against 496 ps at slow_hot).

Block notes
-----------

Comparator.
  Latch kickback of 82 mV reached the input through the short common-gate device, fixed with
  an NMOS cascode whose gate is at vdd. The plan's common-gate device (4u x 0.13u) needed
  vbn_cmp above the supply at the slow corners (1.20 V at slow_cold), so it is 16u x 0.5u,
  and the bias replicates that size. A NAND set-reset latch driven straight from the latch
  made an offset larger than the signal, and PMOS pull-ups driven straight from the latch
  gave a memory of about 1 uA, so the latch now drives inverters and a ratioed output
  latch. Decision time at 1.08 V came from 0.58 to 0.49 ns with 0.2 um cross-coupled NMOS
  and larger clock buffers. Open: the random offset is about 1.7 uA sigma (0.35 LSB at the
  typical slope), against 1 uA, from a 20-sample run at typical outside signoff; the latch
  pairs dominate it.

Comparator at the revised fold current.
  The inputs now carry about 100 uA each, so the current-to-voltage loads can be only about
  2.5 kohm before the input device leaves saturation at 150 uA and 1.08 V, and the latch's
  own offset of about 6 mV alone then came to about 1 uA at the input. A continuous NMOS gain
  pair with rppd loads now sits between the loads and the latch, its tail a scaled copy of
  the vbn_cmp stack. At 17 uA its gain was 2.6 and the offset sigma 1.30 uA over 20 draws. At
  about 30 uA (12u x 0.6u devices) the gain is 3.0 to 3.85 over the corners and the sigma
  0.98 uA (the first cut gave 1.48 uA at 100 uA on the same bench). With mismatch switched on
  one group at a time, the loads gave 0.38, the gain pair 0.63 and the latch 0.97 uA. The
  cascode is removed, because the gain stage keeps the latch kickback off the loads. Open:
  the gain stage's settling costs current, and a step from -50 to +1 uA is decided correctly
  only if it arrives 1.6 ns before the strobe, which is more than the hold leaves after the
  folder.

Comparator bench.
  Ideal current sinks now feed the inputs in place of the bench's own mirrors, so that only
  the comparator's devices make its offset. A coarse ramp in 1 uA steps over +/-10 uA, then
  0.1 uA ramps up and down over +/-1.15 uA about the coarse result, give offset and
  hysteresis, and a draw whose threshold lies outside a ramp fails its measure.

Comparator output glitch.
  The inverters between the latch and the output latch were skewed (0.3u NMOS, 2u PMOS), so
  their threshold sat near the supply. In a weak decision both latch sides fall together
  before they part, both inverters flipped, both pull-downs fired, and a held high output
  dipped or settled on the wrong side. Whole-converter runs showed twelve fine outputs
  falling and rising again every cycle, and a block run with the inputs held 0.02 uA apart
  (outside signoff) gave a wrong or glitching output at typical, slow_hot and fast_cold; the
  comparator bench's held_small_out_min was 0.80 at typical, 0.89 at slow_hot and 0.55 at
  fast_cold, where the systematic offset read 0.18 uA. Equal 0.6u devices put the threshold
  near half the supply. The 0.02 uA and 0.2 uA decisions are now clean at all four corners,
  held_small_out_min is above 0.99, the offset at fast_cold is 0.003 uA, and the decision
  time went from 0.30 to 0.36 ns at typical and from 0.49 to 0.57 ns at slow_hot. The project's
  row comparator_hold keeps held_small_out_min above 0.9 at every corner.

Bias.
  Five-transistor amplifiers had up to 10 mV of systematic offset (3% of the span), so both
  loops use symmetrical amplifiers with cascoded return mirrors. The high end of the resistor
  has 80 mV of headroom at 1.08 V, so a second loop with a PMOS supply device holds it. The
  first start-up circuits either let the latch flip on its own kick current, left the top loop
  slewing for 900 ns, or never released at fast_cold; small tail kicks released by the ready
  comparator fixed all three. Switched DAC bits collapsed their unit drains and trim settling
  took 96 ns, so unused bits are steered into dump diodes. Open: the supply current is about
  0.35 mA against the plan's 0.3 mA, and an 8-sample mismatch run at typical left the
  resistor voltage within -4.0% to +3.4% of the span, beyond the 2% of the start-up figure.

Constant-gm reference.
  The preamps are biased from a constant-gm reference (a 16u x 0.5u and 128u x 0.5u pair with
  a 25-square rppd under the wide side), so that a preamp's gain is a resistor ratio. Its
  first amplifier, a PMOS pair on the two NMOS drains near 0.26 V, could not reach the PMOS
  gate voltage with its inputs saturated, and the loop settled with the drains 30 to 180 mV
  apart; PMOS source followers now lift both drains into an NMOS pair. Two high-impedance
  nodes made the loop oscillate near 2 MHz until a 1 pF Miller capacitor with a 60-square
  rppd zero resistor gave 63 to 71 degrees. The Miller capacitor carried the supply ramp onto
  the wide device's drain, and the starved amplifier took 250 to 450 ns to slew it back, so
  its pair is degenerated by 43 kohm and its tails come from the master. A leak of 0.15u x 8u
  with its gate at the supply drew 2.7 uA and held the start-up detector at its threshold
  for 450 ns; the leak is now 0.15u x 20u, gated by the kick, which gives the detector
  hysteresis. Open: at fast_cold ready can rise while the preamp current is still 7% low, and
  in one of eight fixed-seed draws at typical the master's ready comparator never fired.

Trim settling under the revised loads.
  The revised folders put 226 nt gates on vbn_tail and 296 p1 gates on vbp_sum, against 100
  and 128. With the first cut's DAC a trim change settled to 1% in 51 ns at typical and 77 ns
  at slow_hot on vbn_tail, beyond the five clocks that the search waits. The DAC's units and
  output diodes are doubled (eight nt and twelve p1 diodes at the same unit current), which
  gives 28 and 45 ns, for 0.15 mA more supply current.

Slow ready after the DAC was doubled.
  vbp_master drives about 280 PMOS units of 1u x 2u, about 5 pF, and from a 10 uA diode it
  slewed for about 200 ns, so the vbn_tail unit was still 2 to 8% low when ready rose (ready
  at 231 ns at typical and 341 ns at slow_cold after the supply reached 90%). The PMOS
  reference now carries 40 uA. The master loops grew out of sub-microampere kick currents
  into 0.6 pF compensation capacitors, which are now 0.3 pF and 0.45 pF (lowest margin 62
  degrees, top loop at fast_cold); larger kicks left an offset that settled again after their
  release, or stopped the master at slow_hot. The constant-gm loop runs at twice its
  crossover and the vbp_pre mirror at three times its current. Because the 0.95 iref ready
  comparator trips while the outputs still move, and its mismatch of a few percent leaves no
  room to raise its threshold, a delay of 40 to 60 ns (two master units into 150 fF) now
  holds ready off after the latch flips. Ready comes 143, 210, 221 and 101 ns after the
  supply reaches 90% at typical, slow_hot, slow_cold and fast_cold, with every output within
  about 2% of its final current, and in 134 to 157 ns over eight fixed-seed draws at typical.
  Open: vbn_tail settles to 1% in 40 ns at slow_hot after a trim change and vbp_sum in 50 to
  67 ns, and the bias draws about 0.60 mA at typical against the plan's 0.45 mA.

Dead parts in the ready comparator.
  In draws 1 and 5 of the eight fixed-seed draws at slow_cold the master loop settled with its
  resistor voltage 5.3% and 3.9% below the span, mostly from the top loop's 1u x 0.3u input
  pair. The copy through the ready feed then stayed short of the 0.95 iref threshold, so the
  latch never flipped and ready never rose: those parts were dead, not late. The ready
  resistor is now 530 um long (13.7 master resistors), which puts the threshold at 0.85 iref,
  more than five sigma of the master's mismatch below nominal. Every draw now raises ready:
  eight at slow_cold and eight at typical on the startup bench (172 to 184 and 116 to 124 ns
  after the supply reaches 90%), and eight at slow_cold on the calibration bench, whose
  recorded run on this revision (``make calibration-draws``) gave a calibrated range of
  0.930 to 1.032 and codes 18 to 25.

Ready on a rising supply.
  A fixed delay long enough for a 1 us ramp made ready 330 to 570 ns late on a 100 ns ramp, so
  the 0.94 pF delay capacitor was removed. A 0.49 pF capacitor from the supply now feeds a
  4u x 1u NMOS diode, whose mirror at twice the width works against one PMOS unit of
  vbp_master, so rate_out stays low while the supply rises faster than about 0.65 V/us. After
  a ramp the diode current decays as n Ut C / t, and rate_out clears 45 to 80 ns after a 1 us
  ramp ends and 75 to 145 ns after a 100 ns one. A release device driven by rate_out makes
  the edge snap; without it rate_out crawled near its threshold for about 80 ns. A NOR of
  rate_out and ready holds ready low while the supply rises, and since ready feeds back into
  it, a supply step after ready cannot drop it. The startup bench now also runs a 1 us ramp.
  Ready comes 119, 180, 176 and 88 ns after the supply reaches 90% on a 100 ns ramp, and 60,
  78, 63 and 46 ns after a 1 us ramp ends (typical, slow_hot, slow_cold, fast_cold).

Start-up speed.
  With the latch flipping at 0.85 iref, a delay sunk by two master units ran 56 ns at
  typical and 67 to 71 ns at the slow corners. Its 0.5u x 3.5u sink now takes its gate from
  vbn_tail, so the delay stretches while the DAC lines are still low, into 0.2 pF. The PMOS
  line (about 6 pF of gates) slewed for about 50 ns, so while the latch is set a second feed
  of 64 master units and a second 64-unit diode double its current at the same ratio. With
  the boost diode's switch at its source, the switch's drop raised the line current and
  vbn_tail overshot by 2% after the flip, so the switch sits on its drain. A 0.15u x 2u kick
  on vbp_master carried 5 to 16 uA, and a 0.5u x 0.5u kick fired the ready comparator on the
  kick alone and left the master dead at slow_cold; neither was kept. The constant-gm outputs
  then settled last through a 7 to 9% overshoot, so its Miller capacitor is 0.29 pF with a
  48 kohm zero resistor (margins 68.0 to 79.8 degrees at 8.0 to 13.6 MHz).

Open items of the bias start.
  On a 1 us ramp the latch flips while the supply still rises. The top loop, with 80 mV of
  headroom at 1.08 V, leaves saturation only near the end of the ramp and recovers at its
  3.4 MHz crossover, so at slow_hot the resistor voltage is still 4.6% and the vbn_tail unit
  7.7% high when ready rises. The calibration bench still lands within 1.4% of its target at
  every corner (0.996, 1.012, 0.994, 0.986). A 1 pF capacitor from the supply to top_gate
  cured the slow ramp but delayed ready on a 100 ns ramp by about 80 ns at the slow corners,
  and pushing a copy of the rate current into top_gate after the flip made both worse. A
  supply that rises slower than about 0.65 V/us is not detected.

Search time after a fast supply ramp.
  On a 100 ns supply ramp the search ended 484 ns after the ramp started at slow_cold,
  against the plan's 400 ns. In the calibration deck with a 100 ns ramp ready rose at 312 ns
  there, later than on the startup bench. The search starts at code 0, and the ready delay's
  sink took its gate from vbn_tail, so at code 0 it carried about 1 uA and the delay ran
  105 ns after the latch flipped at 205 ns. The sink is now a 1u x 2u copy of the comparator
  diode, which carries iref from the end of the PMOS line and no trim. The delay then runs
  about 31 ns at slow_cold whatever the code, and the PMOS line is still 7% low when ready
  rises, about 40 ns before the first decision. The search now waits 5, 4, 3, 3 and 3 clocks
  for bits 4 to 0, since a lower bit moves the bias by a smaller step, sets bit 4 on the
  clock that sees the synchronised start, and raises done with the decision on bit 0, 26
  clocks after ready against 35. Four-clock waits on bits 2 to 0 ended at 389 ns at slow_hot
  with the same codes, too little margin for a ready that mismatch moves. The search now ends
  324, 374, 359 and 324 ns after the ramp starts at typical, slow_hot, slow_cold and
  fast_cold (calibration deck with a 100 ns ramp). The calibration bench (1 us ramp) gives the
  same codes and ranges as before (19, 7, 21, 24; 0.9996, 0.9982, 1.0004, 0.9959) in 22, 22,
  22 and 25 clocks, every one of 8 draws at typical lies within 0.948 to 1.013, and the dnl
  bench at slow_cold finds code 20 and 0.037 LSB.

  The calibration deck holds only the bias, the replica and its comparator, and in the whole
  converter, where the bias also drives the four folders, the shorter waits were not enough.
  The ramp deck cut at 440 ns raised ready at 255.0 ns at slow_hot and 263.6 ns at slow_cold.
  With waits of 5, 4, 3, 3 and 3 clocks the search rejected code 4 at slow_hot and ended at
  code 3, and with 5, 4, 4, 4 and 4 clocks it did the same (done at 394 ns); with five clocks
  for every bit it ended at code 7, as the calibration bench does, with done at 413.9 ns
  (slow_hot) and 423.9 ns (slow_cold, code 19 with every wait). So every bit waits five clocks
  again, and the search keeps only the earlier start of bit 4 and done with the last
  decision, 33 clocks after ready rises at the logic's pin. The whole-converter records start
  at the 90th falling edge (452.5 ns), 29 ns after the latest done, in place of the 105th.

Supply-rate detector at slow_hot.
  At slow_hot ready is set by the rate detector, which clears 147 ns after a 100 ns ramp
  ends, after the latch (202 ns) and the delay (237 ns). Its decay time is n Ut divided by the
  detected rate, so it can be shortened only by raising the 0.65 V/us threshold, which would
  lose the 1 us ramp. It was left alone.

Held trim across temperature.
  The search runs once after reset, and the part may then warm or cool anywhere in 0 to 110 C.
  The folder tails were the master current times the DAC fraction, and at a fixed code the fold
  pairs' linear range grows with temperature. At code 16 and typical, 1.2 V, the replica pair's
  own input at 90% of full scale rose from 0.238 to 0.283 V from 0 to 110 C, and the preamp's
  gain at 10 mV fell from 2.92 to 2.52 (a probe deck of bias and replica). The replica sweep at
  tt, ss and ff, 1.08, 1.2 and 1.32 V and 0, 55 and 110 C put the target 14 to 18 codes lower at
  110 C than at 0 C, while process moved it by under 4 codes. The ``held_trim`` configuration
  runs the search at one temperature and the dnl bench's sweep at another in one bench run, and
  judges the codes that the encoder gives over the sweep, so a fine signal that no longer
  crosses zero counts as the code it leaves out. With the code found at 0 C and held at 110 C,
  at 1.08 V, ff gave 1.0 LSB with codes 1 to 4 never given (the crossings near both ends moved
  by up to 4 LSB) and tt 0.835 LSB, both at code 20. The dnl bench's sweep at fixed codes
  showed which error matters. Seven to ten codes more tail current than the target cost 0.05
  to 0.12 LSB at 0 C, and nine to twelve codes less cost under 0.09 LSB at 110 C (the latter
  on the bias of the first attempt below), but at ff, 1.08 V, 110 C each code above the target
  added about 0.05 LSB, from 0.61 LSB at code 2 to 1.10 LSB with 4 missing codes at code 10.
  Only excess tail current on a hot part at the low supply does harm.

  Both DACs now run from a trim line that falls with temperature. Attempts, each run through
  the replica sweep at the 27 points above and the held trim bench:

  1. The master current less ten bleed units of the constant-gm current (1.2 iref at 27 C).
     The target then moved by at most 1.4 codes downward from a colder to a hotter point, but
     the line was the remainder, 28% of the master current at 110 C, of two references that
     settle apart, so it carried their settling errors about 3.6 times larger. After a 1 us
     ramp at slow_hot the master is still 4.3% high
     when ready rises, so the search ended at code 15 against 18.6 (range 0.946), and at
     typical and fast_cold, where the constant-gm reference starts later, the tail was 12 to
     17% off at ready against 1% before.
  2. The same with a 0.45 pF capacitor from the supply to the master's supply-device gate, so
     that the top loop follows a ramp. The search at slow_hot then ended at code 19 (1.005),
     but on a 100 ns ramp ready came 47 ns later at slow_hot and 27 ns later at slow_cold,
     past the start of the whole converter's records (as with the 1 pF tried earlier, Open
     items of the bias start).
  3. The master current less five times the small side of a weak-inversion pair that splits
     a master copy of iref/2 across the 50 mV ladder step from t_m8 to t0. The split goes as
     exp(-dv / n ut) and scales with the master, so the line settles with the master: when
     ready rises the tail is within 7% of its final current at every corner after a 100 ns
     ramp and within 7.2% after a 1 us ramp, against 2.8% and 7.7% before. With the pair's
     large side at the supply, its drain-induced barrier lowering moved the target by 5.2
     codes between 1.08 and 1.32 V at typical and 0 C (3.1 before), so both drains now sit on
     like PMOS diodes.
     ff at 1.08 V and 110 C gave 0.75 LSB from 0 C and 0.78 LSB from 55 C.

  With 5.5 times the small side (kept) ff at 1.08 V and 110 C gives 0.65 LSB from 0 C and
  0.74 LSB from 55 C, tt gives 0.285 LSB from 0 C, and a code found at 110 C and held at 0 C
  gives 0.045 to 0.165 LSB (the held trim runs below). The target lies between codes 12.6 and
  26.8 over the 27 points and moves downward from a colder to a hotter point by at most
  2.1 codes (ff, 1.08 V, 55 to 110 C), where it had moved by 14 to 18; at 1.32 V it rises
  by up to 7.4 codes, which leaves a hot part with less tail current than its own code. Six
  times spread the target over more than 13 codes and put it beyond code 31 at 1.32 V and
  110 C. The remaining 0.74 LSB at ff,
  1.08 V, 110 C is below the 0.80 LSB that the search at that corner gives at its own code
  (Fold ends at ff, 1.08 V, 110 C), because there the search ends about five codes above the
  replica's target. ``make held-trim`` runs the bench for every pair of 0, 55 and 110 C at tt,
  ss and ff and both supply ends (``doc/held_trim.txt``): no code is missing at any of the 36
  points, the DNL is 0.74 LSB at ff, 1.08 V from 55 to 110 C, 0.65 LSB at ff, 1.08 V from
  0 to 110 C, and 0.34 LSB or less at every other point.

A search on its own line.
  In the first whole run on the trim reference (commit 1a6663d) the sine deck at typical ended
  its search at code 15, where the calibration bench and the model's own search found 17,
  and the sine bench stopped on that difference; the ramp deck at typical also gave 15. The
  whole converter's deck cut at 400 ns, with the code held at 16 from the search's first
  trial (218.7 ns), showed vbn_tail rising to 0.5524 V 40 ns after the step, 21 mV above its
  settled 0.5313 V, and coming back within 1 mV only about 90 ns after the step. At the
  strobe that decides bit 4 it stood 13 mV high, and the replica's compared input read
  +10 mV against -12 mV settled, about 1.5 codes, so bit 4 was cleared. The calibration
  bench with the folders' tail and summing devices added as plain loads (drains at fixed
  voltages) still found 17: the line was slower, 4 mV low at that strobe, but never
  overshot. The cut whole deck with vbp_sum driven by an ideal step gave no overshoot, and
  vbn_tail came within 2 mV 21 ns after the step. So the pull comes from the folders
  themselves while vbp_sum, 296 p1 gates on twelve diodes, lags the tail line after a step;
  the bias bench's settling figures (Trim settling under the revised loads) have fixed
  drains and do not show it. Even with an ideal vbp_sum, the shared line left the
  replica's input 10 mV, about 0.7 code, from its settled value at that strobe.

  The same cut deck with a second bias whose vbn_tail fed only the replica read the
  replica's input within 2.4 mV of its settled value at that strobe. The replica now makes
  its own tail line: a half-scale copy of the tail DAC (31 base units and bits of 2 to 32
  units of 1u x 2u on vbp_trim, four nt diodes at the bias line's current density, a dump
  diode for the steered-off bits), with its own trim receivers, so the bias exports
  vbp_trim. It draws 41 to 78 uA more (replica bench, slow_hot and fast_cold). In the
  cut whole deck the search then ended at 17, 15 and 19 at typical, slow_hot and fast_cold,
  the codes of the calibration bench after the same 100 ns ramp, and at 13 at slow_cold
  against the bench's 12, where the whole ramp deck later ended at 12. There the replica's
  line stood at the same 0.5833 V at code 13 in both decks, but the compared input read
  7.7 mV against 12.8 mV on the bench, inside the margin of that last decision (about
  12.5 mV a code), so the whole converter's surroundings and not the line's settling moved
  it. The 93 units on vbp_trim slow that line's start: the tail
  unit stood 11.9% low when ready rose after a 100 ns ramp at slow_cold, against 6.7%, and
  the search there still ends within half a code of the target. Doubling the vbp_sum
  diodes was not taken, since even an ideal vbp_sum left the shared line 0.7 code off. The
  folders' vbn_tail still settles over about 90 ns after the step to code 16, and over
  less after the smaller steps of the later bits, so it has settled before the first
  conversion after done.

Replica comparison without mirrors.
  The first cut compared the replica's pair through PMOS mirrors of 20 and 19 units and NMOS
  output mirrors into a fine comparator, whose errors were many trim codes. The pair's drains
  now feed rppd loads in the ratio 1 to 19 (1.7 kohm, w=8u l=52u, and 32 kohm, w=2u l=249.2u)
  inside replica_comparator, which drop equally when I(a) = 0.95 (I(a) + I(b)); the ratio
  simulates to 19.003 to 19.013 over 0 to 110 C. Because I(b) is only 5% of It, a ratio error
  reaches I(a) divided by 20. A static NMOS pair with a gain near 8 (30 kohm loads) drives a
  strobed latch and the fine comparators' output latch. The short fold device on side b runs
  in weak inversion and its current moved from 4.3 to 3.1 uA as its drain went from 1.10 to
  0.84 V, so the loads drop 0.2 V at the null, as the folders' summing nodes do. Latch
  kickback leaves a few mV on the 32 kohm side, read as an offset of about -3 mV (0.2 code)
  just before the strobe. The replica bench puts the target at code 21.3, 8.6, 23.5 and 26.9
  (typical, slow_hot, slow_cold, fast_cold), so fast_cold lies above the plan's 25 and typical
  above its 16. Over 8 fixed-seed draws at typical the calibrated range was 0.928 to 1.051
  (codes 17 to 24).

Calibration on a slowly rising supply.
  With the constant-gm preamp bias, the calibration bench (supply ramped over 1 us, reset
  released at 200 ns) ended at code 15 at fast_cold against a replica target near 27, so the
  calibrated range was 0.80 to 0.85 of its target. Ready rose at 808 to 833 ns, with the supply
  at about 82% of its final 1.32 V, and the search took its first decision while the supply
  was still rising. The preamp current then still followed the supply (vbn_pre moved by 6 mV
  after the supply stopped at 1 us, with the loop's time constant of about 40 ns), so the
  replica's gain, and with it the MSB decision, was wrong. The same happened with the replica's
  former mirror comparison and with the bias before its faster start (runs of the calibration
  bench at the four corners on branches), so it is not the replica's. A 1 pF capacitor from
  the constant-gm gate line to the supply, meant to make the PMOS gates follow the ramp, left
  the code at 15 at fast_cold and cost 10 to 15 degrees of that loop's margin, so it was
  removed. The ready delay's capacitor was then made 0.94 pF in place of 150 fF, so that
  ready waited out a supply that still rose after the references had started, which made
  ready 420 to 571 ns late on a 100 ns ramp. The supply rate detector (Ready on a rising
  supply) replaced it. In that design two of eight fixed-seed draws at slow_cold never
  raised ready (Dead parts in the ready comparator).

Track-and-hold.
  The 120 ps bottom pulse did not reach the plate switches through 1u x 2u receivers, fixed
  with larger receivers and a 12u driver. The switch gate took more than 300 ps to fall
  because the lift device stayed on, fixed with a gate-controlled lift-off device. The
  on-resistance spread was 29% at slow_cold with a 40u x 0.13u switch and a 0.75 pF boot
  capacitor, and is 16.8% with 32u x 0.2u and 2 pF. The boot capacitor's bottom plate went to
  -0.4 V at the track edge and put 1.68 V across a gate at fast_cold, fixed by keeping it
  grounded through a late phase. At the slow corners the plates were regrounded before the
  switch was off, fixed with a faster receiver and larger gate pull-downs.

Model
-----

Settling at the strobe.
  A 0.34 V step held for 2.5 ns left the fine signals of folders at several folds moving in
  opposite directions at the strobe (some still short by 0.5 LSB, others overshooting), so a
  first-order memory fitted to it came out negative and meant nothing. The settling deck now
  drives the fine path with an ideal hold of the bin 59 record itself, each sample tracked for
  2.5 ns and held for 2.5 ns. Fitted over 12 samples, the memory is under 1% at typ and
  slow_hot. What the errors at the strobe do follow is the input's slope at the hold edge: a
  lag of 7 ps at typ and 34 ps at slow_hot, which is a shift of the sampling instant and costs
  a coherent record nothing. The 0.6 us sweep also reads every crossing about 0.06 LSB away
  from a 1 us sweep's, so the fit takes out a constant shift too; without it the remainder read 0.15 LSB in place
  of 0.07 at typ. The remainder near the crossings, 0.07 LSB rms at typ and 0.12 at slow_hot
  (``signoff sim`` of the ``model`` bench), is not in the model.

Track bandwidth.
  The ``track_hold`` bench derives its bandwidth from the delay of the output's zero crossing
  behind the 95 MHz input, through a tangent. With a slow switch that crossing falls into the
  next track phase and the figure turns meaningless: on copies with the bootstrap capacitors'
  bottom plates grounded, 20 fF bootstrap capacitors and 3.2 um switches it gave no value,
  378 MHz and -62 MHz at slow_hot. The model bench therefore fits a + b exp(-t / tau) to the
  held difference after a 0.2 V step early in a track phase, on the same circuit and phases.
  That gives 1067 MHz at typ (the bench's tangent 1176) and 673 MHz at slow_hot (854), and
  13 MHz on the copy with grounded bottom plates.

kT/C from .noise.
  A DC operating point of the track-and-hold in track leaves the bootstrap capacitor floating,
  and the switch gate settled at 1.01 V, 0.2 V above the input, so its noise read as a weak
  switch's. The noise deck holds both gates at 0.9 vdd above the input. The noise of the output
  alone did not settle with frequency, since above the plate switch's pole at about 6 GHz the
  hold capacitor no longer shunts it; the charge that the bottom plate samples is the voltage
  across the capacitor, whose noise integrates to 71 uV a side at typ, the kT/C of 0.81 pF.

Planted fault in the model's benches.
  ``tests/faults/bootstrap_bottom_plate.patch`` ties both bootstrap capacitors' bottom plates
  to vss. On a patched copy the model bench gave a track bandwidth of 51 MHz and an SNDR of
  31.4 dB at typ, and 13 MHz and 20.3 dB at slow_hot (``signoff sim``), against 33 dB. In the
  first CI run with the fault the sign-off did not count it as caught: at slow_cold the switch
  barely moved the held difference within the track phase (from -7.7 to -5.0 mV toward
  +100 mV), the fit's time constant ran to its 50 ns bound, and the bench refused the run, and
  an error is no catch. A track path too slow to settle within the track phase is now timed as
  a first-order approach to the stepped input over the same window (78 ns there, 2.05 MHz),
  and only a held difference that does not move toward the input fails the run. The patched
  copy then gave 5.9 dB at slow_cold; fast_cold still gives 34.9 dB.
