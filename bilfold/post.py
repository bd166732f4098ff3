"""Figures of the whole-converter decks."""

import os
from pathlib import Path

import numpy as np

from bilfold import measure

LSB = 0.0125
CODE_BITS = [f"v(q{bit})" for bit in range(6)]
TRIM_BITS = [f"v(trim{bit})" for bit in range(5)]
TAPS = list(range(-8, 73, 4))

# a sample taken at falling edge m is decided at the next rising edge, registered at
# edge m + 1 and coded at edge m + 2, so it is read just before edge m + 3
LATENCY_EDGES = 3
READ_BEFORE_EDGE = 1e-9

# the records start at the 87th falling edge of the bench clock, two clocks after the latest
# end of calibration (slow_cold)
FIRST_EDGE = 437.5e-9

# the logic runs in icarus and draws nothing in the simulation, so its budget
# (0.4 mA at 1.2 V) is added to the simulated power
LOGIC_BUDGET_MW = 0.48


def tap_name(position):
    return f"v(xadc.t_m{-position})" if position < 0 else f"v(xadc.t{position})"


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.RecordError("SIGNOFF_VDD is not set to a number") from None


def read_codes(columns, vdd, first_edge, count):
    """Codes of count samples, the first taken at the clock's falling edge at first_edge
    seconds. Edges are found by time, because the clock is too weak to count while the
    supply is still rising."""
    time = columns["time"]
    clock_edges = measure.edges(time, columns["v(dclk)"], vdd / 2, falling=True)
    first = int(np.searchsorted(clock_edges, first_edge))
    if first >= len(clock_edges) or clock_edges[first] - first_edge > 1e-9:
        raise measure.RecordError(f"no clock edge follows {first_edge * 1e9:.1f} ns within 1 ns")
    last = first + count - 1 + LATENCY_EDGES
    if last >= len(clock_edges):
        raise measure.RecordError(f"the record ends {last - len(clock_edges) + 1} clock edges early")
    done_at = np.interp(clock_edges[first], time, columns["v(done)"])
    if done_at < vdd / 2:
        raise measure.RecordError(f"calibration is not done at {first_edge * 1e9:.1f} ns")
    instants = clock_edges[first + LATENCY_EDGES:last + 1] - READ_BEFORE_EDGE
    bits = [columns[name] for name in CODE_BITS]
    return measure.sample_bus(time, bits, instants, vdd / 2), clock_edges[first:last + 1]


def final_trim(columns, vdd):
    bits = [columns[name] for name in TRIM_BITS]
    return int(measure.sample_bus(columns["time"], bits, [columns["time"][-1]], vdd / 2)[0])


def worst_tap_error_lsb(columns, vdd, start, stop):
    time = columns["time"]
    strobes = measure.edges(time, columns["v(xadc.strobe)"], vdd / 2, falling=False)
    strobes = strobes[(strobes >= start) & (strobes <= stop)]
    if len(strobes) == 0:
        raise measure.RecordError("no strobe edge in the window")
    top = np.interp(strobes, time, columns["v(vrt)"])
    bottom = np.interp(strobes, time, columns["v(vrb)"])
    worst = 0.0
    for position in TAPS:
        ideal = bottom + (position + 8) * (top - bottom) / 80
        error = np.abs(np.interp(strobes, time, columns[tap_name(position)]) - ideal)
        worst = max(worst, float(error.max()))
    return worst / LSB


def ramp(run_dir):
    names = ["time", "v(dclk)", "v(done)", "v(xadc.strobe)", "v(vrt)", "v(vrb)"]
    names += CODE_BITS + TRIM_BITS + [tap_name(n) for n in TAPS]
    columns = measure.read_wrdata(Path(run_dir) / "ramp.txt", names)
    vdd = supply()
    codes, clock_edges = read_codes(columns, vdd, FIRST_EDGE, 100)
    figures = measure.ramp_figures(codes)
    figures["final_trim"] = final_trim(columns, vdd)
    figures["tap_error_lsb"] = worst_tap_error_lsb(columns, vdd, clock_edges[0], clock_edges[100])
    return figures, codes


def sine(run_dir):
    figures, codes, _ = sine_record(run_dir)
    return figures, codes


def sine_record(run_dir):
    """The sine deck's figures, its codes and the clock edges at which they were sampled."""
    names = ["time", "v(dclk)", "v(done)", "i(vdd)", "i(vrt)", "i(vrb)", "v(vrt)", "v(vrb)"]
    names += CODE_BITS + TRIM_BITS
    columns = measure.read_wrdata(Path(run_dir) / "sine.txt", names)
    vdd = supply()
    count, signal_bin = 128, 5
    codes, clock_edges = read_codes(columns, vdd, FIRST_EDGE, count)
    start, stop = clock_edges[0], clock_edges[count]
    time = columns["time"]
    # ngspice gives a source's current flowing into its positive node, so the power
    # a source delivers is -v x i
    supply_mw = measure.average_power_mw(time, np.full_like(time, vdd), -columns["i(vdd)"], start, stop)
    top_mw = measure.average_power_mw(time, columns["v(vrt)"], -columns["i(vrt)"], start, stop)
    bottom_mw = measure.average_power_mw(time, columns["v(vrb)"], -columns["i(vrb)"], start, stop)
    figures = {
        "sndr_db": measure.sndr_db(codes, signal_bin),
        "analog_power_mw": supply_mw + top_mw + bottom_mw,
        "reference_power_mw": top_mw + bottom_mw,
        "final_trim": final_trim(columns, vdd),
    }
    figures["power_mw"] = figures["analog_power_mw"] + LOGIC_BUDGET_MW
    return figures, codes, clock_edges[:count]
