# Bilfold

Bilfold is a 6-bit, 200 MS/s folding and current-mode interpolating ADC for the read channel of
an optical or magnetic storage chip, built in IHP SG13G2 on sg13_lv devices for one supply of
1.08 to 1.32 V and 0 to 110 C. Full scale is 0.8 V differential, so one LSB is 12.5 mV. A
bootstrapped bottom-plate track-and-hold feeds twenty reference preamplifiers. Four folders of
five degenerated pairs sum their currents into low-impedance nodes, current mirrors
interpolate them by four into sixteen fine signals, and sixteen current comparators read them
as a cyclic thermometer code. Four coarse comparators, synchronised by the comparator of F0,
give the two MSBs. At start-up a successive-approximation search in SystemVerilog sets a
5-bit trim of the folder tails so that a replica pair's linear range equals the fold spacing.

```
vinp, vinn --50 ohm--> track_hold --> preamp x20 --> folder x4 (with mirrors) --F0..F15--> comparator x16 --+
                                          |                                                                 +--> encoder --> code[5:0], over, under
                                          +-- preamps at 8, 24, 40, 56 --> coarse_pair x4 --> comparator x4 --+
vrt, vrb --> reference_ladder --> taps for the preamps and the replica
replica (preamp, pair, own tail line) --> replica_comparator --> trim_search --> trim[4:0] --> bias (V/R and constant-gm references, trim reference and DAC) and the replica's DAC copy
clk --50 ohm--> clock_generator --> sampling phases, comparator strobe, digital clock
```

## Results

