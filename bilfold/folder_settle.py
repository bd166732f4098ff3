"""Folder settling bench: folder 0 behind the track-and-hold and all twenty preamps, driven by a
full-scale sine in bin 59 of 128 that passes one LSB above one of the folder's crossings,
rising, at the hold edge, at the trim code that the corner's own search finds. The clock then
stays low, so the held sample's final response is read at the end of the run, settling is
timed against it, and the one-LSB offset gives each output's slope."""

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
STOP = 28e-9
FINAL_AT = 27.9e-9
OFFSET_LSB = 1.0
STROBE_AFTER = 2.5e-9
OUTPUTS = ["own4", "own3", "own2", "own1", "prev1", "prev2", "prev3"]
HOLD_EDGE = 22.525e-9
PROBES = [f"i(vsense_{output}{side})" for output in OUTPUTS for side in "pn"]


def phase_degrees(level, instant):
    """Phase of vd = AMPLITUDE sin(2 pi f t + phase) that passes level rising at instant."""
    angle = np.arcsin(level / AMPLITUDE) - 2 * np.pi * FREQUENCY * instant
    return float(np.degrees(angle) % 360)


def settle_time(time, current, final, tolerance, start, stop):
    """Time after start at which current last lies outside final +/- tolerance, up to stop."""
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(current[window] - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return float(time[window][outside[-1]] - start)


def deck(corner, code, crossing):
    level = (crossing - 32 + OFFSET_LSB) * LSB
    phase = phase_degrees(level, HOLD_EDGE)
    trims = [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5)]
    return "\n".join([
        f"folder settling one LSB above crossing {crossing}, bin 59 sine, trim code {code}",
        corner.includes(),
        f".include {CIRCUIT}",
        spice.bias_nodeset(),
        f"vinp inp_source 0 sin(0.8 {AMPLITUDE / 2} {FREQUENCY:.6e} 0 0 {phase:.4f})",
        f"vinn inn_source 0 sin(0.8 {-AMPLITUDE / 2} {FREQUENCY:.6e} 0 0 {phase:.4f})",
        *trims,
        ".control",
        f"save v(ready) {' '.join(PROBES)}",
        f"tran 10p {STOP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata settle_{crossing}.txt v(ready) {' '.join(PROBES)}",
        ".endc",
        ".end",
    ]) + "\n"


def settle(columns, vdd):
    """Worst settling time over the folder's outputs, and each output's residual at the strobe
    in LSB, from a held sample one LSB past a crossing."""
    time = columns["time"]
    if columns["v(ready)"][time >= HOLD_EDGE - 2e-9].min() < vdd / 2:
        raise measure.RecordError("the bias is not ready during the hold, so the folder is not biased")
    worst, residuals = 0.0, {}
    for output in OUTPUTS:
        difference = columns[f"i(vsense_{output}p)"] - columns[f"i(vsense_{output}n)"]
        final = float(np.interp(FINAL_AT, time, difference))
        slope = final / OFFSET_LSB
        if abs(slope) < 1e-9:
            raise measure.RecordError(f"{output} does not move with the input")
        worst = max(worst, settle_time(time, difference, final, 0.25 * abs(slope),
                                       HOLD_EDGE, HOLD_EDGE + STROBE_AFTER))
        at_strobe = float(np.interp(HOLD_EDGE + STROBE_AFTER, time, difference))
        residuals[output] = (at_strobe - final) / slope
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
            columns = measure.read_wrdata(corner.directory / f"settle_{crossing}.txt", ["time", "v(ready)"] + PROBES)
            settle_s, residuals = settle(columns, corner.vdd)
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
