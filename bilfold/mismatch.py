"""Transistor-level INL of one mismatch draw: a DC sweep of the fine path at a fixed trim code,
and the offsets of its sixteen fine comparators from one short transient.

usage: python3 -m bilfold.mismatch                  (a command bench, one draw a run)
       python3 -m bilfold.mismatch --record RUNS FILE"""

import sys
from pathlib import Path

import numpy as np

from bilfold import dnl, measure, spice

CODE = 16
CHANNELS = 16
RAMP_UA = 8.0
RAMP = 400e-9
START = 5e-9
PERIOD = 5e-9
SAMPLE_BEFORE_EDGE = 0.5e-9


def common_currents(vd, sweep, levels_lsb):
    """Mean of I(p) and I(n) of each fine signal at its crossings, the current that its
    comparator carries at a decision."""
    x = np.asarray(vd) / dnl.LSB + 32
    after = sweep["time"] > spice.SETTLE
    common = []
    for index in range(CHANNELS):
        mean = (sweep[f"i(v.xadc.vprobe_p{index})"] + sweep[f"i(v.xadc.vprobe_n{index})"])[after] / 2
        points = [level for code, level in enumerate(levels_lsb, start=1) if code % CHANNELS == index]
        common.append(float(np.mean(np.interp(points, x, mean))))
    return common


