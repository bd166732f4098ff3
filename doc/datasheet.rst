Bilfold datasheet
=================

Bilfold is a 6-bit, 200 MS/s folding and current-mode interpolating ADC in IHP SG13G2
(sg13_lv devices), for one supply of 1.08 to 1.32 V and 0 to 110 C. It samples a 0.8 V
differential input on a bootstrapped bottom-plate track-and-hold and converts it through
twenty reference preamplifiers, four current-mode folders with current-mirror interpolation
by four, sixteen fine and four coarse current comparators, and a cyclic-thermometer encoder.
A successive-approximation search calibrates the folder tail current at start-up.

Every figure in this datasheet comes from ngspice on transistors, with the folder simulated
from its extracted layout (capacitance only) and every other block from its schematic with
junction areas and estimated wire loads. The figures are from the whole sign-off run of
``make check`` or from ``signoff sim`` where a table says so, and each table names the bench.
The model's figures come from the Python model, whose parameters come from block simulations
of the same corner (section Model).

Operation
---------

The clock is 200 MHz with a 50% duty cycle. While the clock is high the track-and-hold
tracks. The falling edge samples: the bottom plates open at the edge, the sampling switches
about 60 ps later, and the bottom plates are grounded again about 120 ps after the edge
(typical corner). The preamps, folders and mirrors settle during the 2.5 ns hold, and the
comparators decide at the next rising edge, about 150 ps before tracking resumes. Each
comparator's set-reset latch holds its decision for the whole cycle. The encoder registers
the twenty decisions at the following falling edge and the code one clock later, so a sample
taken at falling edge m is at the output after falling edge m + 2.

The code is 16 m + q, clamped to 0 to 63. With c0 the decision of F0 and p the number of
fine decisions that are high, q = p - 1 when c0 is 1 and 15 - p otherwise. With t the number
of coarse decisions that are high, the fold is m = t - 1 + ((t + c0) mod 2). The flag
``under`` is set for m = -1 and ``over`` for m = 4.

The bias raises ``ready`` once both of its references hold and the supply has stopped
rising faster than about 0.65 V/us, which is 89 to 162 ns after the supply reaches 90% of a
100 ns ramp and 48 to 80 ns after the end of a 1 us ramp. Until then the comparators' strobe
is held low, so every latch stays in reset while the bias starts. After reset is released
and ``ready`` has risen (each through a two-stage synchroniser), the trim search sets trim
bits 4 to 0 in turn, waits five clocks for the bias after setting each, and keeps a bit
while the replica's comparator reports a pair output above 90% of full scale at half the
fold spacing. The replica's pair takes its tail from its own half-scale copy of the tail
DAC, which settles within those five clocks; the folders' ``vbn_tail`` line settles later,
before the first conversion after ``done``. The search starts on the third falling edge of
the clock after the later of reset release and ``ready``, and ``done`` rises with the
decision on bit 0 on the 32nd, 29 clocks after the search starts; the code last changes on
the 27th edge when bit 0 is kept and on the 32nd when it is cleared, and is then held.
Release ``rst_n`` only once the supply lies within 1.08 to 1.32 V and ``ready`` is high.
Released earlier, the search waits for ``ready``, and on a slow ramp it can run on a supply
that is still below 1.08 V. After a 100 ns supply ramp the search ends 424 ns after the
ramp starts at the slow corners (whole converter).

Ports
-----

Analog top level, ``cells/bilfold.spice`` (subcircuit ``bilfold``):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input, common mode 0.8 V, 0.8 V differential full scale, from 50 ohm
   * - clk
     - in
     - 200 MHz clock, 50 ps edges, from 50 ohm
   * - vrt, vrb
     - in
     - ladder references, 1.05 V and 0.55 V (250 uA)
   * - trim4 .. trim0
     - in
     - folder tail trim from the logic, f = 0.5 + k/31 of the trim current
   * - done
     - in
     - end of calibration from the logic; while it is high the replica comparator's latch
       stays in reset
   * - ready
     - out
     - both references hold, after a settling delay that waits out a supply rising faster
       than about 0.65 V/us
   * - dclk
     - out
     - clock for the logic
   * - c0 .. c15, k0 .. k3, rep
     - out
     - fine, coarse and replica comparator decisions
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Logic, ``rtl/bilfold_logic.sv`` (module ``bilfold_logic``):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - dclk from the clock generator; registers act on its falling edge
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously. Release it only once the
       supply lies within 1.08 to 1.32 V and ``ready`` is high
   * - bias_ready
     - in
     - ready from the bias, synchronised inside
   * - fine[15:0], coarse[3:0], replica
     - in
     - comparator decisions
   * - code[5:0], over, under
     - out
     - conversion result, one clock after registration
   * - trim[4:0], done
     - out
     - trim code and end of calibration

