"""Folder settling bench: folder 0 behind the track-and-hold and all twenty preamps, at the trim
code that the corner's own search finds, driven by a full-scale sine in bin 59 of 128. The
clock is built so that the input is held about one LSB above one of the folder's crossings,
rising and near its steepest part, and the hold then lasts 7.5 ns, so the held sample's final
response is read at its end. Each output's slope comes from that final response and the held
input, and settling is timed against the response to the input held at each instant, since the
held input still moves during a hold this long (the preamps' input devices return charge to
the hold capacitors as their nodes relax).

The track-and-hold samples later than the clock source's hold edge, by its clock generator's
chain and its switch's turn-off, more so at the slow corners. A short run of the front end
alone measures that delay at each crossing first, and the hold edges lead by it."""

import sys
from pathlib import Path

import numpy as np

from bilfold import calibration, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "folder_settle.inc"
LSB = 0.0125
AMPLITUDE = 0.4
FREQUENCY = 59 / 128 * 200e6
CROSSINGS = (16, 32, 48)
SETTLE = 400e-9
CYCLES_BEFORE = 4
HALF = 2.5e-9
EDGE = 50e-12
HOLD = 7.5e-9
FINAL_BEFORE_END = 0.1e-9
OFFSET_LSB = 1.0
# the held input must stay in the fold's linear range, where each output's slope is taken
GUARD_LSB = 4.0
# no turn-off of the sampling switch comes near this; a larger delay is a hold that failed
LONGEST_APERTURE = 0.5e-9
STROBE_AFTER = 2.5e-9
# largest time step; the exit from the settling band is interpolated between steps
STEP = 100e-12
OUTPUTS = ["own4", "own3", "own2", "own1", "prev1", "prev2", "prev3"]
PROBES = [f"i(vsense_{output}{side})" for output in OUTPUTS for side in "pn"]


def hold_edges(start=SETTLE, leads=None):
    """Times at which the sine passes OFFSET_LSB above each crossing, rising, each at least
    CYCLES_BEFORE clock cycles after the previous hold has ended, less each crossing's lead."""
    omega = 2 * np.pi * FREQUENCY
    edges, earliest = [], start + 2 * HALF * CYCLES_BEFORE
    for crossing in CROSSINGS:
        angle = np.arcsin((crossing - 32 + OFFSET_LSB) * LSB / AMPLITUDE)
        turns = np.ceil((omega * earliest - angle) / (2 * np.pi))
        edge = (angle + 2 * np.pi * turns) / omega
        edges.append(float(edge))
        earliest = edge + HOLD + 2 * HALF * CYCLES_BEFORE
    return [edge - lead for edge, lead in zip(edges, leads or [0.0] * len(edges))]


def clock_source(edges):
    """High (track) while idle; before each hold edge, CYCLES_BEFORE cycles of 5 ns whose last
    falling edge is centred on the hold edge and stays low for HOLD."""
    points = [(0.0, "{vdd}")]
    for edge in edges:
        for cycle in range(CYCLES_BEFORE):
            fall = edge - 2 * HALF * (CYCLES_BEFORE - 1 - cycle)
            rise = fall + (HOLD if cycle == CYCLES_BEFORE - 1 else HALF)
            points += [(fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, "0"),
                       (rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}")]
    text = " ".join(f"{time:.6e} {level}" for time, level in points)
    return f"vclk clk_source 0 pwl({text})"


def settle_time(time, current, final, tolerance, start, stop):
    """Time after start at which current last leaves final +/- tolerance for good, up to stop,
    interpolated between the time points on either side of that exit."""
    window = (time >= start) & (time <= stop)
    times, error = time[window], np.abs(current[window] - final)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return float(times[last] - start)
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def held_input(columns):
    return (columns["v(hp)"] - columns["v(hn)"]) / LSB + 32


def held_response(columns, edge, crossing):
    """The held input in LSB, read just before the hold ends, and each output's current with
    its final value and its slope about the crossing."""
    time = columns["time"]
    final_at = edge + HOLD - FINAL_BEFORE_END
    held = float(np.interp(final_at, time, held_input(columns)))
    if abs(held - crossing - OFFSET_LSB) > GUARD_LSB:
        raise measure.RecordError(f"the held input lies at {held:.2f} LSB, far from crossing {crossing}")
    outputs = {}
    for output in OUTPUTS:
        difference = columns[f"i(vsense_{output}p)"] - columns[f"i(vsense_{output}n)"]
        final = float(np.interp(final_at, time, difference))
        slope = final / (held - crossing)
        if abs(slope) < 1e-9:
            raise measure.RecordError(f"{output} does not move with the input")
        outputs[output] = difference, final, slope
    return held, outputs


def apparent_crossings(columns, edges):
    """Where each output would put its crossing if read at the strobe, in LSB of the input,
    for each hold edge: the held input less the output at the strobe over its own slope."""
    time, found = columns["time"], {}
    for crossing, edge in zip(CROSSINGS, edges):
        _, outputs = held_response(columns, edge, crossing)
        held = float(np.interp(edge + STROBE_AFTER, time, held_input(columns)))
        for output, (difference, _, slope) in outputs.items():
            at_strobe = float(np.interp(edge + STROBE_AFTER, time, difference))
            found[(crossing, output)] = held - at_strobe / slope
    return found


def crossing_shift(extracted, schematic):
    """Largest distance between the two sets of apparent crossings, in LSB."""
    if set(extracted) != set(schematic) or not extracted:
        raise measure.RecordError("the extracted and schematic runs hold different crossings")
    return max(abs(extracted[key] - schematic[key]) for key in extracted)


def deck(corner, code, edges, netlist=None, record="settle.txt", sections=("front", "folder")):
    trims = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5)]
    probes = PROBES if "folder" in sections else []
    title = "folder settling" if "folder" in sections else "track-and-hold aperture"
    return "\n".join([
        f"{title} at crossings {', '.join(str(c) for c in CROSSINGS)}, bin 59 sine, trim code {code}",
        corner.includes(netlist),
        *[f".lib {CIRCUIT} {section}" for section in sections],
        "* the supply rises over 100 ns and the bias starts by itself, as in the converter",
        "vdd vdd 0 pwl(0 0 100n {vdd})",
        clock_source(edges),
        f"vinp inp_source 0 sin(0.8 {AMPLITUDE / 2} {FREQUENCY:.6e})",
        f"vinn inn_source 0 sin(0.8 {-AMPLITUDE / 2} {FREQUENCY:.6e})",
        *trims,
        ".control",
        f"save v(ready) v(hp) v(hn) {' '.join(probes)}",
        f"tran {STEP:.0e} {edges[-1] + HOLD:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {record} v(ready) v(hp) v(hn) {' '.join(probes)}",
        ".endc",
        ".end",
    ]) + "\n"


