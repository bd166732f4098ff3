"""Model and inl benches: block benches at the corner build the model's parameters, then the
model gives SNDR and SFDR in bin 59 of 128, or the INL of one mismatch draw.

usage: python3 -m bilfold.model_bench model          (a command bench, every corner)
       python3 -m bilfold.model_bench inl            (a command bench, one draw a run)
       python3 -m bilfold.model_bench parameters FILE
       python3 -m bilfold.model_bench summary MODEL_RUNS INL_RUNS PLOT.png"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from bilfold import calibration, dnl, measure, mismatch, model, spice

ROOT = Path(__file__).resolve().parent.parent
SIGNAL_BIN = 59
COUNT = 128
DBFS = -0.5
# the fine path's sweep, a fifth of the dnl bench's: the folders' lag of a few ns moves every
# crossing alike, which neither the INL nor the model's SNDR sees. On one draw the transitions
# moved by 0.057 LSB against a 1 us sweep, each within 0.008 LSB of that shift
SWEEP = 0.6e-6
# the settling deck holds LEAD_SAMPLES and then RECORD_SAMPLES samples of the bin 59 record
LEAD_SAMPLES = 2
RECORD_SAMPLES = 12
HALF_PERIOD = 2.5e-9
TRACK_POINTS = 10
TRACK_EDGE = 50e-12
NEAR_CROSSING_LSB = 2.0
# the track_hold bench's sampling edge at 13 ns, and a step of 0.2 V differential about 0.4 ns
# after its track phase starts
HOLD_EDGE = 12.975e-9
TRACK_STEP = 0.2
TRACK_STEP_AT = 11.0e-9
TRACK_STEP_EDGE = 20e-12
TRACK_FIT_DELAY = 50e-12
TAU_RANGE = (5e-12, 50e-9)
# the comparators' offsets in a draw: a ramp of +/-6 uA (about 5 sigma) in 0.5 uA steps, with
# time steps of up to 50 ps, which gave the same sixteen offsets as 20 ps on one draw
OFFSET_RAMP_UA = 6.0
OFFSET_RAMP = 120e-9
OFFSET_STEP = 50e-12


def printed(log, names):
    """Figures that a deck printed as `name = number`, each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise measure.RecordError(f"{name} printed {len(found)} times, expected once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise measure.RecordError(f"{name} = {found[0]} is not a number") from None
        if not np.isfinite(figures[name]):
            raise measure.RecordError(f"{name} = {found[0]} is not a number")
    return figures


def block_bench(corner, bench, names):
    """One of the plain block decks of benches/ run at this corner, and its printed figures."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    log = spice.run(corner, bench, "\n".join([lines[0], corner.includes()] + lines[1:]) + "\n")
    return printed(log, names)


def track_deck(corner):
    """The track_hold bench's circuit, with its preamp loads and sampling phases, driven by a
    differential step early in the track phase that ends at the 13 ns edge, in place of its sine."""
    lines = (ROOT / "benches" / "track_hold.sp").read_text().splitlines()
    control = lines.index(".control")
    sources = [index for index, line in enumerate(lines) if re.match(r"vsig_[pn] ", line)]
    if len(sources) != 2:
        raise measure.RecordError("the track_hold bench has no single sine source a side")
    body = [line for index, line in enumerate(lines[1:control], start=1) if index not in sources]
    low, high = TRACK_STEP_AT, TRACK_STEP_AT + TRACK_STEP_EDGE
    return "\n".join([
        "track bandwidth and droop of the track-and-hold from a step",
        corner.includes(),
        *body,
        f"vsig_p sig_p 0 pwl(0 {0.8 - TRACK_STEP / 4:.4g} {low:.4g} {0.8 - TRACK_STEP / 4:.4g} {high:.4g} {0.8 + TRACK_STEP / 4:.4g})",
        f"vsig_n sig_n 0 pwl(0 {0.8 + TRACK_STEP / 4:.4g} {low:.4g} {0.8 + TRACK_STEP / 4:.4g} {high:.4g} {0.8 - TRACK_STEP / 4:.4g})",
        ".control",
        f"tran 2p {HOLD_EDGE + HALF_PERIOD:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata track.txt v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def slow_track_tau(fit, values):
    """Time constant of a track path too slow to settle within the track phase, taken as a
    first-order approach to the stepped input over the fit window. A held difference that does
    not move toward the input is no track path at all."""
    target = TRACK_STEP / 2
    first, last = target - values[0], target - values[-1]
    if first == 0 or not 0 < last / first < 1:
        raise measure.RecordError(f"the held difference does not move toward the step ({values[0]:.4f} V to "
                                  f"{values[-1]:.4f} V against {target:.4f} V)")
    return float((fit[-1] - fit[0]) / np.log(first / last))


def track_figures(columns):
    """First-order track bandwidth in hertz, fitted to the held difference between the step and
    the hold edge as a + b exp(-t / tau), and the droop: the fraction of the held difference
    lost from 0.4 ns after the hold edge to the end of the hold, scaled to 2.5 ns."""
    time = columns["time"]
    difference = columns["v(outp)"] - columns["v(outn)"]
    if time[-1] < HOLD_EDGE + HALF_PERIOD * 0.99:
        raise measure.RecordError("the track record ends before the end of the hold")
    fit = np.linspace(TRACK_STEP_AT + TRACK_STEP_EDGE + TRACK_FIT_DELAY, HOLD_EDGE - TRACK_FIT_DELAY, 200)
    values = np.interp(fit, time, difference)
    best = None
    for tau in np.geomspace(TAU_RANGE[0], TAU_RANGE[1], 2000):
        basis = np.stack([np.ones_like(fit), np.exp(-(fit - fit[0]) / tau)], axis=1)
        coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    _, tau, (final, swing) = best
    if not TAU_RANGE[0] < tau < TAU_RANGE[1] or swing * TRACK_STEP > 0 or abs(swing) < 0.02 * TRACK_STEP:
        tau = slow_track_tau(fit, values)
    start, end = HOLD_EDGE + 0.4e-9, HOLD_EDGE + HALF_PERIOD - 0.1e-9
    window = (time >= start) & (time <= end)
    held = np.interp(start, time, difference)
    droop = np.ptp(difference[window]) / abs(held) * HALF_PERIOD / (end - start)
    return 1 / (2 * np.pi * tau), float(droop)


def temperature():
    """The corner's temperature in kelvin."""
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise measure.RecordError("SIGNOFF_TEMP is not set to a number") from None


def trims(code):
    return [f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5)]


