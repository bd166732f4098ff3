import numpy as np
import pytest

from bilfold import measure


def write_record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_columns_by_name(tmp_path):
    record = tmp_path / "run.txt"
    write_record(record, ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
    columns = measure.read_wrdata(record, ["v(b)"])
    assert columns["v(b)"].tolist() == [2, 4, 6]
    assert columns["v(a)"].tolist() == [1, 3, 5]


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(measure.RecordError, match="no such record"):
        measure.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(measure.RecordError, match="unparsed"):
        measure.read_wrdata(garbled)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("time v(a) v(b)\n0 1\n1 2\n2 3\n")
    with pytest.raises(measure.RecordError, match="width"):
        measure.read_wrdata(narrow)
    record = tmp_path / "run.txt"
    write_record(record, ["time", "v(a)"], [[0, 1], [1, 2], [2, 3]])
    with pytest.raises(measure.RecordError, match="no column v\\(c\\)"):
        measure.read_wrdata(record, ["v(c)"])


def test_edges_fall_and_rise():
    time = np.linspace(0, 9e-9, 9001)
    clock = np.where((time % 5e-9) < 2.5e-9, 1.2, 0.0)
    falling = measure.edges(time, clock, 0.6, falling=True)
    rising = measure.edges(time, clock, 0.6, falling=False)
    assert np.allclose(falling, [2.5e-9, 7.5e-9], atol=2e-12)
    assert np.allclose(rising, [5e-9], atol=2e-12)


def test_sample_bus_least_significant_first():
    time = np.array([0.0, 1.0, 2.0])
    bits = [np.array([1.2, 1.2, 0]), np.array([0, 0, 1.2]), np.array([0, 1.2, 1.2])]
    assert measure.sample_bus(time, bits, [0.0, 1.0, 2.0], 0.6).tolist() == [1, 5, 6]
    with pytest.raises(measure.RecordError):
        measure.sample_bus(time, bits, [3.0], 0.6)


def test_ramp_figures():
    figures = measure.ramp_figures([0, 0, 1, 3, 2, 4, 63])
    assert figures == {"first_code": 0, "last_code": 63, "backsteps": 1, "max_step": 59}
    assert measure.ramp_figures([0, 2, 2, 3])["max_step"] == 2
    assert measure.ramp_figures([0, 1, 1, 4])["max_step"] == 3
    assert measure.ramp_figures([5, 4, 3])["backsteps"] == 2
    with pytest.raises(measure.RecordError):
        measure.ramp_figures([7])


def test_dnl_from_transitions():
    ideal = np.arange(1, 64, dtype=float)
    dnl, missing = measure.dnl_from_transitions(ideal)
    assert len(dnl) == 62 and np.allclose(dnl, 0) and missing == 0
    wide = ideal.copy()
    wide[10:] += 0.5
    dnl, _ = measure.dnl_from_transitions(wide)
    assert dnl[9] == pytest.approx(0.5) and np.count_nonzero(dnl) == 1
    narrow = ideal.copy()
    narrow[20] = narrow[21]
    dnl, missing = measure.dnl_from_transitions(narrow)
    assert missing == 1 and dnl.min() == pytest.approx(-1.0)
    with pytest.raises(measure.RecordError):
        measure.dnl_from_transitions([1.0, np.nan, 3.0, 4.0])


def test_crossings_and_slope_sign():
    x = np.linspace(0, 4 * np.pi, 4001)
    points, slopes = measure.crossings(x, np.sin(x))
    assert np.allclose(points, [np.pi, 2 * np.pi, 3 * np.pi], atol=1e-6)
    assert np.sign(slopes).tolist() == [-1, 1, -1]


def test_sndr_of_a_clean_and_a_noisy_sine():
    n, signal_bin = 128, 5
    k = np.arange(n)
    sine = np.sin(2 * np.pi * signal_bin * k / n)
    assert measure.sndr_db(sine, signal_bin) > 200
    rng = np.random.default_rng(7)
    noise = rng.standard_normal(n) * 0.01
    expected = 10 * np.log10(0.5 / np.var(noise))
    assert measure.sndr_db(sine + noise, signal_bin) == pytest.approx(expected, abs=0.3)
    assert measure.sndr_db(2 * sine + noise, signal_bin) == pytest.approx(expected + 6.02, abs=0.3)


def test_sndr_of_ideal_six_bit_quantiser():
    n, signal_bin = 4096, 59
    k = np.arange(n)
    codes = np.floor(32 + 31.999 * np.sin(2 * np.pi * signal_bin * k / n))
    assert measure.sndr_db(codes, signal_bin) == pytest.approx(6.02 * 6 + 1.76, abs=0.5)
    with pytest.raises(measure.RecordError):
        measure.sndr_db(codes, 0)


def test_average_power():
    time = np.linspace(0, 10e-9, 101)
    volts = np.full_like(time, 1.2)
    amps = np.where(time < 5e-9, 0.01, 0.02)
    assert measure.average_power_mw(time, volts, amps, 0, 4e-9) == pytest.approx(12.0)
    assert measure.average_power_mw(time, volts, amps, 6e-9, 10e-9) == pytest.approx(24.0)
    with pytest.raises(measure.RecordError):
        measure.average_power_mw(time, volts, amps, 0, 20e-9)


def test_plots_fail_without_their_runs(tmp_path):
    from bilfold import plots
    for plot in (plots.dnl_plot, plots.replica_plot, plots.inl_plot):
        with pytest.raises(measure.RecordError, match="no .* (run|draw) under"):
            plot(tmp_path, tmp_path / "out.png")
    assert plots.main(["plots", str(tmp_path), str(tmp_path / "doc")]) == 1


def test_inl_plot_draws_the_worst_draw(tmp_path):
    from bilfold import plots
    for number, scale in ((1, 0.5), (2, 1.5)):
        folder = tmp_path / "inl" / f"typ_sample_{number}"
        folder.mkdir(parents=True)
        codes = np.arange(1, 64)
        shape = scale * np.sin(codes / 10)
        rows = "\n".join(f"{c} {m:.5f} {m * 0.9:.5f}" for c, m in zip(codes, shape))
        (folder / "inl_codes.txt").write_text("transition model_inl_lsb transistor_inl_lsb\n" + rows + "\n")
    plots.inl_plot(tmp_path, tmp_path / "inl.png")
    assert (tmp_path / "inl.png").stat().st_size > 1000


def test_worst_draw_either_order():
    from bilfold import plots
    small = np.array([[1, 0.2, 0.1], [2, -0.4, 0.0]])
    large = np.array([[1, 0.1, 0.9], [2, -0.9, 0.0]])
    assert plots.worst_draw([small, large]) is large
    assert plots.worst_draw([large, small]) is large
