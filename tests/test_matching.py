import numpy as np
import pytest

from bilfold import dnl, matching, measure, mismatch

VDD = 1.2


def test_inl_endpoint_known_bow():
    levels = np.arange(1, 64, dtype=float)
    levels[31] += 0.4
    inl = measure.inl_endpoint(levels)
    assert inl[31] == pytest.approx(0.4)
    assert np.abs(np.delete(inl, 31)).max() < 1e-12
    # a gain error alone is no INL
    assert np.abs(measure.inl_endpoint(2 * levels - 5)).max() == pytest.approx(0.4)


def test_inl_endpoint_rejects_garbled_levels():
    with pytest.raises(measure.RecordError):
        measure.inl_endpoint([1.0, np.nan, 3.0])
    with pytest.raises(measure.RecordError):
        measure.inl_endpoint(np.arange(63, 0, -1.0))


def test_fine_figures_from_known_crossings():
    vd = np.linspace(-0.0375, 0.0375, 601)
    x = vd / dnl.LSB + 32
    preamp = 0.05 * (x - 32.10)
    fine = -6e-6 * (x - 32.35)
    figures = matching.fine_figures(vd, preamp, fine)
    assert figures["preamp_offset_lsb"] == pytest.approx(0.10, abs=1e-6)
    assert figures["folder_error_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["fine_slope_ua_per_lsb"] == pytest.approx(6.0, rel=1e-6)
    swapped = matching.fine_figures(vd, -0.05 * (x - 31.90), 6e-6 * (x - 31.65))
    assert swapped["preamp_offset_lsb"] == pytest.approx(-0.10, abs=1e-6)
    assert swapped["folder_error_lsb"] == pytest.approx(-0.25, abs=1e-6)


def test_fine_figures_need_exactly_one_crossing():
    vd = np.linspace(-0.0375, 0.0375, 601)
    x = vd / dnl.LSB + 32
    with pytest.raises(measure.RecordError, match="0 crossings"):
        matching.fine_figures(vd, x * 0 + 1.0, x - 32)
    with pytest.raises(measure.RecordError, match="2 crossings"):
        matching.fine_figures(vd, (x - 31) * (x - 33), x - 32)


def test_comparator_offset_through_the_slope():
    assert matching.comparator_figures(1.2, 6.0)["comparator_offset_lsb"] == pytest.approx(0.2)
    assert matching.comparator_figures(-1.2, 12.0)["comparator_offset_lsb"] == pytest.approx(-0.1)
    with pytest.raises(measure.RecordError):
        matching.comparator_figures(1.0, 0.0)


def test_per_channel_offsets_move_only_their_own_transitions():
    vd = np.linspace(-0.45, 0.45, 4001)
    x = vd / dnl.LSB + 32
    signals = [(-1) ** np.floor((x - i) / 16) * (np.abs(((x - i) % 16) - 8) - 8) * -1e-6 for i in range(16)]
    plain, slopes = dnl.transitions(vd, signals, 0.0)
    offsets = np.zeros(16)
    offsets[5] = 0.3e-6
    moved = dnl.transitions(vd, signals, offsets)[0] - plain
    codes = np.arange(1, 64)
    own = codes % 16 == 5
    assert np.allclose(np.abs(moved[own]), 0.3, atol=1e-3)
    assert np.abs(moved[~own]).max() < 1e-9


def offset_record(flips, vdd=VDD):
    """Strobe and outputs for comparators whose outputs rise at the given ramp differences."""
    time = np.arange(0, mismatch.START + mismatch.RAMP + 2 * mismatch.PERIOD, 10e-12)
    strobe = np.where(((time - 2.5e-9) % 5e-9) < 2.5e-9, vdd, 0.0) * (time >= 2.5e-9)
    difference = -mismatch.RAMP_UA + 2 * mismatch.RAMP_UA * (time - mismatch.START) / mismatch.RAMP
    columns = {"time": time, "v(strobe)": strobe}
    edges = measure.edges(time, strobe, vdd / 2, falling=False)
    for index, flip in enumerate(flips):
        level = np.zeros_like(time)
        for edge in edges:
            at_edge = -mismatch.RAMP_UA + 2 * mismatch.RAMP_UA * (edge - mismatch.START) / mismatch.RAMP
            if at_edge > flip:
                level[time >= edge + 0.3e-9] = vdd
                break
        columns[f"v(out{index})"] = level
    return columns, difference


def test_offsets_from_a_ramp_both_signs():
    columns, _ = offset_record([1.3, -2.6])
    found = mismatch.offsets_ua(columns, VDD, channels=2)
    # steps of 0.2 uA, read to half a step
    assert found[0] == pytest.approx(1.3, abs=0.11)
    assert found[1] == pytest.approx(-2.6, abs=0.11)


def test_offsets_outside_the_ramp_fail():
    columns, _ = offset_record([9.0])
    with pytest.raises(measure.RecordError, match="does not flip"):
        mismatch.offsets_ua(columns, VDD, channels=1)
    columns, _ = offset_record([-9.0])
    with pytest.raises(measure.RecordError, match="does not flip"):
        mismatch.offsets_ua(columns, VDD, channels=1)


def test_record_lists_failures_and_the_worst_in_either_order(tmp_path):
    runs = tmp_path / "runs"
    names = ["inl_lsb", "dnl_lsb", "missing_codes", "fine_inl_lsb", "fine_dnl_lsb", "fine_missing_codes",
             "offset_sigma_ua", "min_slope_ua_per_lsb"]
    for order, values in enumerate(([0.9, 0.5], [0.4, 1.1])):
        target = tmp_path / f"record{order}.txt"
        for sample, inl in enumerate(values + [None], start=1):
            folder = runs / f"order{order}" / f"typ_sample_{sample}"
            folder.mkdir(parents=True)
            if inl is None:
                (folder / "mismatch_failure.txt").write_text("no crossing found for transitions [7]\n")
            else:
                (folder / "mismatch_draw.txt").write_text("".join(f"{n} = {inl if n == 'inl_lsb' else 0.1}\n" for n in names))
        mismatch.record(runs / f"order{order}", target)
        text = target.read_text()
        assert "failed: no crossing found for transitions [7]" in text
        assert f"inl_lsb {max(values):.3f}" in text
        assert "of 3:" in text


def test_record_without_runs_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        mismatch.record(tmp_path, tmp_path / "out.txt")


def test_hold_edges_fall_where_the_sine_passes_each_level_rising():
    from bilfold import folder_settle
    edges = folder_settle.hold_edges()
    omega = 2 * np.pi * folder_settle.FREQUENCY
    for crossing, edge in zip(folder_settle.CROSSINGS, edges):
        level = folder_settle.AMPLITUDE * np.sin(omega * edge) / folder_settle.LSB + 32
        assert level == pytest.approx(crossing + folder_settle.OFFSET_LSB, abs=1e-6)
        assert np.cos(omega * edge) > 0
    assert np.all(np.diff(edges) > folder_settle.HOLD + 4 * 5e-9)


def test_clock_falls_on_each_hold_edge_and_holds():
    from bilfold import folder_settle
    edges = folder_settle.hold_edges()
    text = folder_settle.clock_source(edges)
    values = text[text.index("pwl(") + 4:-1].split()
    times = np.array([float(v) for v in values[0::2]])
    levels = np.array([1.2 if v == "{vdd}" else 0.0 for v in values[1::2]])
    assert np.all(np.diff(times) > 0)
    falls = measure.edges(times, levels, 0.6, falling=True)
    rises = measure.edges(times, levels, 0.6, falling=False)
    for edge in edges:
        assert np.min(np.abs(falls - edge)) < 1e-12
        after = rises[rises > edge]
        assert after[0] - edge == pytest.approx(folder_settle.HOLD)


def settle_columns(tau, sign=1.0, ready=1.2, held_lsb=1.5):
    from bilfold import folder_settle
    edge = 100e-9
    time = np.arange(90e-9, edge + folder_settle.HOLD + 1e-9, 5e-12)
    after = np.clip(time - edge, 0, None)
    held = held_lsb * folder_settle.LSB
    columns = {"time": time, "v(ready)": np.full_like(time, ready),
               "v(hp)": 0.8 + sign * held / 2 + 0 * time, "v(hn)": 0.8 - sign * held / 2 + 0 * time}
    for output in folder_settle.OUTPUTS:
        final = sign * 8e-6 * held_lsb
        columns[f"i(vsense_{output}p)"] = 100e-6 + final / 2 - 40e-6 * np.exp(-after / tau) * (time > edge)
        columns[f"i(vsense_{output}n)"] = 100e-6 - final / 2
    return columns, edge


def test_folder_settling_of_a_known_exponential_either_sign():
    from bilfold import folder_settle
    for sign in (1.0, -1.0):
        columns, edge = settle_columns(0.3e-9, sign)
        worst, residuals = folder_settle.settle(columns, edge, 32, 1.2)
        # 40 uA decaying to a quarter of the 8 uA/LSB slope: 0.3 ns x ln(40 / 2)
        assert worst == pytest.approx(0.3e-9 * np.log(40 / 2), rel=0.02)
        assert abs(residuals["own4"]) < 0.01
    columns, edge = settle_columns(0.6e-9)
    slow, _ = folder_settle.settle(columns, edge, 32, 1.2)
    assert slow == pytest.approx(2 * 0.3e-9 * np.log(40 / 2), rel=0.02)


def test_folder_settling_slope_follows_the_held_input():
    from bilfold import folder_settle
    # the same final current over a held input twice as far from the crossing is half the
    # slope, so the quarter-LSB band is half as wide and settling takes longer
    near, edge = settle_columns(0.3e-9, held_lsb=1.0)
    far, _ = settle_columns(0.3e-9, held_lsb=2.0)
    for output in folder_settle.OUTPUTS:
        far[f"i(vsense_{output}p)"] = near[f"i(vsense_{output}p)"]
        far[f"i(vsense_{output}n)"] = near[f"i(vsense_{output}n)"]
    quick, _ = folder_settle.settle(near, edge, 32, 1.2)
    slow, _ = folder_settle.settle(far, edge, 32, 1.2)
    assert quick == pytest.approx(0.3e-9 * np.log(40 / 2), rel=0.02)
    assert slow == pytest.approx(0.3e-9 * np.log(40 / 1), rel=0.02)


def test_folder_settling_needs_the_bias_ready_and_a_sane_hold():
    from bilfold import folder_settle
    columns, edge = settle_columns(0.3e-9, ready=0.0)
    with pytest.raises(measure.RecordError, match="not ready"):
        folder_settle.settle(columns, edge, 32, 1.2)
    columns, edge = settle_columns(0.3e-9, held_lsb=9.0)
    with pytest.raises(measure.RecordError, match="far from crossing"):
        folder_settle.settle(columns, edge, 32, 1.2)


def test_calibration_record_lists_failures_and_ranges_in_either_order(tmp_path):
    from bilfold import calibration
    for order, ratios in enumerate(([0.93, 1.04], [1.04, 0.93])):
        runs = tmp_path / f"order{order}"
        for sample, ratio in enumerate(ratios + [None], start=1):
            folder = runs / f"slow_cold_sample_{sample}"
            folder.mkdir(parents=True)
            if ratio is None:
                (folder / "command.log").write_text("error: the search never raises done\n")
            else:
                (folder / "command.log").write_text(f"settle_clocks = 28\nfinal_code = {17 + sample}\nrange_ratio = {ratio}\n")
        target = tmp_path / f"record{order}.txt"
        calibration.record(runs, target)
        text = target.read_text()
        assert "range_ratio over 2 of 3 draws: 0.93 to 1.04" in text
        assert "failed: the search never raises done" in text
    with pytest.raises(measure.RecordError):
        calibration.record(tmp_path / "empty", tmp_path / "out.txt")


def test_record_command_dispatch(tmp_path):
    written = []
    assert measure.record_command(["m"], written.append, "usage") is None
    assert measure.record_command(["m", "--bogus"], written.append, "usage") == 2
    assert measure.record_command(["m", "--record", "runs", "out"], lambda runs, target: written.append((runs, target)), "usage") == 0
    assert written == [("runs", "out")]

    def failing(runs, target):
        raise measure.RecordError("no sample folders")
    assert measure.record_command(["m", "--record", "runs", "out"], failing, "usage") == 1
