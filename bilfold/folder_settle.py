"""Folder settling bench: folder 0 behind the track-and-hold and all twenty preamps, driven by a
full-scale sine in bin 59 of 128 whose steepest part passes one of the folder's crossings at
the hold edge, at the trim code that the corner's own search finds. The clock then stays low,
so the held sample's final response is read at the end of the run and settling is timed
against it."""

import sys
from pathlib import Path

import numpy as np

from bilfold import calibration, measure, post, spice

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "folder_settle.inc"
LSB = 0.0125
AMPLITUDE = 0.4
FREQUENCY = 59 / 128 * 200e6
CROSSINGS = (16, 32, 48)
STOP = 30e-9
STROBE_AFTER = 2.5e-9
OUTPUTS = post.FOLDER_OUTPUTS
PROBES = [f"i(vsense_{output}{side})" for output in OUTPUTS for side in "pn"]


def phase_degrees(level, instant):
    """Phase of vd = AMPLITUDE sin(2 pi f t + phase) that passes level rising at instant."""
    angle = np.arcsin(level / AMPLITUDE) - 2 * np.pi * FREQUENCY * instant
    return float(np.degrees(angle) % 360)


def deck(corner, code, crossing):
    level = (crossing - 32) * LSB
    phase = phase_degrees(level, post.HOLD_EDGE)
    trims = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5)]
    runs = []
    for name, offset in (("final", 0.0), ("slope", LSB)):
        runs += [
            f"alterparam offset={offset}",
            "reset",
            f"tran 10p {STOP}",
            f"wrdata settle_{crossing}_{name}.txt v(ready) {' '.join(PROBES)}",
        ]
    return "\n".join([
        f"folder settling at crossing {crossing}, bin 59 sine, trim code {code}",
        corner.includes(),
        f".include {CIRCUIT}",
        spice.bias_nodeset(),
        "* the slope run adds one LSB to the input",
        ".param offset=0",
        f"vinp inp_source 0 sin({{0.8 + offset/2}} {AMPLITUDE / 2} {FREQUENCY:.6e} 0 0 {phase:.4f})",
        f"vinn inn_source 0 sin({{0.8 - offset/2}} {-AMPLITUDE / 2} {FREQUENCY:.6e} 0 0 {phase:.4f})",
        *trims,
        ".control",
        f"save v(ready) {' '.join(PROBES)}",
        "set wr_singlescale",
        "set wr_vecnames",
        *runs,
        ".endc",
        ".end",
    ]) + "\n"


def settle(final, shifted, vdd):
    """Worst settling time over the folder's outputs, and each output's residual at the strobe
    in LSB, from the run and its one-LSB-higher copy."""
    time = final["time"]
    if final["v(ready)"][time >= post.HOLD_EDGE - 2e-9].min() < vdd / 2:
        raise measure.RecordError("the bias is not ready during the hold, so the folder is not biased")
    worst, residuals = 0.0, {}
    for output in OUTPUTS:
        def difference(columns):
            return columns[f"i(vsense_{output}p)"] - columns[f"i(vsense_{output}n)"]
        level = float(np.interp(post.FINAL_AT, time, difference(final)))
        slope = float(np.interp(post.FINAL_AT, shifted["time"], difference(shifted))) - level
        if abs(slope) < 1e-9:
            raise measure.RecordError(f"{output} does not move with the input")
        worst = max(worst, post.settle_time(time, difference(final), level, 0.25 * abs(slope),
                                            post.HOLD_EDGE, post.HOLD_EDGE + STROBE_AFTER))
        at_strobe = float(np.interp(post.HOLD_EDGE + STROBE_AFTER, time, difference(final)))
        residuals[output] = (at_strobe - level) / slope
    return worst, residuals


def main():
    figures = {}
    try:
        corner = spice.Corner()
        spice.run(corner, "calibration", calibration.calibration_deck(corner, ramp=100e-9))
        columns = measure.read_wrdata(corner.directory / "calibration.txt",
                                      ["time", "v(dclk)", "v(ready)", "v(reset_source)", "v(done)"]
                                      + calibration.TRIM_BITS)
        code = calibration.settle(columns, corner.vdd)["final_code"]
        figures["trim_code"] = code
        worst = 0.0
        for crossing in CROSSINGS:
            spice.run(corner, f"settle_{crossing}", deck(corner, code, crossing))
            names = ["time", "v(ready)"] + PROBES
            final = measure.read_wrdata(corner.directory / f"settle_{crossing}_final.txt", names)
            shifted = measure.read_wrdata(corner.directory / f"settle_{crossing}_slope.txt", names)
            settle_s, residuals = settle(final, shifted, corner.vdd)
            worst = max(worst, settle_s)
            figures[f"settle_n{crossing}_ns"] = settle_s * 1e9
            figures[f"own4_at_strobe_n{crossing}_lsb"] = residuals["own4"]
        figures["settle_ns"] = worst * 1e9
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
