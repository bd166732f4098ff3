"""Running ngspice decks inside a sign-off command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from bilfold.measure import RecordError

TAPS = [f"t_m{-n}" if n < 0 else f"t{n}" for n in range(-8, 73, 4)]
LADDER = "xladder vrt vrb " + " ".join(TAPS) + " vdd 0 reference_ladder"
BIAS = "xbias t_m8 t0 t64 trim4 trim3 trim2 trim1 trim0 ready vbn_pre vbp_pre vbn_tail vbp_sum vbp_cg vbn_cmp vbp_trim vdd 0 bias"


# the supply and references rise over 100 ns and the bias starts by itself; sweeps begin
# once it has settled, because its start-up latch and loops also have a dead operating point
# that a dc solution can land in
SETTLE = 400e-9
RAMPED_SUPPLY = [
    "vdd vdd 0 pwl(0 0 100n {vdd})",
    "vrt vrt 0 pwl(0 0 100n 1.05)",
    "vrb vrb 0 pwl(0 0 100n 0.55)",
]


class Corner:
    """The corner that signoff set up for this run, and where its files are."""

    def __init__(self):
        try:
            self.directory = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
        except (KeyError, ValueError) as error:
            raise RecordError(f"not run by signoff: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RecordError(f"{path}: missing")

    def includes(self, netlist=None):
        return f".include {self.header}\n.include {netlist or self.netlist}\n"

    def with_schematic(self, cell, root):
        """A copy of this run's netlist with one cell's subcircuit taken from its schematic,
        to set an extracted block against the schematic in the same run."""
        text = self.netlist.read_text()
        pattern = re.compile(rf"^\.subckt {cell}\b.*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if len(pattern.findall(text)) != 1:
            raise RecordError(f"{self.netlist}: no single subcircuit {cell}")
        schematic = (Path(root) / "cells" / f"{cell}.spice").read_text()
        path = self.directory / f"cells_schematic_{cell}.spice"
        path.write_text(pattern.sub(lambda match: schematic.rstrip("\n") + "\n", text))
        return path


# ngspice lowers trtol to 1 in any deck with XSPICE devices, which tripled the time steps of
# the whole converter; the logic only reads levels at clock edges, so the analog default of 7
# stands in the decks with the logic as in all the others
LOGIC_TRTOL = "set xtrtol=7"

# XSPICE tests the convergence of a code model's analog inputs (here the clock and the
# comparator outputs) against reltol and abstol, a current tolerance; at an input near 0 V the
# default of 1 pA asks for 1 pV, below the solver's round-off, so abstol is 0.1 nA, still far
# below the 20 nA that a comparator decides. With the larger steps, gear integration stopped
# with a time step too small and no cause while the bias started, so these decks integrate by
# the trapezoidal rule. Its plain form (xmu 0.5) rings on stiff nodes after a fast edge (the
# digital clock, the latches lifted above the supply by the strobe) until a step fails to
# converge; xmu 0.49 damps that ringing.
LOGIC_OPTIONS = ".option abstol=1e-10 method=trap xmu=0.49"


class StoppedEarly(RecordError):
    """ngspice stopped its transient with a time step too small."""


def run(corner, name, deck):
    """Writes and runs a deck in the run folder; any ngspice error, a stopped transient among
    them, fails the run."""
    path = corner.directory / f"{name}.sp"
    log = corner.directory / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.directory,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if re.search(r"timestep too small", text, re.IGNORECASE):
        raise StoppedEarly(f"{name}: timestep too small in {log}")
    if result.returncode != 0:
        raise RecordError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for label, pattern in (("an error", r"^\s*Error"),
                           ("an aborted simulation", r"simulation\(s\) aborted"),
                           ("a failed operating point", r"Transient op"),
                           ("a file it could not open", r"Unable to open"),
                           ("logic that did not load", r"mismatched XSPICE/co-simulator")):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise RecordError(f"{name}: {label} in {log}")
    return text


def link_logic(root, directory):
    """A lower-case link to the compiled logic in the run folder, because ngspice lower-cases
    the netlist, and with it the path in the co-simulation's arguments."""
    vvp = Path(root) / "build" / "rtl" / "bilfold_cosim.vvp"
    if not vvp.is_file():
        raise RecordError(f"{vvp}: missing, run make rtl")
    link = Path(directory) / "bilfold_cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    return "./bilfold_cosim.vvp"


def logic_bridges(logic, inputs, outputs):
    """adc and dac bridges of 10 ps around the logic in icarus, in the wrapper's bit order."""
    digital_in = [f"d_{net}" for net in inputs]
    digital_out = [f"d_{net}" for net in outputs]
    return "\n".join([
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]',
        f"abridge_in [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
        f"abridge_out [{' '.join(digital_out)}] [{' '.join(outputs)}] to_analog",
    ]) + "\n"


LOGIC_INPUTS = ["dclk", "reset_source", "ready", "rep"] + [f"k{i}" for i in range(4)] + [f"c{i}" for i in range(16)]
LOGIC_OUTPUTS = [f"q{i}" for i in range(6)] + ["over", "under"] + [f"trim{i}" for i in range(5)] + ["done"]
