"""Calibration bench: bias, replica, comparator and trim search from a supply ramp."""

import re
import sys
from pathlib import Path

import numpy as np

from bilfold import measure, spice

ROOT = Path(__file__).resolve().parent.parent
RAMP = 1e-6
SHORT_RAMP = 100e-9
RESET_RELEASE = 200e-9
SEARCH = 450e-9
FOLD_SPACING = 0.2
TRIM_BITS = [f"v(trim{bit})" for bit in range(5)]


def calibration_deck(corner, ramp=RAMP, temperature=None):
    """The trim search in a transient, with the supply rising from 0 over ramp and reset
    released at 200 ns, before the bias can be ready, at the corner's temperature or the one
    given (C). The references come from the bench and stand from the start."""
    sources = [
        f"vdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
        "vrt vrt 0 1.05",
        "vrb vrb 0 0.55",
    ]
    stop = max(ramp, RESET_RELEASE) + SEARCH
    idle = " ".join(f"k{i}" for i in range(4)) + " " + " ".join(f"c{i}" for i in range(16))
    return "\n".join([
        "trim search of the bias against the replica",
        corner.includes(),
        *([] if temperature is None else [f".temp {temperature:g}"]),
        *sources,
        "vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)",
        "rclk clk_source clk 50",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {{vdd}})",
        spice.LADDER,
        spice.BIAS,
        "xclock clk ready track bottom strobe dclk vdd 0 clock_generator",
        "xreplica t40 t24 t32 vbn_pre vbp_pre vbp_trim trim4 trim3 trim2 trim1 trim0 rpp rpn vdd 0 replica",
        "xcmpr rpp rpn strobe done vbn_pre rep repb vdd 0 replica_comparator",
        "* the fine and coarse decisions are idle in this bench",
        "vidle idle 0 0",
        *[f"ridle_{net} {net} idle 1" for net in idle.split()],
        spice.logic_bridges(spice.link_logic(ROOT, corner.directory), spice.LOGIC_INPUTS, spice.LOGIC_OUTPUTS),
        spice.LOGIC_OPTIONS,
        ".control",
        spice.LOGIC_TRTOL,
        f"tran 100p {stop}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata calibration.txt v(dclk) v(ready) v(reset_source) v(done) " + " ".join(TRIM_BITS),
        ".endc",
        ".end",
    ]) + "\n"


def settle(columns, vdd):
    """Final code, and clocks from the later of reset release and ready to the last trim change."""
    time = columns["time"]
    threshold = vdd / 2
    releases = measure.edges(time, columns["v(reset_source)"], threshold, falling=False)
    readies = measure.edges(time, columns["v(ready)"], threshold, falling=False)
    if len(releases) == 0:
        raise measure.RecordError("reset is never released")
    if len(readies) == 0:
        raise measure.RecordError("the bias never signals ready")
    if columns["v(done)"][-1] < threshold:
        raise measure.RecordError("the search never raises done")
    start = max(releases[-1], readies[-1])
    changes = []
    for name in TRIM_BITS:
        changes += list(measure.edges(time, columns[name], threshold, True))
        changes += list(measure.edges(time, columns[name], threshold, False))
    if not changes:
        raise measure.RecordError("the trim code never changes")
    final_change = max(changes)
    clocks = measure.edges(time, columns["v(dclk)"], threshold, falling=True)
    settle_clocks = int(np.count_nonzero((clocks > start) & (clocks <= final_change + 20e-12)))
    code = int(measure.sample_bus(time, [columns[n] for n in TRIM_BITS], [time[-1]], threshold)[0])
    return {
        "settle_clocks": settle_clocks,
        "final_code": code,
        "ready_ns": float(readies[-1] * 1e9),
        "reset_release_ns": float(releases[-1] * 1e9),
    }


SWEEP = 1.5e-6
SWEEP_TOP = 0.3