Performance
-----------

Converter figures, whole converter or fine path on transistors (the CI run on commit 48307e4;
the folder from its extracted layout):

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Bench
   * - SNDR
     - 128 samples, bin 5, -0.5 dBFS
     - 37.2 dB
     - 
     - 
     - 
     - sine
   * - Power
     - 200 MS/s, with 0.48 mW budgeted for the logic
     - 15.09 mW
     - 
     - 
     - 
     - sine
   * - DNL, codes 1 to 62
     - searched trim
     - 0.044 LSB
     - 0.151 LSB
     - 0.047 LSB
     - 0.054 LSB
     - dnl
   * - Trim code after the search
     - 1 us supply ramp
     - 17
     - 15
     - 12
     - 19
     - calibration
   * - Replica linear range / fold spacing
     - final code
     - 1.000
     - 1.013
     - 0.985
     - 0.990
     - calibration
   * - Calibration time
     - falling clock edges from the later of reset release and ready to the last trim change
       (``done`` on the 32nd)
     - 27 clocks
     - 27 clocks
     - 32 clocks
     - 27 clocks
     - calibration
   * - Smallest fine-signal slope at a crossing
     - searched trim
     - 13.0 uA/LSB
     - 7.3 uA/LSB
     - 11.8 uA/LSB
     - 17.0 uA/LSB
     - dnl
   * - Folder settling to 1/4 LSB, extracted
     - bin 59 sine held one LSB past a crossing
     - 2.48 ns
     - 4.28 ns
     - 2.83 ns
     - 2.21 ns
     - folder_extracted
   * - Folder settling to 1/4 LSB, schematic
     - same run
     - 2.37 ns
     - 4.11 ns
     - 2.70 ns
     - 2.15 ns
     - folder_extracted
   * - Crossing shift, extracted against schematic
     - sampled 2.5 ns after the hold edge
     - 0.055 LSB
     - 0.251 LSB
     - 0.110 LSB
     - 0.019 LSB
     - folder_extracted