def record_held(count):
    """Samples of the model's bin 59 record, its sampling instants in the settling deck, and the
    ideal held input there: each sample held for half a period, then the sine tracked."""
    amplitude = model.sine_amplitude(DBFS)
    frequency = SIGNAL_BIN / COUNT * model.SAMPLE_RATE
    period = 1 / model.SAMPLE_RATE
    samples = amplitude * np.sin(2 * np.pi * frequency * period * np.arange(count))
    instants = spice.SETTLE + period * np.arange(count)
    points = [(0.0, samples[0])]
    for index, (instant, sample) in enumerate(zip(instants, samples)):
        points.append((instant, sample))
        if index == count - 1:
            points.append((instant + HALF_PERIOD, sample))
            break
        track = TRACK_EDGE + (HALF_PERIOD - TRACK_EDGE) * np.arange(TRACK_POINTS) / TRACK_POINTS
        points.append((instant + HALF_PERIOD, sample))
        for delay in track:
            points.append((instant + HALF_PERIOD + delay,
                           amplitude * np.sin(2 * np.pi * frequency * (index * period + HALF_PERIOD + delay))))
    return samples, instants, points


def settle_deck(corner, code):
    """The fine path at a fixed trim code behind an ideal track-and-hold of the bin 59 record,
    once the bias has settled. The source's corners put time points at the strobes."""
    _, _, points = record_held(LEAD_SAMPLES + RECORD_SAMPLES)
    fine_outputs = " ".join(f"c{i}" for i in range(16))
    probes = " ".join(f"i(v.xadc.vprobe_{side}{i})" for i in range(16) for side in "pn")
    return "\n".join([
        f"fine path behind an ideal hold of the bin 59 record at trim code {code}",
        corner.includes(),
        ".include fine_path.spice",
        *spice.RAMPED_SUPPLY,
        *trims(code),
        "vstrobe strobe 0 0",
        "vd vd 0 pwl(" + " ".join(f"{time:.6e} {level:.6f}" for time, level in points) + ")",
        "ehp hp 0 vol='0.8 + v(vd)/2'",
        "ehn hn 0 vol='0.8 - v(vd)/2'",
        f"xadc hp hn strobe vrt vrb trim4 trim3 trim2 trim1 trim0 ready {fine_outputs} vdd 0 bilfold_fine_path",
        ".control",
        f"tran 1n {points[-1][0]:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata settle.txt {probes}",
        ".endc",
        ".end",
    ]) + "\n"


