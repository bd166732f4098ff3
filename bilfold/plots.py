"""The datasheet's plots, drawn from sign-off run folders.

usage: python3 -m bilfold.plots RUN_ROOT OUTPUT_FOLDER
RUN_ROOT is the spec folder of a signoff run or sim that holds the dnl, replica_sweep and model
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


def worst_draw(draws):
    """The draw whose model INL (second column) is largest in magnitude."""
    return max(draws, key=lambda rows: float(np.abs(rows[:, 1]).max()))


def inl_plot(root, output):
    """The model's INL in every draw of the inl bench, with its worst draw's transistor reading,
    and the transistor INL with nominal devices at each corner from the dnl bench."""
    fig, axes = figure(height=4)
    draws = [np.loadtxt(path, skiprows=1) for path in sorted((Path(root) / "inl").glob("typ_sample_*/inl_codes.txt"))]
    if not draws:
        raise measure.RecordError(f"no inl draw under {root}")
    for rows in draws:
        axes.plot(rows[:, 0], rows[:, 1], color="lightgrey", linewidth=0.6)
    worst_rows = worst_draw(draws)
    axes.plot(worst_rows[:, 0], worst_rows[:, 1], color="black", linewidth=1,
              label=f"model, worst of {len(draws)}")
    axes.plot(worst_rows[:, 0], worst_rows[:, 2], color="black", linestyle=":", linewidth=1,
              label="transistors, same")
    for corner in CORNERS:
        path = Path(root) / "dnl" / corner / "dnl_codes.txt"
        if path.is_file():
            rows = np.loadtxt(path, skiprows=1)
            axes.plot(rows[:, 0], measure.inl_endpoint(rows[:, 1]), linewidth=0.8, label=corner)
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.axhline(-1.0, color="grey", linewidth=0.8)
    axes.set_ylim(-2.2, 2.2)
    finish(fig, axes, "transition", "INL (LSB)", "INL: mismatch draws at typ, nominal at each corner", output)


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


def model_spectrum_plot(root, output, corner="typ"):
    """The model's spectrum of its bin 59 record, with noise, from the model bench's run folder
    (ROOT/model or the model folder itself)."""
    folder = Path(root) / corner if (Path(root) / corner).is_dir() else Path(root) / "model" / corner
    path = folder / "model_codes.txt"
    if not path.is_file():
        raise measure.RecordError(f"no model run under {root}")
    try:
        codes = np.array([int(word) for word in path.read_text().split()])
    except ValueError:
        raise measure.RecordError(f"{path}: garbled codes") from None
    from bilfold import model, model_bench
    sndr = measure.sndr_db(codes, model_bench.SIGNAL_BIN)
    sfdr = model.sfdr_db(codes, model_bench.SIGNAL_BIN)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(spectrum / spectrum[model_bench.SIGNAL_BIN] + 1e-30)
    fig, axes = figure()
    axes.plot(np.arange(len(power_db)), power_db, marker=".", linewidth=0.8, label=corner)
    axes.set_ylim(-90, 5)
    finish(fig, axes, f"bin of {len(codes)} at 200 MS/s", "dBc",
           f"model with noise, {corner}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB, bin {model_bench.SIGNAL_BIN}",
           output)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    root, folder = Path(argv[1]), Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for plot, name in ((dnl_plot, "dnl.png"), (inl_plot, "inl.png"), (fold_plot, "fine_signals.png"),
                       (replica_plot, "replica_sweep.png"), (model_spectrum_plot, "model_spectrum.png")):
        try:
            plot(root, folder / name)
        except measure.RecordError as error:
            print(f"error: {name} not drawn: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
