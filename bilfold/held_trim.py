"""Held trim bench: the trim search at one temperature, then the fine path's DC sweep at the
corner's own temperature with the code that the search found.

usage: python3 -m bilfold.held_trim                  (a command bench, one corner a run)
       python3 -m bilfold.held_trim --record RUNS FILE"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from bilfold import calibration, dnl, measure, model, spice


def search_temperature():
    """The temperature of the search in C, from the corner's search_temp parameter."""
    text = os.environ.get("SIGNOFF_SEARCH_TEMP")
    if text is None:
        raise measure.RecordError("the corner sets no search_temp")
    try:
        value = float(text)
    except ValueError:
        raise measure.RecordError(f"search_temp is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise measure.RecordError(f"search_temp is not a number: {text!r}")
    return value


def code_transfer(vd, currents, offset):
    """DNL of codes 1 to 62 and the missing codes of the codes that the encoder gives over the
    sweep, with ideal coarse decisions. A fine signal that no longer crosses zero leaves its
    code out, where the zero crossings alone would find no transition at all."""
    parameters = model.Parameters(sweep_v=vd, fine_currents=np.asarray(currents), comparator_offsets=offset)
    _, widths, missing = model.inl_dnl(parameters)
    return widths, missing


RECORDED = ["search_temp_c", "run_temp_c", "trim_code", "dnl_lsb", "worst_code", "missing_codes"]


def record(runs, target):
    """One line a corner from the run folders of a held trim run, failures with their reason."""
    folders = sorted(path for path in Path(runs).iterdir() if path.is_dir()) if Path(runs).is_dir() else []
    if not folders:
        raise measure.RecordError(f"{runs}: no run folders")
    lines = ["written by python3 -m bilfold.held_trim --record (make held-trim), one line a corner",
             f"{'corner':<16} " + " ".join(f"{name:>13}" for name in RECORDED)]
    for folder in folders:
        log = folder / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
        if all(name in values for name in RECORDED):
            lines.append(f"{folder.name:<16} " + " ".join(f"{float(values[name]):>13.4g}" for name in RECORDED))
        else:
            errors = re.findall(r"^error: (.*)$", text, re.MULTILINE)
            lines.append(f"{folder.name:<16} failed: {errors[-1] if errors else 'no figures printed'}")
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv):
    status = measure.record_command(argv, record, "usage: python3 -m bilfold.held_trim [--record RUNS FILE]")
    if status is not None:
        return status
    try:
        corner = spice.Corner()
        temperature = search_temperature()
        code = calibration.searched_code(corner, temperature=temperature)
        vd, currents, offset = dnl.swept(corner, code)
        widths, missing = code_transfer(vd, currents, offset)
        run_temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(run_temperature):
            raise measure.RecordError("signoff set no corner temperature")
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {np.abs(widths).max():.4f}")
    print(f"worst_code = {int(np.argmax(np.abs(widths))) + 1}")
    print(f"missing_codes = {missing}")
    print(f"trim_code = {code}")
    print(f"search_temp_c = {temperature:g}")
    print(f"run_temp_c = {run_temperature:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
