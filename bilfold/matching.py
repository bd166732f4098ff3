"""Matching bench: one mismatch draw of the fine path near mid-scale and of a comparator.

The fine path is swept over a few LSB about code 32 at a fixed trim code. There preamp 32
compares both inputs with tap 32, so its crossing is free of ladder error, and F0 is the own
output of folder 0 alone. The comparator's offset comes from its own bench and is referred to
LSB through the slope of F0 in the same draw."""

import sys

import numpy as np

from bilfold import dnl, measure, spice

CODE = 16
CENTRE = 32
HALF_SPAN_LSB = 3
DURATION = 250e-9
PREAMP = ("v(xadc.ap_t32)", "v(xadc.an_t32)")


def crossing_near(x, y, centre, window=HALF_SPAN_LSB):
    """The one zero crossing of y(x) within window of centre, and the slope there."""
    points, slopes = measure.crossings(x, y)
    near = np.abs(points - centre) < window
    if np.count_nonzero(near) != 1:
        raise measure.RecordError(f"{np.count_nonzero(near)} crossings within {window} LSB of {centre}, expected one")
    return float(points[near][0]), float(slopes[near][0])


def fine_figures(vd, preamp_difference, fine_zero):
    """Preamp crossing and F0's crossing against it in LSB, and F0's slope."""
    x = np.asarray(vd, dtype=float) / dnl.LSB + CENTRE
    preamp, _ = crossing_near(x, preamp_difference, CENTRE)
    fine, slope = crossing_near(x, fine_zero, CENTRE)
    return {
        "preamp_offset_lsb": preamp - CENTRE,
        "folder_error_lsb": fine - preamp,
        "fine_slope_ua_per_lsb": abs(slope) * 1e6,
    }


def comparator_figures(offset_ua, slope_ua_per_lsb):
    """The comparator's offset in LSB through the fine slope."""
    if not slope_ua_per_lsb > 0:
        raise measure.RecordError("F0 has no slope at its crossing")
    return {"comparator_offset_ua": offset_ua, "comparator_offset_lsb": offset_ua / slope_ua_per_lsb}


def show(results):
    for name, value in results.items():
        print(f"{name} = {value:.5g}", flush=True)


def main():
    try:
        corner = spice.Corner()
        (corner.directory / "fine_path.spice").write_text(dnl.top_level().netlist(fine_path=True))
        span = HALF_SPAN_LSB * dnl.LSB
        deck = dnl.sweep_deck(corner, CODE, -span, span, DURATION, saved=PREAMP)
        spice.run(corner, "sweep", deck)
        sweep = measure.read_wrdata(corner.directory / "sweep.txt", list(PREAMP))
        vd, currents = dnl.fine_currents(sweep)
        after = sweep["time"] > spice.SETTLE
        fine = fine_figures(vd, (sweep[PREAMP[0]] - sweep[PREAMP[1]])[after], currents[0])
        show(fine)
        show(comparator_figures(dnl.comparator_offset_ua(corner), fine["fine_slope_ua_per_lsb"]))
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
