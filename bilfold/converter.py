"""Ramp and sine benches: the whole converter's deck run with its logic, then its figures.
The sine bench also sets the model, with its noise off, against the transistor record; the
model's block benches run in a second process beside the deck.

usage: python3 -m bilfold.converter ramp|sine"""

import os
import re
import signal
import subprocess
import sys
from pathlib import Path

from bilfold import measure, model, post, spice

ROOT = Path(__file__).resolve().parent.parent
SHARED = "benches/converter.inc"
SINE_BIN = 5
MODEL_FOLDER = "model"
MODEL_PARAMETERS = "model_parameters.npz"


def deck(corner, bench):
    """The bench's deck with the models and cells of this corner, the shared part inlined with
    a link to the compiled logic in place of its path, and the options of decks with logic."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    logic = spice.link_logic(ROOT, corner.directory)
    shared = (ROOT / SHARED).read_text().replace("$ROOT/build/rtl/bilfold_cosim.vvp", logic)
    body = [shared + spice.LOGIC_OPTIONS + "\n" if line.strip() == f".include {SHARED}" else line
            for line in lines[1:]]
    return "\n".join([lines[0], corner.includes()] + body) + "\n"



def sine_input(text):
    """Differential peak amplitude and frequency of the sine deck's vinp and vinn sources."""
    sources = {}
    for side in ("vinp", "vinn"):
        found = re.findall(rf"^{side}\s+\S+\s+0\s+sin\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise measure.RecordError(f"the sine deck has no single sine source {side}")
        sources[side] = [measure.spice_number(word) for word in found[0]]
    (_, positive, frequency), (_, negative, other) = sources["vinp"], sources["vinn"]
    if frequency != other or positive != -negative:
        raise measure.RecordError("the sine deck's two sources are not one differential sine")
    return positive - negative, frequency


def start_model_parameters(corner):
    """The model's block benches in a process of their own, in a folder of their own."""
    folder = corner.directory / MODEL_FOLDER
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    log = open(corner.directory / "model.log", "w")
    process = subprocess.Popen([sys.executable, "-m", "bilfold.model_bench", "parameters", str(folder / MODEL_PARAMETERS)],
                               cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, start_new_session=True)
    log.close()
    return process


def stop(process):
    """Ends the model's process and its ngspice runs, its own process group."""
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()


def model_gap(parameter_file, codes, instants, amplitude, frequency, trim_code):
    """Figures of the model with its noise off on the transistor record's samples. The block
    benches' own search must have found the record's trim code."""
    parameters = model.load(parameter_file)
    if parameters.trim_code != trim_code:
        raise measure.RecordError(f"the model's search found trim code {parameters.trim_code}, "
                                  f"the whole converter {trim_code}")
    gap, model_sndr, _ = model.model_gap_db(parameters, codes, instants, amplitude, frequency, SINE_BIN)
    return {"model_gap_db": gap, "model_sndr_db": model_sndr, "model_trim_code": parameters.trim_code}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def sine(corner):
    amplitude, frequency = sine_input((ROOT / "benches" / "sine.sp").read_text())
    process = start_model_parameters(corner)
    try:
        spice.run(corner, "sine", deck(corner, "sine"))
        figures, codes, instants = post.sine_record(corner.directory)
    except measure.RecordError:
        stop(process)
        raise
    (corner.directory / "sine_codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    print_figures(figures)
    if process.wait() != 0:
        raise measure.RecordError(f"the model's block benches failed, see {corner.directory / 'model.log'}")
    print_figures(model_gap(corner.directory / MODEL_FOLDER / MODEL_PARAMETERS, codes, instants, amplitude, frequency,
                            figures["final_trim"]))


def ramp(corner):
    spice.run(corner, "ramp", deck(corner, "ramp"))
    figures, codes = post.ramp(corner.directory)
    (corner.directory / "ramp_codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    print_figures(figures)


def main(argv):
    benches = {"ramp": ramp, "sine": sine}
    if len(argv) != 2 or argv[1] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        benches[argv[1]](spice.Corner())
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