def offset_deck(corner, vbn_cmp, common, ramp_ua=RAMP_UA, ramp=RAMP, step=10e-12):
    """Sixteen comparators fed by ideal current sinks at their own common current, whose
    difference I(inp) - I(inn) ramps from -ramp_ua to +ramp_ua over ramp seconds while they
    are strobed."""
    low, high = START, START + ramp
    lines = [
        "offsets of the sixteen fine comparators",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        f"vcmp vbn_cmp 0 {vbn_cmp:.6f}",
        "vstrobe strobe_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)",
        "rstrobe strobe_source strobe 50",
    ]
    for index, current in enumerate(common):
        down, up = current - ramp_ua * 0.5e-6, current + ramp_ua * 0.5e-6
        lines += [
            f"isinkp{index} inp{index} 0 pwl(0 {down:.6e} {low} {down:.6e} {high} {up:.6e})",
            f"isinkn{index} inn{index} 0 pwl(0 {up:.6e} {low} {up:.6e} {high} {down:.6e})",
            f"xwirep{index} inp{index} 0 cparasitic c=100f",
            f"xwiren{index} inn{index} 0 cparasitic c=100f",
            f"xcmp{index} inp{index} inn{index} strobe vbn_cmp out{index} outb{index} vdd 0 comparator",
            f"cload{index} out{index} 0 10f",
        ]
    outputs = " ".join(f"v(out{index})" for index in range(CHANNELS))
    lines += [
        ".control",
        f"tran {step:.3g} {high + 2 * PERIOD}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata offsets.txt v(strobe) {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offsets_ua(columns, vdd, channels=CHANNELS, ramp_ua=RAMP_UA, ramp=RAMP):
    """Offset of each comparator in uA: the ramp's difference at the first strobe from which its
    output stays high, less half a step. A comparator that never flips, or starts high, lies
    outside the ramp and fails the draw."""
    time = columns["time"]
    strobes = measure.edges(time, columns["v(strobe)"], vdd / 2, falling=False)
    strobes = strobes[(strobes > START) & (strobes < START + ramp)]
    if len(strobes) < 3:
        raise measure.RecordError("too few strobe edges on the ramp")
    difference = -ramp_ua + 2 * ramp_ua * (strobes - START) / ramp
    step = difference[1] - difference[0]
    reads = np.append(strobes[1:], strobes[-1] + PERIOD) - SAMPLE_BEFORE_EDGE
    found = []
    for index in range(channels):
        high = np.interp(reads, time, columns[f"v(out{index})"]) > vdd / 2
        if high[0] or not high[-1]:
            raise measure.RecordError(f"comparator {index} does not flip within +/-{ramp_ua} uA")
        first = int(np.nonzero(~high)[0][-1]) + 1
        found.append(float(difference[first] - step / 2))
    return np.array(found)


def inl_dnl(levels):
    """Endpoint INL of transitions 1 to 63, DNL of codes 1 to 62 and missing codes."""
    levels = np.asarray(levels, dtype=float)
    dnl_values, missing = measure.dnl_from_transitions(levels)
    return measure.inl_endpoint(levels), dnl_values, missing


def fine_path_draw(corner, sweep=dnl.SWEEP, ramp_ua=RAMP_UA, ramp=RAMP, step=10e-12):
    """The fine path's sweep at CODE and its comparators' offsets in uA, in this run's draw:
    the input in volts, the sixteen fine signals, the offsets and the bare transition levels.
    The sweep's duration and the offset ramp's span, length and largest time step may be
    shortened for a faster draw."""
    (corner.directory / "fine_path.spice").write_text(dnl.top_level().netlist(fine_path=True))
    spice.run(corner, "sweep", dnl.sweep_deck(corner, CODE, duration=sweep, saved=["v(xadc.vbn_cmp)"]))
    sweep = measure.read_wrdata(corner.directory / "sweep.txt", ["v(xadc.vbn_cmp)"])
    vd, currents = dnl.fine_currents(sweep)
    bare, _ = dnl.transitions(vd, currents, 0.0)
    vbn_cmp = float(sweep["v(xadc.vbn_cmp)"][-1])
    spice.run(corner, "offsets", offset_deck(corner, vbn_cmp, common_currents(vd, sweep, bare), ramp_ua, ramp, step))
    offsets = offsets_ua(measure.read_wrdata(corner.directory / "offsets.txt"), corner.vdd, CHANNELS, ramp_ua, ramp)
    return vd, currents, offsets, bare


def draw():
    corner = spice.Corner()
    vd, currents, offsets, bare = fine_path_draw(corner)
    levels, slopes = dnl.transitions(vd, currents, offsets * 1e-6)
    inl, dnl_values, missing = inl_dnl(levels)
    bare_inl, bare_dnl, bare_missing = inl_dnl(bare)
    return {
        "inl_lsb": float(np.abs(inl).max()),
        "dnl_lsb": float(np.abs(dnl_values).max()),
        "missing_codes": missing,
        "fine_inl_lsb": float(np.abs(bare_inl).max()),
        "fine_dnl_lsb": float(np.abs(bare_dnl).max()),
        "fine_missing_codes": bare_missing,
        "offset_sigma_ua": float(np.std(offsets)),
        "min_slope_ua_per_lsb": float(np.abs(slopes).min() * 1e6),
    }


def record(runs, target):
    """One line a draw from the run folders of a sampled run, failures with their reason, and
    the worst figures over the draws that converted."""
    folders = measure.sample_folders(runs)
    names = ["inl_lsb", "dnl_lsb", "missing_codes", "fine_inl_lsb", "fine_dnl_lsb", "fine_missing_codes",
             "offset_sigma_ua", "min_slope_ua_per_lsb"]
    rows, good = [], []
    for folder in folders:
        draw_file = folder / "mismatch_draw.txt"
        if draw_file.is_file():
            values = dict(line.split(" = ") for line in draw_file.read_text().splitlines())
            rows.append(f"{folder.name.rsplit('_', 1)[1]:>4} " + " ".join(f"{float(values[n]):>10.3f}" for n in names))
            good.append(values)
        else:
            failure = folder / "mismatch_failure.txt"
            reason = failure.read_text().strip() if failure.is_file() else "no record written"
            rows.append(f"{folder.name.rsplit('_', 1)[1]:>4} failed: {reason}")
    lines = ["written by python3 -m bilfold.mismatch --record (make mismatch), one line a draw",
             "draw " + " ".join(f"{n:>10.10}" for n in names), *rows]
    if good:
        worst = {n: max(float(values[n]) for values in good) for n in names}
        lines.append(f"worst of {len(good)} converted draws of {len(folders)}: "
                     + ", ".join(f"{n} {worst[n]:.3f}" for n in names[:6]))
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv):
    status = measure.record_command(argv, record, __doc__)
    if status is not None:
        return status
    directory = Path.cwd()
    try:
        corner = spice.Corner()
        directory = corner.directory
        results = draw()
    except measure.RecordError as error:
        (directory / "mismatch_failure.txt").write_text(f"{error}\n")
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = "".join(f"{name} = {value:.5g}\n" if isinstance(value, float) else f"{name} = {value}\n"
                   for name, value in results.items())
    (directory / "mismatch_draw.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
