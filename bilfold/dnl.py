"""DNL bench: trim search at the corner, then a DC sweep of the fine path into the comparators."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

from bilfold import calibration, measure, spice

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.0125
SWEEP = 3e-6
SWEEP_SPAN = 0.45
PRINTED_CODES = list(range(1, 6)) + list(range(58, 63))


def top_level():
    spec = importlib.util.spec_from_file_location("top_level", ROOT / "cells" / "bilfold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def comparator_offset_ua(corner):
    """The comparator bench's systematic offset at this corner: I(inp) - I(inn) where out flips."""
    lines = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    deck = "\n".join([lines[0], corner.includes()] + lines[1:]) + "\n"
    log = spice.run(corner, "comparator", deck)
    found = re.findall(r"^offset_ua\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.RecordError("the comparator bench printed no single offset_ua")
    return float(found[0])


def sweep_deck(corner, code, low=-SWEEP_SPAN, high=SWEEP_SPAN, duration=SWEEP, saved=()):
    """The fine path at a fixed trim code with its input swept from low to high volts over
    duration seconds, once the bias has settled; the fine currents and any saved vectors are
    written to sweep.txt."""
    trims = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5)]
    fine_outputs = " ".join(f"c{i}" for i in range(16))
    probes = " ".join(f"i(v.xadc.vprobe_{side}{i})" for i in range(16) for side in "pn")
    return "\n".join([
        f"dc sweep of the fine path at trim code {code}",
        corner.includes(),
        ".include fine_path.spice",
        *spice.RAMPED_SUPPLY,
        *trims,
        "* comparators held in reset",
        "vstrobe strobe 0 0",
        "* 0.3 V/us, slow enough that the folders' lag of a few ns shifts every crossing alike",
        f"vd vd 0 pwl(0 {low} {spice.SETTLE} {low} {spice.SETTLE + duration} {high})",
        "ehp hp 0 vol='0.8 + v(vd)/2'",
        "ehn hn 0 vol='0.8 - v(vd)/2'",
        f"xadc hp hn strobe vrt vrb trim4 trim3 trim2 trim1 trim0 ready {fine_outputs} vdd 0 bilfold_fine_path",
        ".control",
        f"tran 1n {spice.SETTLE + duration}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt v(vd) {probes} {' '.join(saved)}".rstrip(),
        ".endc",
        ".end",
    ]) + "\n"


def fine_currents(sweep):
    """Input in volts and the sixteen fine signals, I(p) - I(n), over the sweep after the bias
    has settled."""
    after = sweep["time"] > spice.SETTLE
    currents = [(sweep[f"i(v.xadc.vprobe_p{i})"] - sweep[f"i(v.xadc.vprobe_n{i})"])[after] for i in range(16)]
    return sweep["v(vd)"][after], currents


def transitions(vd, fine_currents, offset):
    """Transition levels T1..T63 in LSB from the zero crossings of each fine signal, each moved
    by its comparator's offset in amperes (one value for all sixteen, or one each)."""
    x = np.asarray(vd) / LSB + 32
    offsets = np.broadcast_to(np.asarray(offset, dtype=float), (len(fine_currents),))
    levels = np.full(64, np.nan)
    slopes = np.full(64, np.nan)
    for index, current in enumerate(fine_currents):
        points, slope = measure.crossings(x, current)
        for point, gradient in zip(points, slope):
            code = int(round((point - index) / 16)) * 16 + index
            if not 1 <= code <= 63 or abs(point - code) > 4:
                continue
            if not np.isnan(levels[code]):
                raise measure.RecordError(f"F{index} crosses twice near code {code}")
            levels[code] = point + offsets[index] / gradient
            slopes[code] = gradient
    missing = [code for code in range(1, 64) if np.isnan(levels[code])]
    if missing:
        raise measure.RecordError(f"no crossing found for transitions {missing}")
    return levels[1:], slopes[1:]


def swept(corner, code):
    """The fine path's sweep at a fixed trim code: input in volts, the sixteen fine signals and
    the comparator's systematic offset in amperes."""
    offset = comparator_offset_ua(corner) * 1e-6
    (corner.directory / "fine_path.spice").write_text(top_level().netlist(fine_path=True))
    spice.run(corner, "sweep", sweep_deck(corner, code))
    vd, currents = fine_currents(measure.read_wrdata(corner.directory / "sweep.txt"))
    return vd, currents, offset


def figures(corner, code):
    """DNL, missing codes and slopes of the fine path swept at a fixed trim code, with the
    comparator's systematic offset at this corner; the transition of each code is written to
    dnl_codes.txt."""
    vd, currents, offset = swept(corner, code)
    levels, slopes = transitions(vd, currents, offset)
    dnl, missing = measure.dnl_from_transitions(levels)
    rows = [f"{number} {level:.5f} {width:.5f}" for number, level, width in
            zip(range(1, 64), levels, list(dnl) + [float("nan")])]
    (corner.directory / "dnl_codes.txt").write_text("code transition_lsb dnl_lsb\n" + "\n".join(rows) + "\n")
    result = {
        "dnl_lsb": float(np.abs(dnl).max()),
        "worst_code": int(np.argmax(np.abs(dnl))) + 1,
        "missing_codes": missing,
        "trim_code": code,
        "comparator_offset_ua": offset * 1e6,
        "min_slope_ua_per_lsb": float(np.abs(slopes).min() * 1e6),
    }
    for number in PRINTED_CODES:
        result[f"dnl_code{number}"] = float(dnl[number - 1])
    # code 63 has no upper edge, so its lower edge against the ideal one stands in
    result["edge_code63_lsb"] = float(levels[-1] - 63)
    return result


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        corner = spice.Corner()
        result = figures(corner, calibration.searched_code(corner))
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