def check_ready(columns, edge, vdd):
    if columns["v(ready)"][columns["time"] >= edge - 2e-9].min() < vdd / 2:
        raise measure.RecordError("the bias is not ready during the hold, so the folder is not biased")


def aperture_delays(columns, edges, vdd):
    """Time from each hold edge of the clock source to the instant at which the ideal sine had
    the value that is held just before the hold ends."""
    omega = 2 * np.pi * FREQUENCY
    delays = []
    for edge in edges:
        check_ready(columns, edge, vdd)
        final_at = edge + HOLD - FINAL_BEFORE_END
        held = (float(np.interp(final_at, columns["time"], held_input(columns))) - 32) * LSB
        if abs(held) >= AMPLITUDE:
            raise measure.RecordError(f"the held input of {held:.3f} V lies beyond the sine")
        angle = np.arcsin(held / AMPLITUDE)
        turns = np.round((omega * edge - angle) / (2 * np.pi))
        delay = float((angle + 2 * np.pi * turns) / omega - edge)
        if abs(delay) > LONGEST_APERTURE:
            raise measure.RecordError(f"the input held after the edge at {edge * 1e9:.3f} ns is the sine's "
                                      f"{delay * 1e12:.0f} ps away, so it was not held there")
        delays.append(delay)
    return delays


def measured_aperture(path, edges, vdd):
    columns = measure.read_wrdata(path, ["time", "v(ready)", "v(hp)", "v(hn)"])
    if columns["time"][-1] < edges[-1] + HOLD - FINAL_BEFORE_END:
        raise measure.RecordError(f"{path}: ends before the last hold")
    return aperture_delays(columns, edges, vdd)


def settle(columns, edge, crossing, vdd):
    """Worst settling time over the folder's outputs after one hold edge, and each output's
    residual at the strobe in LSB, against its response to the input held at each instant."""
    time = columns["time"]
    check_ready(columns, edge, vdd)
    held, outputs = held_response(columns, edge, crossing)
    drift = held_input(columns) - held

    # an output still outside the band at the strobe is followed to the end of the hold; cut at
    # the strobe, it read as settled just before the strobe
    end = edge + HOLD - FINAL_BEFORE_END
    worst, residuals = 0.0, {}
    for output, (difference, final, slope) in outputs.items():
        error = difference - slope * drift
        worst = max(worst, settle_time(time, error, final, 0.25 * abs(slope), edge, end))
        at_strobe = float(np.interp(edge + STROBE_AFTER, time, error))
        residuals[output] = (at_strobe - final) / slope
    return worst, residuals


def main():
    figures = {}
    try:
        corner = spice.Corner()
        code = calibration.searched_code(corner)
        figures["trim_code"] = code

        nominal = hold_edges()
        spice.run(corner, "aperture", deck(corner, code, nominal, record="aperture.txt", sections=("front",)))
        leads = measured_aperture(corner.directory / "aperture.txt", nominal, corner.vdd)
        for crossing, lead in zip(CROSSINGS, leads):
            figures[f"aperture_n{crossing}_ps"] = lead * 1e12
        edges = hold_edges(leads=leads)

        spice.run(corner, "settle", deck(corner, code, edges))
        columns = measure.read_wrdata(corner.directory / "settle.txt", ["time", "v(ready)", "v(hp)", "v(hn)"] + PROBES)
        worst = 0.0
        for crossing, edge in zip(CROSSINGS, edges):
            settle_s, residuals = settle(columns, edge, crossing, corner.vdd)
            worst = max(worst, settle_s)
            figures[f"settle_n{crossing}_ns"] = settle_s * 1e9
            figures[f"own4_at_strobe_n{crossing}_lsb"] = residuals["own4"]
            figures[f"held_n{crossing}_lsb"] = held_response(columns, edge, crossing)[0] - crossing
        figures["settle_ns"] = worst * 1e9

        spice.run(corner, "settle_schematic", deck(corner, code, edges, corner.with_schematic("folder", ROOT),
                                                  "settle_schematic.txt"))
        schematic = measure.read_wrdata(corner.directory / "settle_schematic.txt",
                                        ["time", "v(ready)", "v(hp)", "v(hn)"] + PROBES)
        figures["schematic_settle_ns"] = 1e9 * max(
            settle(schematic, edge, crossing, corner.vdd)[0] for crossing, edge in zip(CROSSINGS, edges))
        figures["crossing_shift_lsb"] = crossing_shift(apparent_crossings(columns, edges),
                                                       apparent_crossings(schematic, edges))
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