Block figures (the CI run on commit 48307e4 for the comparator, startup and stability
benches; the track_hold and bias benches, which no row uses, from a ``signoff sim`` run of
this tree):

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Bench
   * - track_hold
     - equivalent track bandwidth
     - 1176 MHz
     - 854 MHz
     - 988 MHz
     - 1386 MHz
     - track_hold
   * - track_hold
     - on-resistance spread, 0.6 to 1.0 V
     - 11.3%
     - 14.0%
     - 16.8%
     - 8.2%
     - track_hold
   * - track_hold
     - droop over 2.5 ns
     - 0.07 mV
     - 0.06 mV
     - 0.06 mV
     - 0.09 mV
     - track_hold
   * - comparator
     - decision time, 5 uA
     - 0.35 ns
     - 0.57 ns
     - 0.56 ns
     - 0.24 ns
     - comparator
   * - comparator
     - lowest held output, 0.3 to 1.7 uA lead (project's row: 0.9 of vdd)
     - 0.997
     - 0.997
     - 0.997
     - 0.997
     - comparator
   * - comparator
     - kickback at the input
     - 5.3 mV
     - 3.9 mV
     - 4.1 mV
     - 6.8 mV
     - comparator
   * - comparator
     - supply current while toggling
     - 72 uA
     - 65 uA
     - 62 uA
     - 82 uA
     - comparator
   * - bias
     - master current
     - 40.0 uA
     - 35.8 uA
     - 36.3 uA
     - 44.7 uA
     - bias
   * - bias
     - preamp unit current (n1)
     - 10.0 uA
     - 11.1 uA
     - 8.2 uA
     - 10.4 uA
     - bias
   * - bias
     - start-up, master / constant-gm, from a 100 ns supply ramp
     - 70 / 68 ns
     - 134 / 88 ns
     - 123 / 140 ns
     - 41 / 85 ns
     - startup
   * - bias
     - ready after the supply reaches 90% of a 100 ns ramp
     - 111 ns
     - 162 ns
     - 150 ns
     - 89 ns
     - startup
   * - bias
     - ready after the end of a 1 us ramp
     - 60 ns
     - 80 ns
     - 64 ns
     - 48 ns
     - startup
   * - bias
     - supply current
     - 715 uA
     - 562 uA
     - 689 uA
     - 833 uA
     - bias
   * - bias
     - phase margin of the worst of three loops
     - 66.9 deg
     - 78.4 deg
     - 72.2 deg
     - 62.4 deg
     - stability

Over 20 fixed-seed draws at typical (bench ``matching``, the CI run on commit 48307e4), the
comparator's random offset is 0.072 LSB sigma through the fine slope, the crossing of preamp
32 has a sigma of 0.162 LSB and that of F0 against its preamp 0.308 LSB, against 0.12 and
0.20 LSB in the matching budget; earlier runs of other draws gave 0.137 to 0.188 and 0.190 to
0.338 LSB (each device added to a block ahead of the fine path gives its devices other
random numbers). Over 8 draws the calibrated range stayed within 0.929 to 1.020 of its
target, and within
0.930 to 1.032 over 8 draws at slow_cold on the tree before the last bias change (``make
calibration-draws``, ``doc/calibration_draws.txt``). Twenty draws of ``make mismatch``
(``doc/mismatch.txt``, on the tree before the ready delay's sink and the latch tilt) gave a
transistor-level INL of 0.64 to 1.83 LSB and DNL of 0.45 to 1.01 LSB, with two missing codes
in one draw.

The folder settling bench leads each hold edge by the track-and-hold's aperture delay, which
a run of the front end alone measures first (79, 62 and 30 ps at crossings 16, 32 and 48 at
typical, up to 238 ps at slow_cold), and judges each output against its response to the input
held at each instant. At slow_hot the folder settles slowest, 4.28 ns at trim code 15; on the
tree before the trim reference, at trim code 7, its time constant there was near 0.7 ns.
``make replica-sweep`` (``doc/replica_sweep.txt``) puts the replica's target at codes 16.94,
14.20, 12.56 and 19.43 at typ, slow_hot, slow_cold and fast_cold, inside the plan's 6 to 25.

Model
-----

The Python model (``bilfold/model.py``) converts a record sample by sample, one function for
each effect. The differential input passes a first-order track path with its 50 ohm source and
loses its droop over the hold, and the hold capacitors' kT/C noise is added. The sixteen fine
signals at the held input are read from a DC sweep of the fine path at the corner's trim code,
which holds the preamps, the extracted folders and their mirrors, so the fold shape and the
pair and mirror offsets of the sweep (systematic ones with nominal devices, random ones in a
mismatch draw) are in the model as simulated. A fraction of the previous sample's fine signals
is left at the strobe. Each fine comparator reads 1 when its signal, with its noise, exceeds
its offset, and the four coarse comparators compare the held input with positions 8, 24, 40
and 56. The encoder's equations (Operation) give the code, clamped to 0 to 63. The noise is
drawn from numpy's ``default_rng`` with the fixed seed 59.

The ``model`` bench builds the parameters at each corner from its own block runs, one after
the other, and nothing is kept between runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - typ
     - slow_hot
   * - trim code
     - the trim search after a 100 ns supply ramp (calibration deck)
     - 19
     - 7
   * - fine signals
     - DC sweep of the fine path at that code over 0.6 us, from -36 to +36 LSB
     - mean slope at a crossing 13.3 uA/LSB
     - 7.7 uA/LSB
   * - track bandwidth
     - first-order fit to the held difference after a 0.2 V step early in a track phase, in the
       ``track_hold`` bench's circuit with its 50 ohm source and twenty preamp loads a side
     - 1067 MHz
     - 673 MHz
   * - droop
     - the same run, the held difference's change from 0.4 ns after the hold edge to its end
     - 1009 ppm
     - 865 ppm
   * - kT/C noise
     - .noise across one hold capacitor in track, integrated to 1 THz, times the square root of 2
     - 0.0081 LSB rms
     - 0.0088 LSB rms
   * - comparator offset
     - ``comparator`` bench, systematic, every channel and coarse comparator
     - -0.10 uA
     - -0.10 uA
   * - comparator noise
     - .noise of one comparator at the sweep's common current (98 and
       62 uA), latch in reset, input-referred and integrated up to
       1 / (2 x decision time)
     - 0.012 LSB rms
     - 0.017 LSB rms
   * - settling residual
     - the fine path behind an ideal hold of 14 samples of the bin 59 record, read at each strobe
       2.5 ns after the hold edge
     - -0.0087
     - 0.0011

Both noise figures are estimates, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The .noise deck of the track-and-hold holds the switch gates at 0.9 vdd
above the input, since a DC operating point cannot hold the floating bootstrap capacitor. The
settling fit also takes out a shift of the sampling instant (7 and
34 ps) and the sweep's own lag, which no figure of a coherent record
sees. What the fit leaves at the channels within 2 LSB of their crossing,
0.07 LSB rms at typical and 0.12 at slow_hot, is
not in the model; as an uncorrelated error it would take about 0.2 and
0.6 dB off the SNDR.

Model figures (bench ``model``, the CI run on commit 48307e4):

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - SNDR
     - 128 samples, bin 59, -0.5 dBFS, with noise
     - 37.3 dB
     - 36.7 dB
     - 37.7 dB
     - 37.2 dB
     - 33 dB or more
   * - SFDR
     - same record
     - 49.0 dB
     - 46.2 dB
     - 50.2 dB
     - 46.7 dB
     - 45 dB or more (stretch)
   * - SNDR with the noise off
     - same record
     - 37.2 dB
     - 36.6 dB
     - 37.7 dB
     - 37.2 dB
     -
   * - INL, DNL with nominal devices
     - static sweep through the model
     - 0.054, 0.040 LSB
     - 0.275, 0.145 LSB
     - 0.054, 0.045 LSB
     - 0.063, 0.055 LSB
     -
   * - trim code, track bandwidth
     - model's block runs
     - 17, 1067 MHz
     - 15, 673 MHz
     - 12, 755 MHz
     - 19, 1277 MHz
     -
   * - kT/C, comparator noise
     - .noise estimates
     - 0.008, 0.012 LSB
     - 0.009, 0.017 LSB
     - 0.007, 0.008 LSB
     - 0.008, 0.012 LSB
     -

The ``inl`` bench runs one fixed-seed mismatch draw at typical: the fine path's sweep at trim
code 16 and the sixteen comparators' offsets from a +/-6 uA ramp, then the model's INL, the
worst of transitions 1 to 63 against the line through the first and the last. The encoder
counts ones, so a crossing that passes its neighbour narrows a code rather than losing it.
Over the 20 draws of the CI run on commit 48307e4 the model's INL is 0.75 to 1.29 LSB against
the specification's 1.0, with 10 draws over and draw 11 the worst, a DNL of 0.46 to 1.17 LSB,
and no code missing. The transistor-level reading of the same sweeps and offsets gives 0.75
to 1.29 LSB. The draws of the tree before the trim reference, whose bias held other devices,
gave 0.56 to 1.69 LSB, and those of the extraction before its parallel units were merged (a
``signoff sim`` run) 0.66 to 1.82 LSB. The preamp crossings and the interpolator mirror's offsets set it,
and the per-channel offset trim of the plan is not built.

The ``sine`` bench starts the model's block runs in a second process beside the whole
converter's deck, and prints ``model_gap_db``, the difference between the model's SNDR with
its noise off on the record's own sampling instants and the record's SNDR, failing if the two
searches found different trim codes. In the CI run on commit 48307e4 the model gave 37.16 dB
on the record's instants against the transistors' 37.21 dB, a gap of 0.06 dB against the
1.5 dB allowed, both at trim code 17.

Logic
-----

The logic is checked in Icarus by ``benches/logic_bench.sv``, a self-checking testbench around
a model of the front end written from the encoder's equations (Operation). It drives every code
0 to 63 and the folds beyond both ends, coarse decisions that err by up to 8 LSB (which the
synchronisation by c0 must correct exactly), one thermometer bubble at each of F1 to F15 (a
wrong fine decision moves the code by one inside its fold), and inputs out of range (code
clamped, ``under`` or ``over`` set). Each code is checked after the falling edge that brings it
and before the one that replaces it, so a code a clock early or late fails. The trim search
runs against a modelled replica with a bias delay of 0 to 4 clocks at every target code 0 to
31: the final code must equal the target, ``done`` must rise on the 32nd falling edge after the
later of reset release and ready, and the code must hold afterwards, with resets at every clock
of a search and every order of ready and reset. ``benches/reset_test.sv`` starts with every
input unknown, holds reset with the clock running, and samples the 14 output bits at both clock
edges.

The logic is implemented by ``bilfold/flow.py`` through the kit's stock OpenROAD flow for IHP
SG13G2 (``flow/config.mk``, ``flow/constraint.sdc``), with Yosys reading the SystemVerilog
through ``read_slang``, at 200 MHz. Timing is repaired at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) standard-cell corners with a 5% derate early and late, and the routed block is
timed again at each corner alone from the final database and its extracted parasitics. The
comparator decisions are constrained from the rising clock edge into the falling-edge registers,
and ``bias_ready`` is bounded into its synchroniser.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Bench
   * - checks made, failures
     - 49,974, 0
     - at least 1, none
     - logic_bench
   * - unknown outputs after reset (14 bits, 110 instants)
     - 0
     - none
     - reset_test
   * - cells, die
     - 365 (45 registers), 148.25 x 148.25 um
     -
     - flow
   * - route violations
     - 0
     - none
     - flow
   * - worst setup slack (slow corner)
     - 0.412 ns
     - 0 or more
     - flow
   * - worst hold slack (fast corner)
     - 0.119 ns
     - 0 or more
     - flow

