"""The datasheet's plots, drawn from sign-off run folders.

usage: python3 -m bilfold.plots RUN_ROOT OUTPUT_FOLDER
RUN_ROOT is the spec folder of a signoff run or sim that holds the dnl and replica_sweep
benches (for example build/signoff/bilfold/spec). A plot whose bench is missing is not drawn,
and the command then fails."""

import sys
from pathlib import Path

import numpy as np

from bilfold import measure, replica_sweep

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
LSB = 0.0125


def figure(width=6, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(width, height), dpi=100)


def finish(fig, axes, xlabel, ylabel, title, output):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8, ncol=4)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output)


def dnl_plot(root, output):
    fig, axes = figure()
    drawn = 0
    for corner in CORNERS:
        path = Path(root) / "dnl" / corner / "dnl_codes.txt"
        if not path.is_file():
            continue
        rows = np.loadtxt(path, skiprows=1)
        axes.plot(rows[:-1, 0], rows[:-1, 2], marker=".", linewidth=0.8, label=corner)
        drawn += 1
    if not drawn:
        raise measure.RecordError(f"no dnl run under {root}")
    axes.axhline(0.7, color="grey", linewidth=0.8)
    axes.axhline(-0.7, color="grey", linewidth=0.8)
    finish(fig, axes, "code", "DNL (LSB)", "DNL from the fine crossings, folder extracted, calibrated trim", output)


def fold_plot(root, output):
    path = Path(root) / "dnl" / "typ" / "sweep.txt"
    columns = measure.read_wrdata(path)
    after = columns["time"] > 400e-9
    x = columns["v(vd)"][after] / LSB + 32
    fig, axes = figure()
    for index in range(4):
        current = (columns[f"i(v.xadc.vprobe_p{index})"] - columns[f"i(v.xadc.vprobe_n{index})"])[after]
        axes.plot(x, current * 1e6, linewidth=1, label=f"F{index}")
    axes.set_xlim(-4, 68)
    finish(fig, axes, "input (LSB from code 0)", "I(p) - I(n) (uA)",
           "fine signals F0 to F3, folder extracted, typical", output)


def replica_plot(root, output):
    fig, axes = figure()
    drawn = 0
    for corner in CORNERS:
        path = Path(root) / "replica_sweep" / corner / "replica_sweep.txt"
        if not path.is_file():
            continue
        drawn += 1
        columns = measure.read_wrdata(path, ["time", "i(vsink_p)", "i(vsink_n)"])
        axes.plot(list(replica_sweep.CODES), replica_sweep.comparison(columns) * 1e6, marker=".",
                  linewidth=0.8, label=corner)
    if not drawn:
        raise measure.RecordError(f"no replica_sweep run under {root}")
    axes.axhline(0, color="grey", linewidth=0.8)
    finish(fig, axes, "trim code", "0.05 I(a) - 0.95 I(b) (uA)", "replica against the trim code, schematic", output)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    root, folder = Path(argv[1]), Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for plot, name in ((dnl_plot, "dnl.png"), (fold_plot, "fine_signals.png"),
                       (replica_plot, "replica_sweep.png")):
        try:
            plot(root, folder / name)
        except measure.RecordError as error:
            print(f"error: {name} not drawn: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
