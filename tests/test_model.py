import numpy as np
import pytest

from bilfold import converter, measure, model, model_bench

LSB = model.LSB
SLOPE = 1e-6


def ideal_folds(x):
    """Triangular fine signals of 1 uA/LSB crossing at integer codes, F0 rising in even folds."""
    signals = []
    for index in range(16):
        phase = np.floor((x - index) / 16)
        signals.append((-1) ** phase * (8 - np.abs(((x - index) % 16) - 8)) * SLOPE)
    return np.array(signals)


def ideal(**changes):
    vd = np.linspace(-0.45, 0.45, 7201)
    return model.Parameters(vd, ideal_folds(vd / LSB + 32), changes.pop("offsets", 0.0), **changes)


def held_at(x):
    return (np.asarray(x, dtype=float) - 32) * LSB


def test_ideal_folds_give_the_ideal_codes():
    x = np.array([-3.0, 0.5, 5.5, 15.5, 16.5, 21.5, 37.4, 47.5, 48.5, 62.5, 63.5, 66.0])
    assert list(model.convert(ideal(), held_at(x), noise=False)) == [0, 0, 5, 15, 16, 21, 37, 47, 48, 62, 63, 63]


def test_ideal_quantiser_sndr():
    parameters = ideal()
    codes = model.sine_codes(parameters, 1001, count=4096, dbfs=-0.5, noise=False)
    assert measure.sndr_db(codes, 1001) == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.5)
    codes = model.sine_codes(parameters, 59, noise=False)
    assert measure.sndr_db(codes, 59) == pytest.approx(37.4, abs=1.0)


def test_encoder_on_hand_made_patterns():
    def fine(high):
        bits = np.zeros(16, dtype=bool)
        bits[list(high)] = True
        return bits

    coarse = {0: [0, 0, 0, 0], 1: [1, 0, 0, 0], 2: [1, 1, 0, 0], 4: [1, 1, 1, 1]}
    # fold 0, F0 to F5 high: code 5
    assert model.encode(fine(range(6)), coarse[0]) == 5
    # fold 1, F0 to F5 low: 16 + 15 - 10
    assert model.encode(fine(range(6, 16)), coarse[1]) == 21
    # a coarse decision one fold early is corrected by c0
    assert model.encode(fine(range(6, 16)), coarse[2]) == 21
    assert model.encode(fine(range(2)), coarse[2]) == 33
    assert model.encode(fine(range(2)), [1, 1, 1, 0]) == 33
    # below code 0 and above code 63
    assert model.encode(fine([14, 15]), coarse[0]) == 0
    assert model.encode(fine(range(3)), coarse[4]) == 63


def test_fine_decision_against_the_offset():
    currents = np.array([[1e-6] * 16])
    assert model.fine_decisions(currents, 0.5e-6).all()
    assert not model.fine_decisions(currents, 1.5e-6).any()
    assert not model.fine_decisions(-currents, 0.0).any()


def test_coarse_decision_at_its_position():
    decisions = model.coarse_decisions(held_at([7.9, 8.1, 40.1]), np.zeros(4))
    assert decisions.tolist() == [[0, 0, 0, 0], [1, 0, 0, 0], [1, 1, 1, 0]]
    moved = model.coarse_decisions(held_at([8.1]), np.array([0.2 * LSB, 0, 0, 0]))
    assert moved.tolist() == [[0, 0, 0, 0]]


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_first_order_track_bandwidth(ratio):
    bandwidth, frequency = 500e6, 500e6 * ratio
    instants = np.linspace(0, 20e-9, 2001)
    held = model.tracked_sine(0.3, frequency, instants, bandwidth)
    gain = 1 / np.sqrt(1 + ratio ** 2)
    expected = 0.3 * gain * np.sin(2 * np.pi * frequency * instants - np.arctan(ratio))
    assert np.allclose(held, expected, atol=1e-9)
    assert np.max(held) == pytest.approx(0.3 * gain, rel=1e-3)


def test_droop_shrinks_the_held_input():
    assert model.drooped(np.array([0.2, -0.1]), 0.01) == pytest.approx([0.198, -0.099])


def test_ktc_of_a_known_capacitor():
    assert model.ktc_noise_v(1e-12, 300) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 / 1e-12), rel=1e-9)
    assert model.ktc_noise_v(1e-12, 300) == pytest.approx(91.0e-6, rel=0.01)
    assert model.ktc_noise_v(4e-12, 300) == pytest.approx(45.5e-6, rel=0.01)
    assert model.ktc_capacitance(model.ktc_noise_v(1.3e-12, 383), 383) == pytest.approx(1.3e-12)