Every figure below comes from ngspice 45 on transistors, with the folder simulated from its
extracted layout (KLayout drawing, Magic extraction of capacitance through `signoff`, parallel
units merged) and every other block from its schematic with junction areas and estimated wire
loads, or from the Python model where a row says so, whose parameters come from block runs at
the same corner in the same bench. Unless a row names another run, the figures are from the
whole `signoff run` of `make check` on a clean clone (the CI run on commit 48307e4: SIGNOFF
PASS for the folder; the converter's one failure there beside its listed rows, the ramp at
slow_hot that ngspice stopped, is now listed in `signoff/pending`). The limits are the
specification's (`signoff/bilfold.limits.toml`), except the rows marked as the project's own.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Ramp: first code | 0 at most | 0 | no value (open) | 0 | 0 | `ramp`, whole converter with its logic; at slow_hot ngspice stops at 840.6 ns |
| Ramp: last code | 63 at least | 63 | no value (open) | 63 | 63 | `ramp` |
| Ramp: steps down | 0 | 0 | no value (open) | 0 | 0 | `ramp` |
| Ramp: largest step | 2 codes | 1 | no value (open) | 1 | 1 | `ramp` |
| Trim code found in the ramp deck | | 17 | 15 (before the stop) | 12 | 19 | `ramp` |
| Tap error at the strobe | 0.05 LSB (plan) | 0.040 | | 0.039 | 0.040 | `ramp` |
| DNL, codes 1 to 62 | 0.7 LSB | 0.044 | 0.151 | 0.047 | 0.054 | `dnl`, fine path at the corner's trim |
| Missing codes | 0 | 0 | 0 | 0 | 0 | `dnl` |
| Smallest fine slope at a crossing | | 13.0 | 7.3 | 11.8 | 17.0 uA/LSB | `dnl` |
| Calibration settling, falling clock edges from the later of reset release and ready to the last trim change (`done` on the 32nd) | 40 clocks | 27 | 27 | 32 | 27 | `calibration`, 1 us supply ramp |
| Replica linear range / target | 0.9 to 1.1 | 1.000 | 1.013 | 0.985 | 0.990 | `calibration` |
| Final trim code (project's row) | 2 to 29 | 17 | 15 | 12 | 19 | `calibration` |
| Replica target code (plan: 6 to 25) | | 16.94 | 14.20 | 12.56 | 19.43 | `make replica-sweep` (`doc/replica_sweep.txt`) |
| Bias start-up, master / constant-gm | 1000 ns | 70 / 68 | 134 / 88 | 123 / 140 | 41 / 85 | `startup` |
| Ready after the supply at 90%, 100 ns ramp | | 111 | 162 | 150 | 89 ns | `startup` |
| Ready after the end of a 1 us ramp | | 60 | 80 | 64 | 48 ns | `startup` |
| Bias phase margin, worst of three loops | 45 degrees | 66.9 | 78.4 | 72.2 | 62.4 | `stability` |
| Comparator decision | 0.6 ns (plan) | 0.35 | 0.57 | 0.56 | 0.24 | `comparator` |
| Comparator held output (project's row) | 0.9 of vdd | 0.997 | 0.997 | 0.997 | 0.997 | `comparator` |
| Folder settling, extracted, bin 59 | 2.0 ns | 2.48 | 4.28 | 2.83 | 2.21 | `folder_extracted` (open) |
| Folder settling, schematic, same run | 1.6 ns (plan) | 2.37 | 4.11 | 2.70 | 2.15 | `folder_extracted` |
| Crossing shift, extracted against schematic | 0.25 LSB | 0.055 | 0.251 | 0.110 | 0.019 | `folder_extracted` (open at slow_hot) |
| SNDR, 128 samples, bin 5 | 33 dB at typ | 37.2 | | | | `sine`, whole converter with its logic |
| Power at 200 MS/s | 16 mW at typ | 15.09 | | | | `sine` |
| SNDR, model with noise, 128 samples, bin 59 | 33 dB | 37.3 | 36.7 | 37.7 | 37.2 | `model` |
| SFDR, model, bin 59 (stretch) | 45 dB | 49.0 | 46.2 | 50.2 | 46.7 | `model` |
| Model against transistors, noise off, bin 5 | 1.5 dB at typ | 0.06 | | | | `sine` (model 37.16 dB, transistors 37.21 dB) |
| INL, model, worst of 20 fixed-seed draws | 1.0 LSB at typ | 1.29 (open) | | | | `inl`, 0.75 to 1.29 LSB, 10 draws over |
| Logic bench: checks, failures | 1 at least, 0 | 49,974, 0 | | | | `logic_bench`, Icarus |
| Outputs unknown after reset | 0 | 0 | | | | `reset_test`, Icarus |
| Route violations; setup and hold slack | 0; 0 ns at least | 0; 0.412 ns (slow); 0.119 ns (fast) | | | | `flow`, OpenROAD |

Mismatch at typical (project's own rows): the `matching` bench over 20 fixed-seed draws, sigma
against the plan's matching budget, and the `calibration` bench over 8 draws:

| Row | Limit | Final CI run | Earlier runs | First cut |
|---|---|---|---|---|
| Preamp 32 crossing, input referred | 0.12 LSB | 0.162 (open) | 0.186, 0.137, 0.188 | 0.197 |
| F0 against its preamp (pairs, summing sources, mirror) | 0.20 LSB | 0.308 (open) | 0.190, 0.226, 0.244, 0.254, 0.338 | 0.643 |
| Comparator offset through the fine slope | 0.12 LSB | 0.072 | 0.073, 0.073, 0.076 | 15 of 20 draws unresolved |
| Calibrated range over 8 draws (each within) | 0.9 to 1.1 | 0.929 to 1.020 | 0.948 to 1.013, 0.928 to 1.051 | codes 0 to 31 in 4 draws |
| Calibrated range over 8 draws at slow_cold, `make calibration-draws` | 0.9 to 1.1 | not run on this tree | 0.930 to 1.032, every draw ready; 0.917 to 1.026 in 6 draws, 2 never ready | |
| Transistor-level INL over 20 draws, `make mismatch` | 1.0 LSB (model row) | | 0.64 to 1.83 LSB, DNL 0.45 to 1.01 LSB, 2 missing codes in 1 draw (`doc/mismatch.txt`, the tree before the last bias and comparator changes) | 2.77 LSB in 1 draw |

The draws of each run are other draws of the same fine path whenever a block that the bench
holds has changed (the bias among them), so the spread of the sigmas shows how far 20 draws
scatter. Merging the extraction's parallel units gave the folder's devices new random numbers
(one draw for each merged array in place of one for each unit), so F0 against its preamp moved
from 0.226 to 0.190 LSB on draws that are statistically the same, and the bias's new devices
moved it to 0.308 LSB (design notes, Draws that follow the netlist). The folder settling bench leads each hold edge by the track-and-hold's aperture
delay, which it measures first in a run of the front end alone, judges each output against
its response to the input held at each instant, and times it to the end of the hold; the
2.45 to 2.50 ns of earlier runs were read at the strobe as a cut-off. At slow_hot the folder
settled with a time constant near 0.7 ns at trim code 7 on the tree before the trim
reference, on its schematic as on its layout, which is also why its sampled crossings move
between the two (0.251 LSB now, at trim code 15).

The power is the simulated supply and reference power (14.61 mW, of which 0.12 mW from the
references) plus the plan's 0.48 mW budget for the logic, which runs in Icarus and draws
nothing in the simulation. It meets the 16 mW limit but not the plan's aim of 14 mW.

The logic's rows come from OpenROAD, not from ngspice. `python3 -m bilfold.flow` takes
`bilfold_logic` through the kit's stock OpenROAD flow (`flow/`) at 200 MHz, with Yosys
reading the SystemVerilog through `read_slang`, timing repair at the flow's slow and fast
Liberty corners and a 5% derate, early and late. The routed block is then timed again in one
session for each corner, from the final database and the flow's extracted parasitics. The
figures are from the CI run on commit 48307e4:

| Row | Limit | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | Worst |
|---|---|---|---|---|
| Violations after detailed routing | 0 | | | 0 |
| Setup slack | 0 ns at least | 0.412 | 1.058 | 0.412 ns |
| Hold slack | 0 ns at least | 0.280 | 0.119 | 0.119 ns |

The block has 365 cells (45 registers) on a die of 148.25 x 148.25 um, and the flow takes
under 2 minutes on two threads.

Outside CI, `make crossed` ran the block benches, the folder settling, dnl and calibration
benches at four crossed corners on commit 48307e4; the dnl bench gives 0.80 LSB at the fold
ends at ff, 1.08 V, 110 C, the folder misses its settling there as at every corner, and every
other figure holds there (`doc/design_notes.rst`, Crossed corners). The
drawn folder passes DRC and LVS in `signoff run signoff/folder.toml` (128 x 98.7 um).

A trim code found at one temperature and held at another (`signoff/held_trim.toml`, run by
CI): the CI run on commit 48307e4 gives a DNL of 0.74 LSB at ff, 1.08 V, 110 C with the code
that the search finds at 55 C (open, against 0.7 LSB), 0.65 LSB with the code found at 0 C
there and 0.285 LSB at tt, 1.08 V, 110 C from 0 C, with no missing code. `make held-trim`
(`doc/held_trim.txt`) runs every pair of 0, 55 and 110 C at tt, ss and ff and at 1.08 and
1.32 V; the plan's master, whose target code fell by 14 to 18 codes from 0 to 110 C, lost
codes 1 to 4 at ff, 1.08 V, 110 C with the code found at 0 C.

The model's INL over 20 draws misses its limit and is listed in `signoff/pending`. Rows
that are not met are listed there with their reasons; the attempts on the matching rows and
the settling are in `doc/design_notes.rst`, and `doc/design_review.rst` maps each finding of
the plan's reviews to the run that covers it.

![Layout of one folder](doc/folder_layout.png)

## Running

Two commands do the whole set-up on a machine that has the tools below. Both install the
Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make sine` | The converter's main job: the whole converter from reset, calibration, then 128 samples of a -0.5 dBFS sine in bin 5 at the typical corner. It prints SNDR and power, and the model's SNDR on the same samples with its gap to the transistors, and writes the spectrum to `build/sine/sine_spectrum.png`. |
| `make check` | The tests: builds the logic, the generated netlists and the folder's layout, runs the unit tests of the measurement code, runs `signoff run signoff/folder.toml` (the drawn folder: DRC, LVS, its own row and its layout fault), `signoff run signoff/bilfold.toml` and `signoff run signoff/held_trim.toml` (a trim code found at one temperature and held at another) whole, and prints `signoff/pending`. CI (`.ci/run`) runs exactly this. |

Other targets, none of them in CI:

| Command | What it does |
|---|---|
| `make model` | The model bench at the typical corner and the inl bench over 3 fixed-seed draws; prints the model's SNDR and SFDR in bin 59 and each draw's INL with the worst, and writes the model's spectrum to `build/model/model_spectrum.png`. |
| `make mismatch` | The fine path's DC sweep and the sixteen comparators' offsets over 20 fixed-seed draws at typical, with the transistor-level INL, DNL and missing codes of each draw recorded in `doc/mismatch.txt`, failures too. |
| `make calibration-draws` | The calibration bench over 8 fixed-seed draws at slow_cold, recorded in `doc/calibration_draws.txt`. |
| `make crossed` | Every block's shortest bench and the dnl and calibration benches at the crossed corners of `benches/crossed.toml` (ff at 1.08 V and 110 C, ss at 1.32 V and 0 C, tt with the passives at wcs and at bcs). |
| `make replica-sweep` | The replica against every trim code at the four corners, recorded in `doc/replica_sweep.txt`. |
| `make held-trim` | The held trim bench for every pair of 0, 55 and 110 C as search and running temperature, at tt, ss and ff and at 1.08 and 1.32 V (`benches/held_trim_grid.toml`), recorded in `doc/held_trim.txt`. |
| `make layout` | Draws the folder with `layout/folder.py` into `build/layout/folder.gds` (no GDS is committed), and writes its extraction with each array's parallel units merged into `build/layout/folder_merged.spice`, which the benches simulate. |
| `make flow` | The logic through the kit's stock OpenROAD flow into `build/flow`, with the route violations and the worst setup and hold slack of the slow and fast corners. |

`python3 -m bilfold.plots RUN/spec doc` redraws the datasheet's plots from a sign-off run
folder.

Tools, all found on the machine rather than copied into the project: ngspice 45 with its
co-simulation library for Icarus (`ivlng`), Icarus Verilog 13, KLayout's Python module (the
`$PYTHON_EXE` of the machine, or `KLAYOUT_PYTHON`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, GNU make, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, and `signoff`.

`signoff` is the project's sign-off tool, and the project needs it: it runs every bench at
the four corners of the specification, holds each figure to the locked limits, plants the
listed faults and checks the lock. Only its last line `SIGNOFF PASS` means signed off. While
rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN` at best.

## Simulation time

The last whole CI run, on commit 164b817 (`.ci/run` on a clean clone with `../shared` beside it
and an empty HOME, 8 cores, nothing else running), took 2,649 s wall (44.1 minutes) and
13,443 s of user CPU (224 CPU-minutes), with SIGNOFF PASS for the folder and SIGNOFF OPEN for
the converter and the held trim rows, the same rows open and the same figures as below.

The CI run on commit 48307e4 (`.ci/run` on a clean clone with an empty HOME, 8 cores, timed
with `/usr/bin/time`, beside other simulations of this project at the lowest priority) took
45.1 minutes and 232 CPU-minutes (13,827 s user, 93 s system), against the 60 minutes of the
plan's limit, the 45 minutes and 250 CPU-minutes aimed for, and the about 200 CPU-minutes
that a machine with 2 cores holds in CI's 120 minutes. On such a machine this CI would run
out of time (listed in `signoff/pending`). No deck is run again: the decks with the logic
integrate with a damped trapezoidal rule (xmu 0.49), and a stopped transient fails its
bench. In that run ngspice stopped the ramp at slow_hot with a time step too small at
840.6 ns, so its rows have no value (listed, design notes).

`signoff` queues the runs in the order of the locked rows, so the sine comes after the ramps,
the dnl bench, the 20 inl draws, the calibration, folder settling and model benches, and the
planted faults start only once every row has run. In the final CI run of the tree before the
trim reference (commit 753a0e5) the four ramps (948 ns) took 20.4
to 21.8 minutes each beside seven other simulations, the inl draws 1.6 to 2.4 minutes each,
the calibration bench about 3 minutes a corner and 2 a draw, the folder settling bench 8.6 to
8.9 minutes a corner, the model bench 4.8 to 5.1, the flow 2.1 and the matching draws about
a minute each. The sine (1088 ns) started 25.5 minutes into the converter's sign-off, ran
alone from its 34th minute until the rows ended at its 48th, and the three planted faults then
took 9 minutes (the model bench and the dnl bench again at four corners). Run alone with `signoff
sim` on that tree beside four other simulations, the sine took 23.7 minutes (28.5 CPU-minutes
with the model's block runs beside it) and the ramp at slow_cold 19.4 minutes, so each
whole-converter transient now takes about 20 minutes of one core, at the aim.

Three changes brought the converter's decks down. The stop at fast_cold, which had been run
again at trtol 3 (37 minutes more), is cured. The extracted folder is simulated with its
parallel units merged (52 devices in place of 248), which took the cut ramp deck from 458 s to
285 s with the same time points. The trim search decks end 450 ns after the supply ramp in
place of 700 ns, and the calibration draws run on the short supply ramp. The records start at
the 87th clock edge, two clocks after the latest end of calibration (slow_cold). The profile
of the ramp deck at typical cut at 300 ns (`rusage all`) is 4728 time points, 899 of them
rejected, and 19,807 Newton iterations, about 70 accepted points a clock, most of them within
1 ns of the two clock edges.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and the top level `bilfold.spice` with its generator `bilfold.py`. `reference_ladder.spice` is generated by `reference_ladder.py`. |
| `rtl/` | `encoder.sv`, `trim_search.sv`, the top `bilfold_logic.sv`, and `bilfold_cosim.sv`, which wraps it into one input and one output vector for ngspice's `d_cosim`. |
| `benches/` | Plain ngspice decks of the benches, the folder settling bench's circuit (`folder_settle.inc`), the crossed-corner configuration (`crossed.toml`), the held trim grid (`held_trim_grid.toml`), and the logic's Icarus benches (`logic_bench.sv`, `reset_test.sv`). |
| `bilfold/` | Python: measurement code, the behavioural model (`model.py`), the command benches (`dnl`, `calibration`, `held_trim`, `matching`, `mismatch`, `folder_settle`, `replica_sweep`, `flow`, `logic` for the two Icarus benches, and `model` and `inl` in `model_bench.py`), the merging of the extracted folder's parallel units (`netlist.py`) and plots. |
| `flow/` | The logic's configuration and constraints for the stock OpenROAD flow (`config.mk`, `constraint.sdc`), its track and global routing settings, and `timing.tcl`, which times the routed block at one corner. |
| `layout/` | `folder.py`, the KLayout script that draws the folder from the kit's PCells. |
| `signoff/` | `bilfold.toml`, the locked `bilfold.limits.toml` (an unchanged copy), `folder.toml` for the drawn folder, `held_trim.toml` for a trim code held across temperature, and `pending`. |
| `tests/` | Unit tests of the measurement code, the model and the netlist merge, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` (a wiring slip in the top level, the bootstrap capacitors' bottom plates tied to ground in the track-and-hold, a mirror unit routed to its neighbour's output in the layout, the bias ready synchroniser's stages in the wrong order). |
| `doc/` | Datasheet, design notes, design review, the recorded replica sweep, plots. |

## Where the design leaves the plan

- The specification names a track-and-hold with CMOS switches. The sampling switch is an NMOS
  (32u x 0.2u) with a bootstrapped gate, as the plan has it, and the bottom plate is
  grounded through an NMOS. A transmission gate of the same NMOS and a PMOS twice as wide
  (`switch` bench) has 109, 116 and 68 ohm at 0.6, 0.8 and 1.0 V at typ, 480, 134 and 70 ohm
  at slow_cold (1.08 V) and 52, 71 and 59 ohm at fast_cold (1.32 V), a spread of 70%, 583%
  and 37% over the held range. The bootstrapped switch (`track_hold` bench) has 32.8 to
  36.5 ohm (11%) at typ, 41.7 to 48.6 ohm (17%) at slow_cold and 25.8 to 27.9 ohm (8%) at
  fast_cold, within the plan's 20%. Both benches were run with `signoff sim` at those three
  corners on this tree; the sign-off does not run them, since no row reads them.
- The specification names comparators of a common-gate input followed by a regenerative
  latch. A resistively loaded differential gain stage of about 3.5 sits between the two,
  because the first cut's latch after its 5 kohm load had an offset sigma of 2.12 uA, about
  0.4 LSB at its fine slope against the plan's 0.12 LSB (the mismatch bench on the first
  cut, one draw of sixteen comparators). With the gain stage the sigma is 0.98 uA, 0.073 LSB
  through the fine slope (`comparator_match`, 20 draws).
- The replica's pair drives rppd loads in the ratio 1 to 19 inside its own compare stage
  (`replica_comparator`, biased from `vbn_pre`), so the comparison holds no MOS mirror and
  needs no phase from the logic. The replica's port list has no `vbp_sum`.
- The replica takes `vbp_trim` (a port of the bias) and the trim bits in place of `vbn_tail`,
  and makes its own tail line from a half-scale copy of the tail DAC. On the shared line the
  folders' summing nodes, whose `vbp_sum` line is slower, pulled `vbn_tail` up by 21 mV for
  about 80 ns after the step to code 16, so in the whole converter the search read a tail
  current that the line did not hold once settled (design notes, A search on its own line).
- The top level takes `done` from the logic, and the replica comparator holds its latch in
  reset while it is high, since nothing reads it after the search.
- The preamp has a `vbp_pre` port for its PMOS bleed sources, and the bias makes it.
- The plan's master makes the folder tails times their degeneration a resistor ratio and
  leaves the rest of the fold pairs' linear range to the trim. Both DACs run instead from a
  trim current, the master current less the share of a master copy that a weak-inversion
  pair passes across the 50 mV ladder step from `t_m8` to `t0` (a port of the bias), which
  falls with temperature as the pairs' linear range grows. A code that the search finds at
  start-up then holds while the part warms or cools (`held_trim` rows, `make held-trim`).
- The coarse pair's outputs match a fine signal (0.5 to 1.5 It a side) through PMOS diode
  loads, an It/2 pedestal from `vbp_sum` and an NMOS mirror, and do not invert.
- The folder tail unit is a self-cascode (nt), the summing-source unit P1 is 8u x 1u, the
  comparator's common-gate device is 32u x 0.5u with no cascode, and the `vbp_cg` replica
  drops 0.3 V. The design notes give the reasons.
- The clock generator receives `ready` and holds the comparators' strobe low until it rises.
- Each comparator's latch carries a 0.05 fF load on one side, so that a latch with exactly
  equal inputs decides within about 0.6 ns (0.1 to 0.2 uA of offset).
- The bias holds `ready` while the supply still rises faster than about 0.65 V/us, so
  calibration does not start on a supply that still rises faster than about 0.65 V/us.
- The trim search raises `done` with its last decision, 29 clocks after it starts, in place of
  the plan's 32 clocks.
- The folder's schematic carries no wire loads, since it is simulated from its extracted
  layout; the level above carries 40 fF for each fine signal's run to its comparator.
