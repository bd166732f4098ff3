"""Held trim bench: the trim search at one temperature, then the fine path's DC sweep at the
corner's own temperature with the code that the search found."""

import os
import sys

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


def main():
    try:
        corner = spice.Corner()
        temperature = search_temperature()
        code = calibration.searched_code(corner, temperature=temperature)
        vd, currents, offset = dnl.swept(corner, code)
        widths, missing = code_transfer(vd, currents, offset)
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {np.abs(widths).max():.4f}")
    print(f"worst_code = {int(np.argmax(np.abs(widths))) + 1}")
    print(f"missing_codes = {missing}")
    print(f"trim_code = {code}")
    print(f"search_temp_c = {temperature:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