def test_integrated_rc_noise_is_kt_over_c():
    resistance, capacitance, temperature = 100.0, 1e-12, 300.0
    frequency = np.logspace(0, 14, 4001)
    density = np.sqrt(4 * 1.380649e-23 * temperature * resistance) / np.abs(
        1 + 2j * np.pi * frequency * resistance * capacitance)
    single = np.sqrt(1.380649e-23 * temperature / capacitance)
    assert model.integrated_rms(frequency, density) == pytest.approx(single, rel=0.01)
    corner = 1 / (2 * np.pi * resistance * capacitance)
    white = np.sqrt(4 * 1.380649e-23 * temperature * resistance * 1e6)
    assert model.integrated_rms(frequency, density, stop=1e6) == pytest.approx(white, rel=0.01)
    assert corner > 1e6


def test_integrated_noise_rejects_garbled_spectra():
    with pytest.raises(measure.RecordError):
        model.integrated_rms([1.0, 2.0], [1.0, np.nan])
    with pytest.raises(measure.RecordError):
        model.integrated_rms([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(measure.RecordError):
        model.integrated_rms([1.0, 2.0], [1.0, 1.0], stop=5.0)


@pytest.mark.parametrize("previous, direction", [(45.0, 1), (30.0, -1)])
def test_settling_residual_pulls_toward_the_previous_sample(previous, direction):
    x = [previous, 37.4]
    still = model.convert(ideal(), held_at(x), noise=False)
    lagging = model.convert(ideal(settle_residual=0.3), held_at(x), noise=False)
    assert still[1] == 37
    assert np.sign(lagging[1] - still[1]) == direction


def test_settled_keeps_the_named_fraction():
    currents = np.array([[1.0], [3.0], [2.0]])
    assert model.settled(currents, 0.25)[:, 0] == pytest.approx([1.25, 2.5, 2.25])


def test_inl_of_a_known_channel_offset_either_sign():
    for sign in (1, -1):
        offsets = np.zeros(16)
        offsets[5] = sign * 0.3 * SLOPE
        inl, dnl, missing = model.inl_dnl(ideal(offsets=offsets))
        # channel 5 rises at transitions 5 and 37 and falls at 21 and 53
        assert inl[5 - 1] == pytest.approx(sign * 0.3, abs=0.01)
        assert inl[37 - 1] == pytest.approx(sign * 0.3, abs=0.01)
        assert inl[21 - 1] == pytest.approx(-sign * 0.3, abs=0.01)
        assert np.abs(inl).max() == pytest.approx(0.3, abs=0.01)
        assert dnl[4 - 1] == pytest.approx(sign * 0.3, abs=0.01)
        assert missing == 0


def test_a_crossing_past_its_neighbour_gives_a_narrow_code():
    # the encoder counts ones, so the transitions are the crossings in order: F5 crossing at 3.8
    # leaves code 3 from 3 to 3.8 and code 4 from 3.8 to 4
    offsets = np.zeros(16)
    offsets[5] = -1.2 * SLOPE
    levels = model.transitions(ideal(offsets=offsets))
    assert levels[3:6] == pytest.approx([3.8, 4.0, 6.0], abs=0.01)
    _, dnl, missing = model.inl_dnl(ideal(offsets=offsets))
    assert dnl[4 - 1] == pytest.approx(-0.8, abs=0.01)
    assert missing == 0


def test_noise_is_seeded_and_moves_codes():
    parameters = ideal(ktc_noise_v=0.3 * LSB, comparator_noise_a=0.3 * SLOPE)
    first = model.sine_codes(parameters, 59)
    assert np.array_equal(first, model.sine_codes(parameters, 59))
    assert not np.array_equal(first, model.sine_codes(parameters, 59, noise=False))
    assert measure.sndr_db(first, 59) < measure.sndr_db(model.sine_codes(parameters, 59, noise=False), 59)


def test_sfdr_of_a_known_spur_either_order():
    k = np.arange(128)
    signal = np.sin(2 * np.pi * 59 * k / 128)
    for spur_bin, level in ((11, 10 ** (-50 / 20)), (40, 10 ** (-44 / 20))):
        codes = signal + level * np.sin(2 * np.pi * spur_bin * k / 128) + 0.001 * np.sin(2 * np.pi * 23 * k / 128)
        assert model.sfdr_db(codes, 59) == pytest.approx(-20 * np.log10(level), abs=0.01)
    with pytest.raises(measure.RecordError):
        model.sfdr_db(signal, 64)


def test_model_gap_on_a_known_record():
    parameters = ideal()
    instants = 452.5e-9 + np.arange(128) * 5e-9
    amplitude, frequency = 0.3776, 5 / 128 * 200e6
    held = model.tracked_sine(amplitude, frequency, instants, parameters.bandwidth_hz)
    codes = model.convert(parameters, held, noise=False)
    gap, model_sndr, transistor_sndr = model.model_gap_db(parameters, codes, instants, amplitude, frequency, 5)
    assert gap == pytest.approx(0.0, abs=1e-9)
    worse = codes.copy()
    worse[::8] += 1
    gap, model_sndr, transistor_sndr = model.model_gap_db(parameters, worse, instants, amplitude, frequency, 5)
    assert transistor_sndr < model_sndr - 1
    assert gap == pytest.approx(model_sndr - transistor_sndr)
    with pytest.raises(measure.RecordError):
        model.model_gap_db(parameters, codes[:-1], instants, amplitude, frequency, 5)


def test_model_gap_from_a_saved_parameter_file(tmp_path):
    parameters = ideal(trim_code=19)
    path = tmp_path / "parameters.npz"
    model.save(parameters, path)
    instants = 452.5e-9 + np.arange(128) * 5e-9
    amplitude, frequency = converter.sine_input((converter.ROOT / "benches" / "sine.sp").read_text())
    assert (amplitude, frequency) == (pytest.approx(0.3776), pytest.approx(7.8125e6))
    held = model.tracked_sine(amplitude, frequency, instants, parameters.bandwidth_hz)
    codes = model.convert(parameters, held, noise=False)
    figures = converter.model_gap(path, codes, instants, amplitude, frequency, 19)
    assert figures["model_gap_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_trim_code"] == 19
    with pytest.raises(measure.RecordError, match="trim code"):
        converter.model_gap(path, codes, instants, amplitude, frequency, 18)
    with pytest.raises(measure.RecordError):
        converter.model_gap(tmp_path / "missing.npz", codes, instants, amplitude, frequency, 19)
    (tmp_path / "garbled.npz").write_text("not a parameter file")
    with pytest.raises(measure.RecordError):
        converter.model_gap(tmp_path / "garbled.npz", codes, instants, amplitude, frequency, 19)


def test_sine_input_of_a_garbled_deck_fails():
    with pytest.raises(measure.RecordError):
        converter.sine_input("vinp a 0 sin(0.8 0.1888 7.8125meg)\n")
    with pytest.raises(measure.RecordError):
        converter.sine_input("vinp a 0 sin(0.8 0.1888 7.8125meg)\nvinn b 0 sin(0.8 0.1888 7.8125meg)\n")
    assert measure.spice_number("7.8125meg") == pytest.approx(7.8125e6)
    assert measure.spice_number("2.5n") == pytest.approx(2.5e-9)


def test_parameters_reject_garbled_values():
    vd = np.linspace(-0.45, 0.45, 101)
    with pytest.raises(measure.RecordError):
        model.Parameters(vd, np.zeros((15, 101)), 0.0)
    with pytest.raises(measure.RecordError):
        model.Parameters(vd[::-1], np.zeros((16, 101)), 0.0)
    with pytest.raises(measure.RecordError):
        model.Parameters(vd, np.zeros((16, 101)), 0.0, bandwidth_hz=-1e9)
    with pytest.raises(measure.RecordError):
        model.Parameters(vd, np.zeros((16, 101)), 0.0, settle_residual=float("nan"))
    with pytest.raises(measure.RecordError):
        model.fine_signals(ideal(), np.array([0.5]))


def test_saved_parameters_round_trip(tmp_path):
    parameters = ideal(bandwidth_hz=1.2e9, ktc_noise_v=1e-4, settle_residual=0.02, trim_code=7)
    model.save(parameters, tmp_path / "p.npz")
    loaded = model.load(tmp_path / "p.npz")
    assert loaded.bandwidth_hz == 1.2e9 and loaded.trim_code == 7 and loaded.settle_residual == 0.02
    assert np.array_equal(loaded.fine_currents, parameters.fine_currents)


def test_printed_figures_once_and_numeric():
    log = "offset_ua = 0.25\ndecision_ns = 3.5e-01\n"
    assert model_bench.printed(log, ["offset_ua", "decision_ns"]) == {"offset_ua": 0.25, "decision_ns": 0.35}
    with pytest.raises(measure.RecordError, match="0 times"):
        model_bench.printed(log, ["bw_mhz"])
    with pytest.raises(measure.RecordError, match="2 times"):
        model_bench.printed(log + "offset_ua = 0.3\n", ["offset_ua"])
    with pytest.raises(measure.RecordError, match="not a number"):
        model_bench.printed("bw_mhz = nan\n", ["bw_mhz"])
    with pytest.raises(measure.RecordError, match="not a number"):
        model_bench.printed("bw_mhz = 12abc\n", ["bw_mhz"])


def settle_columns(residual, lag=0.0, shift=0.0):
    """Fine signals that hold a fraction residual of the previous sample's at each strobe, lag
    the held input by lag seconds and read it shift volts low."""
    parameters = ideal()
    samples, instants, points = model_bench.record_held(model_bench.LEAD_SAMPLES + model_bench.RECORD_SAMPLES)
    strobes = instants + model_bench.HALF_PERIOD
    frequency = 59 / 128 * 200e6
    rate = model.sine_amplitude(-0.5) * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * np.arange(len(samples)) / 200e6)
    final = model.fine_signals(parameters, samples)
    at_strobe = model.fine_signals(parameters, samples - lag * rate - shift)
    at_strobe = at_strobe + residual * (np.roll(final, 1, axis=0) - final)
    time = np.sort(np.concatenate([strobes, strobes - 1e-12, strobes + 1e-12, [0.0]]))
    columns = {"time": time}
    for index in range(16):
        # flat around each strobe, so the interpolation reads exactly the strobe's value
        columns[f"i(v.xadc.vprobe_p{index})"] = np.interp(time, strobes, at_strobe[:, index])
        columns[f"i(v.xadc.vprobe_n{index})"] = np.zeros_like(time)
    return parameters, columns


@pytest.mark.parametrize("residual, lag, shift", [(0.12, 0.0, 0.0), (-0.05, 0.0, 0.0), (0.08, 20e-12, 0.0),
                                                  (0.0, -15e-12, 0.0), (0.1, 0.0, 0.2 * LSB)])
def test_settle_residual_of_a_known_memory_either_sign(residual, lag, shift):
    parameters, columns = settle_columns(residual, lag, shift)
    found, found_lag, left = model_bench.settle_residual(columns, parameters, SLOPE)
    assert found == pytest.approx(residual, abs=0.01)
    assert found_lag == pytest.approx(lag, abs=2e-12)
    assert left < 0.05


def test_held_record_holds_each_sample_for_half_a_period():
    samples, instants, points = model_bench.record_held(4)
    times, levels = np.array(points).T
    assert np.all(np.diff(times) >= 0)
    for sample, instant in zip(samples, instants):
        assert np.interp(instant + 1e-9, times, levels) == pytest.approx(sample)
    assert samples[1] == pytest.approx(model.sine_amplitude(-0.5) * np.sin(2 * np.pi * 59 / 128))


def test_settle_residual_needs_the_whole_record():
    parameters, columns = settle_columns(0.1)
    cut = columns["time"] < columns["time"][-1] - 5e-9
    with pytest.raises(measure.RecordError):
        model_bench.settle_residual({name: values[cut] for name, values in columns.items()}, parameters, SLOPE)


def track_columns(tau, droop=0.0, sign=1.0):
    time = np.arange(0, model_bench.HOLD_EDGE + model_bench.HALF_PERIOD, 2e-12)
    start = model_bench.TRACK_STEP_AT + model_bench.TRACK_STEP_EDGE
    step = sign * model_bench.TRACK_STEP
    difference = np.where(time < start, -step / 2, step / 2 - step * np.exp(-(time - start) / tau))
    held = np.interp(model_bench.HOLD_EDGE, time, difference)
    lost = droop * held * (time - model_bench.HOLD_EDGE) / model_bench.HALF_PERIOD
    difference = np.where(time < model_bench.HOLD_EDGE, difference, held - lost)
    return {"time": time, "v(outp)": difference / 2, "v(outn)": -difference / 2}


@pytest.mark.parametrize("tau", [0.15e-9, 0.3e-9, 1.2e-9])
def test_track_bandwidth_of_a_known_exponential(tau):
    bandwidth, droop = model_bench.track_figures(track_columns(tau, 0.002))
    assert bandwidth == pytest.approx(1 / (2 * np.pi * tau), rel=0.02)
    assert droop == pytest.approx(0.002, rel=0.05)


@pytest.mark.parametrize("tau", [80e-9, 400e-9])
def test_track_bandwidth_of_a_switch_too_slow_to_settle(tau):
    bandwidth, _ = model_bench.track_figures(track_columns(tau))
    assert bandwidth == pytest.approx(1 / (2 * np.pi * tau), rel=0.05)


def test_track_figures_fail_on_a_held_input_that_does_not_follow():
    columns = track_columns(0.15e-9)
    still = dict(columns, **{"v(outp)": np.full_like(columns["time"], 0.9), "v(outn)": np.full_like(columns["time"], 0.8)})
    with pytest.raises(measure.RecordError):
        model_bench.track_figures(still)
    with pytest.raises(measure.RecordError):
        model_bench.track_figures(track_columns(0.15e-9, sign=-1.0))
    short = {name: values[columns["time"] < 14e-9] for name, values in columns.items()}
    with pytest.raises(measure.RecordError):
        model_bench.track_figures(short)


def test_track_deck_takes_the_bench_circuit_with_a_step():
    class Corner:
        def includes(self):
            return ".include header\n"
    deck = model_bench.track_deck(Corner())
    assert "sin(" not in deck.split(".control")[0]
    assert deck.count("vsig_p ") == 1 and deck.count("xdut inp inn outp outn track bottom") == 1


def test_sine_bench_sets_the_model_beside_the_deck(tmp_path, monkeypatch, capsys):
    import subprocess
    import sys

    parameters = ideal(trim_code=19)
    amplitude, frequency = converter.sine_input((converter.ROOT / "benches" / "sine.sp").read_text())
    instants = 452.5e-9 + np.arange(128) * 5e-9
    codes = model.convert(parameters, model.tracked_sine(amplitude, frequency, instants, parameters.bandwidth_hz),
                          noise=False)

    class Corner:
        directory = tmp_path

    def start(status):
        def started(corner):
            (corner.directory / converter.MODEL_FOLDER).mkdir(exist_ok=True)
            model.save(parameters, corner.directory / converter.MODEL_FOLDER / converter.MODEL_PARAMETERS)
            return subprocess.Popen([sys.executable, "-c", f"raise SystemExit({status})"])
        return started

    record = {"sndr_db": measure.sndr_db(codes, 5), "final_trim": 19}
    monkeypatch.setattr(converter, "deck", lambda corner, bench: "deck\n")
    monkeypatch.setattr(converter.spice, "run", lambda corner, name, deck: "")
    monkeypatch.setattr(converter.post, "sine_record", lambda folder: (dict(record), codes, instants))
    monkeypatch.setattr(converter, "start_model_parameters", start(0))
    converter.sine(Corner())
    printed = capsys.readouterr().out
    assert "model_gap_db = 0\n" in printed and "final_trim = 19\n" in printed
    assert (tmp_path / "sine_codes.txt").is_file()

    monkeypatch.setattr(converter, "start_model_parameters", start(1))
    with pytest.raises(measure.RecordError, match="block benches failed"):
        converter.sine(Corner())


def test_corner_temperature_in_kelvin(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "110")
    assert model_bench.temperature() == pytest.approx(383.15)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(measure.RecordError):
        model_bench.temperature()


def test_summary_of_model_and_inl_runs(tmp_path, capsys):
    model_runs, inl_runs = tmp_path / "model", tmp_path / "inl"
    (model_runs / "typ").mkdir(parents=True)
    k = np.arange(128)
    codes = np.round(31.5 + 30 * np.sin(2 * np.pi * 59 * k / 128)).astype(int)
    (model_runs / "typ" / "model_codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    (model_runs / "typ" / "command.log").write_text("sndr_db = 36.5\nsfdr_db = 48.1\n")
    for sample, value in ((1, "0.92"), (2, "1.07")):
        (inl_runs / f"typ_sample_{sample}").mkdir(parents=True)
        (inl_runs / f"typ_sample_{sample}" / "command.log").write_text(f"inl_lsb = {value}\n")
    model_bench.summary(model_runs, inl_runs, tmp_path / "spectrum.png")
    printed = capsys.readouterr().out
    assert "model inl_lsb = 1.070, worst of 2 draws" in printed
    assert (tmp_path / "spectrum.png").is_file()

    (inl_runs / "typ_sample_3").mkdir()
    with pytest.raises(measure.RecordError, match="1 inl draws failed"):
        model_bench.summary(model_runs, inl_runs, tmp_path / "spectrum.png")
    (model_runs / "typ" / "command.log").write_text("error: a deck failed\n")
    with pytest.raises(measure.RecordError, match="no sndr_db"):
        model_bench.summary(model_runs, inl_runs, tmp_path / "spectrum.png")
