"""Logic benches in Icarus: the self-checking bench around the front end's model, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

from bilfold.measure import RecordError

ROOT = Path(__file__).resolve().parent.parent
USAGE = "usage: python3 -m bilfold.logic logic_bench|reset_test"

# figures that each bench prints, and the lines that its count figure lists one by one
BENCHES = {
    "logic_bench": {"figures": ["checks", "failures"], "listed": "failure", "count": "failures"},
    "reset_test": {"figures": ["checked_instants", "unknown_outputs"], "listed": "unknown", "count": "unknown_outputs"},
}

FIGURE = re.compile(r"^(\w+) = (.*)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ ")


def sources(bench, root=ROOT):
    """The bench's source and every file of the RTL."""
    bench_source = root / "benches" / f"{bench}.sv"
    rtl = sorted((root / "rtl").glob("*.sv"))
    if not bench_source.is_file():
        raise RecordError(f"{bench_source}: no such bench")
    if not rtl:
        raise RecordError(f"{root / 'rtl'}: no RTL")
    return [bench_source, *rtl]


def simulate(top, files, directory):
    """The output of vvp for top compiled from files, or an error if compilation or the
    simulation fails."""
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, files)],
                              capture_output=True, text=True)
    (directory / f"{top}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RecordError(f"iverilog failed on {top}:\n{compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (directory / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RecordError(f"vvp stopped {top} with status {run.returncode}:\n{(run.stdout + run.stderr).strip()[-2000:]}")
    return run.stdout


def parse(text, figures, listed, count):
    """Figures of a bench's output and the lines that it lists under count. The output must end
    with the bench's own $finish, hold each figure exactly once as a whole number, and list as
    many lines as count says."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not FINISH.match(lines[-1]):
        raise RecordError("the simulation did not reach the bench's $finish")
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in figures:
            raise RecordError(f"unexpected figure line: {line!r}")
        if name in values:
            raise RecordError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise RecordError(f"garbled figure line: {line!r}")
        values[name] = int(value)
    for name in figures:
        if name not in values:
            raise RecordError(f"no line for {name}")
    entries = [line for line in lines if line.startswith(f"{listed}: ")]
    if len(entries) != values[count]:
        raise RecordError(f"{count} = {values[count]} but {len(entries)} {listed} lines")
    return values, entries


def run_bench(bench, directory, root=ROOT):
    """Figures and listed lines of one logic bench run in directory."""
    settings = BENCHES[bench]
    text = simulate(bench, sources(bench, root), directory)
    return parse(text, settings["figures"], settings["listed"], settings["count"])


def main(argv=sys.argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    bench = argv[1]
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / bench))
    try:
        values, entries = run_bench(bench, directory)
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for entry in entries:
        print(entry)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