Plots
-----

The plots are drawn by ``python3 -m bilfold.plots`` and, for the spectrum, by ``python3 -m
bilfold.spectrum``, from the run of the bench named in each caption. The spectrum, fine
signals, DNL and INL come from the CI run on commit 48307e4 (the folder from its extracted
layout), and the replica sweep from ``make replica-sweep`` (schematic, since the replica holds
no drawn block). The layout is drawn by ``layout/folder.py``.

.. figure:: sine_spectrum.png

   Spectrum of 128 samples in bin 5 at -0.5 dBFS, whole converter on transistors with its
   logic, typical corner (bench ``sine``).

.. figure:: model_spectrum.png

   Spectrum of the model's 128 samples in bin 59 at -0.5 dBFS with its noise, typical corner
   (bench ``model``, the CI run on commit 48307e4, drawn by ``python3 -m bilfold.plots``).

.. figure:: inl.png

   INL of transitions 1 to 63: the model in each of the 20 mismatch draws at typical, its worst
   draw with the transistor-level reading of the same sweep, and the transistors with nominal
   devices at the four corners (benches ``inl`` and ``dnl``).

.. figure:: fine_signals.png

   Fine signals F0 to F3 at the comparator inputs against the input, after the corner's
   trim search, typical corner (bench ``dnl``).

.. figure:: dnl.png

   DNL of codes 1 to 62 from the fine crossings plus the comparators' systematic offset, at
   the four corners (bench ``dnl``).

.. figure:: replica_sweep.png

   The replica comparator's input, 0.05 I(a) - 0.95 I(b), against the trim code at the four
   corners. The search keeps a bit while it is positive (bench ``replica_sweep``).

.. figure:: folder_layout.png

   One folder with its interpolator mirror, 128 x 98.7 um: the two mirror arrays at the
   bottom, the tails, the degenerated pairs (ABBA with dummies), and the summing sources and
   common-gate buffers at the top (``make layout``).