def settle_residual(columns, parameters, slope):
    """First-order memory of the fine signals at the strobe, fitted over the record's samples
    after the first LEAD_SAMPLES, with F the DC sweep's transfer and x the held input:
    I(strobe) - F(x) = residual (F(previous x) - F(x)) - lag F'(x) dx/dt - offset F'(x).
    The lag is a shift of the sampling instant and the offset the sweep's own lag, neither of
    which a figure of a coherent record sees, so the model leaves both out; they are fitted so
    that they do not bias the residual. Returns the residual, the lag and the rms of what the
    fit leaves at the channels within NEAR_CROSSING_LSB of their crossing, in LSB through the
    mean slope."""
    samples, instants, _ = record_held(LEAD_SAMPLES + RECORD_SAMPLES)
    time = columns["time"]
    strobes = instants + HALF_PERIOD
    if time[-1] < strobes[-1]:
        raise measure.RecordError("the settling record ends before the last strobe")
    at_strobe = np.stack([np.interp(strobes, time, columns[f"i(v.xadc.vprobe_p{index})"]
                                    - columns[f"i(v.xadc.vprobe_n{index})"]) for index in range(16)], axis=-1)
    final = model.fine_signals(parameters, samples)
    gradients = np.stack([np.interp(samples, parameters.sweep_v, np.gradient(current, parameters.sweep_v))
                          for current in parameters.fine_currents], axis=-1)
    frequency = SIGNAL_BIN / COUNT * model.SAMPLE_RATE
    rate = model.sine_amplitude(DBFS) * 2 * np.pi * frequency * np.cos(
        2 * np.pi * frequency * np.arange(len(samples)) / model.SAMPLE_RATE)

    error = (at_strobe - final)[LEAD_SAMPLES:].ravel()
    change = (np.roll(final, 1, axis=0) - final)[LEAD_SAMPLES:].ravel()
    shift = -(gradients * rate[:, None])[LEAD_SAMPLES:].ravel()
    offset = -gradients[LEAD_SAMPLES:].ravel()
    if not np.any(change):
        raise measure.RecordError("no fine signal moves between the samples")
    terms = np.stack([change, shift, offset], axis=1)
    fit, _, _, _ = np.linalg.lstsq(terms, error, rcond=None)
    residual, lag = fit[0], fit[1]
    near = np.abs(final[LEAD_SAMPLES:].ravel()) < NEAR_CROSSING_LSB * slope
    if not np.any(near):
        raise measure.RecordError("no fine signal lies near its crossing at a strobe")
    left = np.sqrt(np.mean((error - terms @ fit)[near] ** 2)) / slope
    return float(residual), float(lag), float(left)


