"""Ramp and sine benches: the whole converter's deck run with its logic, then its figures.

usage: python3 -m bilfold.converter ramp|sine"""

import sys
from pathlib import Path

from bilfold import measure, post, spice

ROOT = Path(__file__).resolve().parent.parent
SHARED = "benches/converter.inc"


def deck(corner, bench):
    """The bench's deck with the models and cells of this corner, the shared part inlined with
    a link to the compiled logic in place of its path, and the options of decks with logic."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    logic = spice.link_logic(ROOT, corner.directory)
    shared = (ROOT / SHARED).read_text().replace("$ROOT/build/rtl/bilfold_cosim.vvp", logic)
    body = [shared + spice.LOGIC_OPTIONS + "\n" if line.strip() == f".include {SHARED}" else line
            for line in lines[1:]]
    return "\n".join([lines[0], corner.includes()] + body) + "\n"


def main(argv):
    benches = {"ramp": post.ramp, "sine": post.sine}
    if len(argv) != 2 or argv[1] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corner = spice.Corner()
        spice.run(corner, argv[1], deck(corner, argv[1]))
        figures, codes = benches[argv[1]](corner.directory)
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (corner.directory / f"{argv[1]}_codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