def range_deck(corner, code):
    """The replica's input swept slowly about tap 32 at a fixed trim code, into its comparator
    held in reset; the sweep starts once the bias has settled. The ammeters read the pair's
    own drain currents, I(a) and I(b), in the comparator's ratio loads."""
    trims = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5)]
    return "\n".join([
        f"linear range of the replica at trim code {code}",
        corner.includes(),
        *spice.RAMPED_SUPPLY,
        *trims,
        spice.LADDER,
        spice.BIAS,
        "* the replica's inputs are swept about tap 32 in place of taps 40 and 24",
        f"vd vd 0 pwl(0 0 {spice.SETTLE} 0 {spice.SETTLE + SWEEP} {SWEEP_TOP})",
        "ein40 in40 0 vol='v(t32) + v(vd)/2'",
        "ein24 in24 0 vol='v(t32) - v(vd)/2'",
        "xreplica in40 in24 t32 vbn_pre vbp_pre vbp_trim trim4 trim3 trim2 trim1 trim0 mirror_p mirror_n vdd 0 replica",
        "vsink_p comparator_p mirror_p 0",
        "vsink_n comparator_n mirror_n 0",
        "vstrobe strobe 0 0",
        "xcmpr comparator_p comparator_n strobe 0 vbn_pre rep repb vdd 0 replica_comparator",
        ".control",
        f"tran 1n {spice.SETTLE + SWEEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata range.txt v(vd) i(vsink_p) i(vsink_n)",
        ".endc",
        ".end",
    ]) + "\n"


def range_ratio(columns):
    """Linear range (twice the input at which the pair reaches 90%, I(a) = 0.95 (I(a) + I(b)))
    over the fold spacing."""
    after = columns["time"] > spice.SETTLE
    vd = columns["v(vd)"][after]
    difference = (0.05 * columns["i(vsink_p)"] - 0.95 * columns["i(vsink_n)"])[after]
    points, slopes = measure.crossings(vd, difference)
    rising = points[slopes > 0]
    if len(rising) != 1:
        raise measure.RecordError(f"{len(rising)} points where the pair reaches 90%, expected one")
    return float(2 * rising[0] / FOLD_SPACING), float(rising[0])


def searched_code(corner, temperature=None):
    """The code that the trim search finds at this corner after a 100 ns supply ramp, at the
    corner's temperature or the one given (C)."""
    spice.run(corner, "calibration", calibration_deck(corner, ramp=SHORT_RAMP, temperature=temperature))
    columns = measure.read_wrdata(corner.directory / "calibration.txt",
                                  ["time", "v(dclk)", "v(ready)", "v(reset_source)", "v(done)"] + TRIM_BITS)
    return settle(columns, corner.vdd)["final_code"]


RECORDED = ["final_code", "settle_clocks", "range_ratio"]


def record(runs, target):
    """One line a draw from the run folders of a sampled calibration run, failures with their
    reason, and the range of each figure over the draws that finished."""
    folders = measure.sample_folders(runs)
    lines = ["written by python3 -m bilfold.calibration --record (make calibration-draws), one line a draw",
             "draw " + " ".join(f"{name:>13}" for name in RECORDED)]
    finished = []
    for folder in folders:
        log = folder / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
        number = folder.name.rsplit("_", 1)[1]
        if all(name in values for name in RECORDED):
            lines.append(f"{number:>4} " + " ".join(f"{float(values[name]):>13.4g}" for name in RECORDED))
            finished.append(values)
        else:
            errors = re.findall(r"^error: (.*)$", text, re.MULTILINE)
            lines.append(f"{number:>4} failed: {errors[-1] if errors else 'no figures printed'}")
    for name in RECORDED:
        if finished:
            numbers = [float(values[name]) for values in finished]
            lines.append(f"{name} over {len(finished)} of {len(folders)} draws: {min(numbers):.4g} to {max(numbers):.4g}")
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv):
    status = measure.record_command(argv, record, "usage: python3 -m bilfold.calibration [--record RUNS FILE]")
    if status is not None:
        return status
    try:
        corner = spice.Corner()
        # a mismatch draw is judged on its range alone, which the short supply ramp serves
        ramp = RAMP if corner.seed is None else SHORT_RAMP
        spice.run(corner, "calibration", calibration_deck(corner, ramp=ramp))
        columns = measure.read_wrdata(corner.directory / "calibration.txt",
                                      ["time", "v(dclk)", "v(ready)", "v(reset_source)", "v(done)"] + TRIM_BITS)
        figures = settle(columns, corner.vdd)
        spice.run(corner, "range", range_deck(corner, figures["final_code"]))
        sweep = measure.read_wrdata(corner.directory / "range.txt", ["time", "v(vd)", "i(vsink_p)", "i(vsink_n)"])
        figures["range_ratio"], x90 = range_ratio(sweep)
        figures["x90_mv"] = x90 * 1e3
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