def hold_noise_deck(corner):
    """The track-and-hold in track with the switch gates held at the bootstrapped level: a DC
    operating point cannot hold the floating bootstrap capacitor. The noise across one hold
    capacitor, the charge that the bottom plate samples, is integrated."""
    return "\n".join([
        "noise across the hold capacitor in track",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        "vtrack track 0 {vdd}",
        "vbottom bottom 0 {vdd}",
        "vsig_p sig_p 0 dc 0.8 ac 1",
        "vsig_n sig_n 0 dc 0.8",
        "rsig_p sig_p inp 50",
        "rsig_n sig_n inn 50",
        "* the bootstrap keeps the gates near 0.9 vdd above the input",
        "vgate_p xth.gate_p 0 {0.8 + 0.9*vdd}",
        "vgate_n xth.gate_n 0 {0.8 + 0.9*vdd}",
        "xth inp inn outp outn track bottom vdd 0 track_hold",
        ".control",
        "noise v(outp,xth.plate_p) vsig_p dec 20 1e3 1e12",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata hold_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def comparator_noise_deck(corner, vbn_cmp, common):
    """One comparator with its latch in reset, fed at the fine path's common current, and the
    noise at its latch inputs referred to a current between its inputs."""
    return "\n".join([
        "input-referred noise of the comparator's input stage",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        f"vcmp vbn_cmp 0 {vbn_cmp:.6f}",
        f"isinkp inp 0 {common:.6e}",
        f"isinkn inn 0 {common:.6e}",
        "iin inp inn dc 0 ac 1",
        "xwirep inp 0 cparasitic c=100f",
        "xwiren inn 0 cparasitic c=100f",
        "vstrobe strobe 0 0",
        "xcmp inp inn strobe vbn_cmp out outb vdd 0 comparator",
        "cload out 0 10f",
        "cloadb outb 0 10f",
        ".control",
        "noise v(xcmp.gp,xcmp.gn) iin dec 20 1e3 1e11",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata comparator_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def noise_spectrum(path, name):
    columns = measure.read_wrdata(path, ["frequency", name])
    return columns["frequency"], columns[name]


def sweep_parameters(vd, currents):
    """The sweep's input with any repeated point dropped, and the fine signals at it."""
    vd, unique = np.unique(np.asarray(vd), return_index=True)
    return vd, np.array([np.asarray(current)[unique] for current in currents])


def block_parameters(corner):
    """The model's parameters at this corner from its own block benches, and the figures
    that they came from."""
    figures = {"trim_code": calibration.searched_code(corner)}
    code = figures["trim_code"]

    # track-and-hold
    spice.run(corner, "track", track_deck(corner))
    bandwidth, droop = track_figures(measure.read_wrdata(corner.directory / "track.txt", ["v(outp)", "v(outn)"]))
    spice.run(corner, "hold_noise", hold_noise_deck(corner))
    ktc = np.sqrt(2) * model.integrated_rms(*noise_spectrum(corner.directory / "hold_noise.txt", "onoise_spectrum"))

    # fine path
    (corner.directory / "fine_path.spice").write_text(dnl.top_level().netlist(fine_path=True))
    spice.run(corner, "sweep", dnl.sweep_deck(corner, code, duration=SWEEP, saved=["v(xadc.vbn_cmp)"]))
    sweep = measure.read_wrdata(corner.directory / "sweep.txt", ["v(xadc.vbn_cmp)"])
    vd, currents = dnl.fine_currents(sweep)
    levels, slopes = dnl.transitions(vd, currents, 0.0)
    slope = float(np.mean(np.abs(slopes)))
    common = float(np.mean(mismatch.common_currents(vd, sweep, levels)))
    sweep_v, fine = sweep_parameters(vd, currents)

    # comparator
    comparator = block_bench(corner, "comparator", ["offset_ua", "decision_ns"])
    offset = comparator["offset_ua"] * 1e-6
    vbn_cmp = float(sweep["v(xadc.vbn_cmp)"][-1])
    spice.run(corner, "comparator_noise", comparator_noise_deck(corner, vbn_cmp, common))
    decision_bandwidth = 1 / (2 * comparator["decision_ns"] * 1e-9)
    comparator_noise = model.integrated_rms(*noise_spectrum(corner.directory / "comparator_noise.txt",
                                                            "inoise_spectrum"), stop=decision_bandwidth)

    # settling at the strobe
    spice.run(corner, "settle", settle_deck(corner, code))
    residual, settle_lag, settle_error = settle_residual(measure.read_wrdata(corner.directory / "settle.txt"),
                                                         model.Parameters(sweep_v, fine, offset), slope)

    parameters = model.Parameters(
        sweep_v, fine, offset,
        bandwidth_hz=bandwidth,
        droop=droop,
        ktc_noise_v=ktc,
        comparator_noise_a=comparator_noise,
        settle_residual=residual,
        # the coarse pairs' outputs match a fine signal's, so the comparator's offset is referred
        # through the fine slope
        coarse_offsets_v=offset / slope * model.LSB,
        trim_code=code,
    )
    figures.update({
        "bandwidth_mhz": bandwidth * 1e-6,
        "droop_ppm": parameters.droop * 1e6,
        "ktc_noise_lsb": ktc / model.LSB,
        "ktc_capacitance_pf": model.ktc_capacitance(ktc, temperature()) * 1e12,
        "comparator_offset_ua": comparator["offset_ua"],
        "comparator_noise_ua": comparator_noise * 1e6,
        "comparator_noise_lsb": comparator_noise / slope,
        "decision_ns": comparator["decision_ns"],
        "common_current_ua": common * 1e6,
        "mean_slope_ua_per_lsb": slope * 1e6,
        "settle_residual": residual,
        "settle_lag_ps": settle_lag * 1e12,
        "settle_error_lsb": settle_error,
    })
    return parameters, figures


def model_run():
    corner = spice.Corner()
    parameters, figures = block_parameters(corner)
    model.save(parameters, corner.directory / "model_parameters.npz")
    codes = model.sine_codes(parameters, SIGNAL_BIN, COUNT, DBFS)
    (corner.directory / "model_codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    inl, dnl_values, missing = model.inl_dnl(parameters)
    quiet = model.sine_codes(parameters, SIGNAL_BIN, COUNT, DBFS, noise=False)
    return {
        "sndr_db": measure.sndr_db(codes, SIGNAL_BIN),
        "sfdr_db": model.sfdr_db(codes, SIGNAL_BIN),
        "noiseless_sndr_db": measure.sndr_db(quiet, SIGNAL_BIN),
        **figures,
        "inl_lsb": float(np.abs(inl).max()),
        "dnl_lsb": float(np.abs(dnl_values).max()),
        "missing_codes": missing,
    }


def inl_run():
    corner = spice.Corner()
    vd, currents, offsets, _ = mismatch.fine_path_draw(corner, SWEEP, OFFSET_RAMP_UA, OFFSET_RAMP, OFFSET_STEP)
    sweep_v, fine = sweep_parameters(vd, currents)
    parameters = model.Parameters(sweep_v, fine, offsets * 1e-6, trim_code=mismatch.CODE)
    inl, dnl_values, missing = model.inl_dnl(parameters)
    levels, _ = dnl.transitions(vd, currents, offsets * 1e-6)
    rows = [f"{code} {model_inl:.5f} {transistor_inl:.5f}" for code, model_inl, transistor_inl in
            zip(range(1, 64), inl, measure.inl_endpoint(levels))]
    (corner.directory / "inl_codes.txt").write_text("transition model_inl_lsb transistor_inl_lsb\n"
                                                    + "\n".join(rows) + "\n")
    return {
        "inl_lsb": float(np.abs(inl).max()),
        "dnl_lsb": float(np.abs(dnl_values).max()),
        "missing_codes": missing,
        "transistor_inl_lsb": float(np.abs(measure.inl_endpoint(levels)).max()),
        "offset_sigma_ua": float(np.std(offsets)),
        "trim_code": mismatch.CODE,
    }


def figures_of(log):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def summary(model_runs, inl_runs, plot):
    """The model's SNDR and SFDR at typical, the INL over the draws of an inl run, each draw's
    failure with it, and the spectrum plot."""
    from bilfold import plots

    typical = Path(model_runs) / "typ"
    values = figures_of(typical / "command.log")
    if "sndr_db" not in values:
        raise measure.RecordError(f"{typical}: the model bench printed no sndr_db")
    print(f"model sndr_db = {float(values['sndr_db']):.2f} (bin {SIGNAL_BIN} of {COUNT}, typ)")
    print(f"model sfdr_db = {float(values['sfdr_db']):.2f}")
    worst, failed = [], 0
    for folder in measure.sample_folders(inl_runs):
        draw = figures_of(folder / "command.log")
        if "inl_lsb" in draw:
            worst.append(float(draw["inl_lsb"]))
            print(f"inl draw {folder.name.rsplit('_', 1)[1]}: inl_lsb = {float(draw['inl_lsb']):.3f}")
        else:
            failed += 1
            print(f"inl draw {folder.name.rsplit('_', 1)[1]}: failed")
    if worst:
        print(f"model inl_lsb = {max(worst):.3f}, worst of {len(worst)} draws")
    plots.model_spectrum_plot(Path(model_runs), plot)
    print(f"spectrum: {plot}")
    if failed or not worst:
        raise measure.RecordError(f"{failed} inl draws failed")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    try:
        if argv[1:] == ["model"]:
            print_figures(model_run())
        elif argv[1:] == ["inl"]:
            print_figures(inl_run())
        elif len(argv) == 3 and argv[1] == "parameters":
            parameters, figures = block_parameters(spice.Corner())
            model.save(parameters, argv[2])
            print_figures(figures)
        elif len(argv) == 5 and argv[1] == "summary":
            summary(argv[2], argv[3], argv[4])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except measure.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
