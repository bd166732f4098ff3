import numpy as np
import pytest

from bilfold import calibration, dnl, folder_settle, held_trim, measure, post, replica_sweep

PERIOD = 5e-9


def clock(time, vdd=1.2):
    return np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0)


def step(time, at, vdd=1.2):
    return np.where(time >= at, vdd, 0.0)


def trim_columns(time, changes, vdd=1.2):
    """Trim bit waveforms from (time, code) pairs."""
    code = np.zeros_like(time, dtype=int)
    for at, value in changes:
        code[time >= at] = value
    return {f"v(trim{bit})": np.where(code >> bit & 1, vdd, 0.0) for bit in range(5)}


@pytest.mark.parametrize("reset_at, ready_at", [(200e-9, 300e-9), (300e-9, 200e-9)])
def test_settle_counts_from_the_later_start(reset_at, ready_at):
    time = np.arange(0, 600e-9, 5e-12)
    columns = {"time": time, "v(dclk)": clock(time), "v(reset_source)": step(time, reset_at),
               "v(ready)": step(time, ready_at), "v(done)": step(time, 500e-9)}
    # last change 20 clock periods after the later start, just after a falling edge
    columns.update(trim_columns(time, [(310e-9, 16), (402.6e-9, 13)]))
    figures = calibration.settle(columns, 1.2)
    assert figures["final_code"] == 13
    assert figures["settle_clocks"] == 21
    assert figures["ready_ns"] == pytest.approx(ready_at * 1e9, abs=0.01)


def test_settle_fails_without_ready_or_done():
    time = np.arange(0, 600e-9, 5e-12)
    columns = {"time": time, "v(dclk)": clock(time), "v(reset_source)": step(time, 100e-9),
               "v(ready)": np.zeros_like(time), "v(done)": step(time, 500e-9)}
    columns.update(trim_columns(time, [(310e-9, 16)]))
    with pytest.raises(measure.RecordError, match="ready"):
        calibration.settle(columns, 1.2)
    columns["v(ready)"] = step(time, 150e-9)
    columns["v(done)"] = np.zeros_like(time)
    with pytest.raises(measure.RecordError, match="done"):
        calibration.settle(columns, 1.2)


def test_range_ratio_from_the_rising_crossing():
    time = np.linspace(0, 2e-6, 2001)
    vd = np.clip((time - 0.4e-6) / 1.5e-6 * 0.3, 0, None)
    # the pair reaches 90% at 110 mV: ratio 2 x 110 / 200
    difference = (vd - 0.11) * 1e-4
    columns = {"time": time, "v(vd)": vd, "i(vsink_p)": difference, "i(vsink_n)": np.zeros_like(time)}
    ratio, x90 = calibration.range_ratio(columns)
    assert x90 == pytest.approx(0.11, abs=1e-4)
    assert ratio == pytest.approx(1.1, abs=1e-3)
    columns["i(vsink_p)"] = -difference
    with pytest.raises(measure.RecordError):
        calibration.range_ratio(columns)


def fine_signals(x, shift=0.0):
    """Triangular folds of F0..F15 crossing at integer codes, rising in even folds."""
    signals = []
    for index in range(16):
        phase = (x - index - shift) / 16
        signals.append((-1) ** np.floor(phase) * (np.abs(((x - index - shift) % 16) - 8) - 8) * -1e-6)
    return signals


def test_transitions_of_ideal_folds():
    vd = np.linspace(-0.45, 0.45, 4001)
    x = vd / 0.0125 + 32
    levels, slopes = dnl.transitions(vd, fine_signals(x), 0.0)
    assert np.allclose(levels, np.arange(1, 64), atol=2e-3)
    assert np.sign(slopes[15]) == -np.sign(slopes[0])
    widths, missing = measure.dnl_from_transitions(levels)
    assert np.abs(widths).max() < 5e-3 and missing == 0


def test_offset_moves_rising_and_falling_crossings_apart():
    vd = np.linspace(-0.45, 0.45, 4001)
    x = vd / 0.0125 + 32
    signals = fine_signals(x)
    plain, slopes = dnl.transitions(vd, signals, 0.0)
    shifted, _ = dnl.transitions(vd, signals, 0.5e-6)
    moved = shifted - plain
    # 0.5 uA over a 1 uA/LSB slope: half an LSB, later on rising and earlier on falling crossings
    assert np.allclose(moved[slopes > 0], 0.5, atol=1e-3)
    assert np.allclose(moved[slopes < 0], -0.5, atol=1e-3)


def test_transitions_report_a_missing_crossing():
    vd = np.linspace(-0.45, 0.45, 4001)
    x = vd / 0.0125 + 32
    signals = fine_signals(x)
    signals[3] = np.full_like(x, 1e-6)
    with pytest.raises(measure.RecordError, match="no crossing"):
        dnl.transitions(vd, signals, 0.0)


def test_flip_code():
    assert replica_sweep.flip_code(np.array([2.0, 1.0, -1.0, -3.0])) == pytest.approx(1.5)
    assert replica_sweep.flip_code(np.array([-2.0, -1.0, -3.0])) is None


def test_settle_time_window():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 3e-9, 5e-6, 1e-6) + np.where((time > 6e-9) & (time < 6.2e-9), 1e-6, 0)
    assert folder_settle.settle_time(time, current, 1e-6, 0.5e-6, 1e-9, 5e-9) == pytest.approx(2e-9, abs=2e-12)
    assert folder_settle.settle_time(time, current, 1e-6, 0.5e-6, 1e-9, 8e-9) == pytest.approx(5.2e-9, abs=2e-12)
    assert folder_settle.settle_time(time, current, 1e-6, 0.5e-6, 4e-9, 5e-9) == 0.0



def test_settle_time_interpolates_between_coarse_steps():
    time = np.arange(0, 10e-9, 50e-12)
    tau, step = 0.4e-9, 2e-9
    current = 1e-6 + np.where(time < step, 8e-6, 8e-6 * np.exp(-(time - step) / tau))
    exact = step + tau * np.log(8e-6 / 0.25e-6) - 1e-9
    assert folder_settle.settle_time(time, current, 1e-6, 0.25e-6, 1e-9, 6e-9) == pytest.approx(exact, abs=5e-12)
    falling = 1e-6 - (current - 1e-6)
    assert folder_settle.settle_time(time, falling, 1e-6, 0.25e-6, 1e-9, 6e-9) == pytest.approx(exact, abs=5e-12)


def test_codes_need_calibration_done(tmp_path, monkeypatch):
    time = np.arange(0, 200e-9, 10e-12)
    columns = {"time": time, "v(dclk)": clock(time), "v(done)": step(time, 150e-9)}
    for bit in range(6):
        columns[f"v(q{bit})"] = np.full_like(time, 1.2 if bit == 0 else 0.0)
    codes, edges = post.read_codes(columns, 1.2, 157.5e-9, 5)
    assert codes.tolist() == [1] * 5
    assert edges[0] == pytest.approx(157.5e-9, abs=20e-12)
    with pytest.raises(measure.RecordError, match="not done"):
        post.read_codes(columns, 1.2, 52.5e-9, 5)
    with pytest.raises(measure.RecordError, match="edges early"):
        post.read_codes(columns, 1.2, 157.5e-9, 20)
    with pytest.raises(measure.RecordError, match="no clock edge"):
        post.read_codes(columns, 1.2, 155e-9, 5)


def test_tap_error_in_lsb():
    time = np.linspace(0, 20e-9, 20001)
    columns = {"time": time, "v(xadc.strobe)": clock(time), "v(vrt)": np.full_like(time, 1.05),
               "v(vrb)": np.full_like(time, 0.55)}
    for position in post.TAPS:
        columns[post.tap_name(position)] = np.full_like(time, 0.55 + (position + 8) * 0.5 / 80)
    columns[post.tap_name(32)] = columns[post.tap_name(32)] + 0.25 * 0.0125 * (time > 12e-9)
    assert post.worst_tap_error_lsb(columns, 1.2, 0, 10e-9) == pytest.approx(0, abs=1e-6)
    assert post.worst_tap_error_lsb(columns, 1.2, 0, 20e-9) == pytest.approx(0.25, abs=1e-6)


def settle_columns(edges, lag_lsb):
    """Outputs of 2 uA/LSB about each crossing, still lag_lsb behind the held input at the
    strobe and settled by the end of the hold."""
    time = np.arange(0, edges[-1] + 8e-9, 20e-12)
    held = np.zeros_like(time)
    lag = np.zeros_like(time)
    for crossing, edge in zip(folder_settle.CROSSINGS, edges):
        inside = (time >= edge - 1e-9) & (time < edge + folder_settle.HOLD)
        held[inside] = crossing + 1.0
        lag[inside] = np.where(time[inside] < edge + 2.6e-9, lag_lsb, 0.0)
    position = np.where(held > 0, 1.0, 0.0)
    columns = {"time": time, "v(ready)": np.full_like(time, 1.2),
               "v(hp)": 0.6 + (held - 32) * folder_settle.LSB / 2, "v(hn)": 0.6 - (held - 32) * folder_settle.LSB / 2}
    for output in folder_settle.OUTPUTS:
        columns[f"i(vsense_{output}p)"] = 1e-6 * (position - lag)
        columns[f"i(vsense_{output}n)"] = -1e-6 * (position - lag)
    return columns


def test_apparent_crossings_move_by_the_lag_at_the_strobe():
    edges = [100e-9, 130e-9, 160e-9]
    settled = folder_settle.apparent_crossings(settle_columns(edges, 0.0), edges)
    lagging = folder_settle.apparent_crossings(settle_columns(edges, 0.3), edges)
    for crossing in folder_settle.CROSSINGS:
        assert settled[(crossing, "own4")] == pytest.approx(crossing, abs=1e-6)
        assert lagging[(crossing, "prev3")] == pytest.approx(crossing + 0.3, abs=1e-6)
    assert folder_settle.crossing_shift(lagging, settled) == pytest.approx(0.3, abs=1e-6)


def test_settling_past_the_strobe_is_timed_to_its_end():
    edges = [100e-9, 130e-9, 160e-9]
    columns = settle_columns(edges, 0.3)
    for crossing, edge in zip(folder_settle.CROSSINGS, edges):
        worst, residuals = folder_settle.settle(columns, edge, crossing, 1.2)
        assert worst == pytest.approx(2.6e-9, abs=25e-12)
        assert residuals["own4"] == pytest.approx(-0.3, abs=1e-6)


def drifting_columns(edges, drift_lsb, follow):
    """The held input drifts by drift_lsb over each hold after 1 ns; the outputs follow it
    exactly, or stay at their response to the input held at 1 ns."""
    columns = settle_columns(edges, 0.0)
    time = columns["time"]
    drift = np.zeros_like(time)
    for edge in edges:
        inside = (time >= edge + 1e-9) & (time < edge + folder_settle.HOLD)
        drift[inside] = drift_lsb * (time[inside] - edge - 1e-9) / (folder_settle.HOLD - 1e-9)
    columns["v(hp)"] = columns["v(hp)"] + drift * folder_settle.LSB / 2
    columns["v(hn)"] = columns["v(hn)"] - drift * folder_settle.LSB / 2
    if follow:
        for output in folder_settle.OUTPUTS:
            columns[f"i(vsense_{output}p)"] = columns[f"i(vsense_{output}p)"] + 1e-6 * drift
            columns[f"i(vsense_{output}n)"] = columns[f"i(vsense_{output}n)"] - 1e-6 * drift
    return columns


def test_settling_follows_a_drifting_held_input():
    edges = [100e-9, 130e-9, 160e-9]
    following = drifting_columns(edges, -0.9, True)
    standing = drifting_columns(edges, -0.9, False)
    for crossing, edge in zip(folder_settle.CROSSINGS, edges):
        worst, residuals = folder_settle.settle(following, edge, crossing, 1.2)
        assert worst == pytest.approx(0.0, abs=1e-12)
        assert residuals["own4"] == pytest.approx(0.0, abs=1e-3)
        # a standing output is judged against the input held at the end, which it misses by
        # the drift still to come
        rate = 0.9 / 6.5e-9
        to_come = rate * (folder_settle.HOLD - folder_settle.FINAL_BEFORE_END - 1e-9)
        worst, residuals = folder_settle.settle(standing, edge, crossing, 1.2)
        assert worst == pytest.approx(1e-9 + (to_come - 0.25) / rate, abs=30e-12)
        assert residuals["own4"] == pytest.approx(-(to_come - rate * 1.5e-9), abs=0.01)
    found = folder_settle.apparent_crossings(following, edges)
    for crossing in folder_settle.CROSSINGS:
        assert found[(crossing, "own4")] == pytest.approx(crossing, abs=1e-6)


def test_crossing_shift_takes_the_largest_in_either_order():
    first = {(16, "own4"): 16.0, (32, "own4"): 32.1}
    second = {(16, "own4"): 16.2, (32, "own4"): 32.0}
    assert folder_settle.crossing_shift(first, second) == pytest.approx(0.2)
    assert folder_settle.crossing_shift(second, first) == pytest.approx(0.2)
    with pytest.raises(measure.RecordError):
        folder_settle.crossing_shift(first, {(16, "own4"): 16.0})
    with pytest.raises(measure.RecordError):
        folder_settle.crossing_shift({}, {})


def held_sine(edges, delays, step=10e-12):
    """The differential input tracking the ideal sine, held from each edge plus its delay to
    the end of the hold, with the bias ready."""
    time = np.arange(380e-9, edges[-1] + folder_settle.HOLD + 1e-9, step)
    sampled = time.copy()
    for edge, delay in zip(edges, delays):
        sampled[(time >= edge + delay) & (time < edge + folder_settle.HOLD)] = edge + delay
    held = folder_settle.AMPLITUDE * np.sin(2 * np.pi * folder_settle.FREQUENCY * sampled)
    return {"time": time, "v(ready)": np.full_like(time, 1.2), "v(hp)": 0.8 + held / 2, "v(hn)": 0.8 - held / 2}


def write_record(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_aperture_delay_is_recovered_and_led(tmp_path):
    edges = folder_settle.hold_edges()
    delays = [0.23e-9, 0.15e-9, -0.03e-9]
    write_record(tmp_path / "aperture.txt", held_sine(edges, delays))
    found = folder_settle.measured_aperture(tmp_path / "aperture.txt", edges, 1.2)
    assert found == pytest.approx(delays, abs=0.1e-12)

    # led by the measured delays, the holds catch the sine one LSB above each crossing
    led = folder_settle.hold_edges(leads=found)
    columns = held_sine(led, delays)
    for crossing, edge in zip(folder_settle.CROSSINGS, led):
        final_at = edge + folder_settle.HOLD - folder_settle.FINAL_BEFORE_END
        held = np.interp(final_at, columns["time"], columns["v(hp)"] - columns["v(hn)"]) / folder_settle.LSB + 32
        assert held == pytest.approx(crossing + folder_settle.OFFSET_LSB, abs=1e-3)


def test_aperture_record_missing_garbled_or_unheld_fails(tmp_path):
    edges = folder_settle.hold_edges()
    with pytest.raises(measure.RecordError, match="no such record"):
        folder_settle.measured_aperture(tmp_path / "aperture.txt", edges, 1.2)

    columns = held_sine(edges, [0.1e-9] * 3)
    write_record(tmp_path / "aperture.txt", columns)
    text = (tmp_path / "aperture.txt").read_text().splitlines()
    (tmp_path / "aperture.txt").write_text("\n".join(text[:-1] + [text[-1][:20]]) + "\n")
    with pytest.raises(measure.RecordError, match="unparsed line"):
        folder_settle.measured_aperture(tmp_path / "aperture.txt", edges, 1.2)

    write_record(tmp_path / "aperture.txt", {name: values[:len(values) // 2] for name, values in columns.items()})
    with pytest.raises(measure.RecordError, match="ends before the last hold"):
        folder_settle.measured_aperture(tmp_path / "aperture.txt", edges, 1.2)

    write_record(tmp_path / "aperture.txt", held_sine(edges, [2e-9] * 3))
    with pytest.raises(measure.RecordError, match="not held there"):
        folder_settle.measured_aperture(tmp_path / "aperture.txt", edges, 1.2)


def test_schematic_takes_the_place_of_one_cell(tmp_path, monkeypatch):
    from bilfold import spice
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\nr1 a b 1\n.ends bias\n.subckt folder x y\nc1 x y 1f\nc2 x 0 2f\n.ends folder\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "folder.spice").write_text(".subckt folder x y\nm1 x y 0 0 n\n.ends folder\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typ"}.items():
        monkeypatch.setenv(name, str(value))
    corner = spice.Corner()
    text = corner.with_schematic("folder", tmp_path).read_text()
    assert "m1 x y 0 0 n" in text and "c2 x 0 2f" not in text and "r1 a b 1" in text
    with pytest.raises(measure.RecordError):
        corner.with_schematic("preamp", tmp_path)


def test_replica_comparison_weighs_the_ratio_loads():
    from bilfold import replica_sweep
    time = np.linspace(0, replica_sweep.sample_times()[-1] + 1e-9, 5001)
    a, b = np.full_like(time, 95e-6), np.full_like(time, 5e-6)
    balanced = replica_sweep.comparison({"time": time, "i(vsink_p)": a, "i(vsink_n)": b})
    assert np.allclose(balanced, 0.0, atol=1e-12)
    above = replica_sweep.comparison({"time": time, "i(vsink_p)": a, "i(vsink_n)": 0.5 * b})
    below = replica_sweep.comparison({"time": time, "i(vsink_p)": 0.5 * b, "i(vsink_n)": a})
    assert np.allclose(above, 0.95 * 2.5e-6) and np.all(below < -80e-6)


def test_code_transfer_of_ideal_folds():
    vd = np.linspace(-0.45, 0.45, 4001)
    widths, missing = held_trim.code_transfer(vd, fine_signals(vd / 0.0125 + 32), 0.0)
    assert np.abs(widths).max() < 1e-6 and missing == 0


def test_code_transfer_follows_one_moved_channel():
    vd = np.linspace(-0.45, 0.45, 4001)
    x = vd / 0.0125 + 32
    signals = fine_signals(x)
    signals[5] = fine_signals(x, shift=0.3)[5]
    widths, missing = held_trim.code_transfer(vd, signals, 0.0)
    # F5's crossings at 5, 21, 37 and 53 move up by 0.3 LSB: the code below widens
    assert widths[[3, 19, 35, 51]] == pytest.approx([0.3] * 4, abs=0.01)
    assert widths[[4, 20, 36, 52]] == pytest.approx([-0.3] * 4, abs=0.01)
    assert missing == 0


def test_code_transfer_with_a_comparator_offset():
    vd = np.linspace(-0.45, 0.45, 4001)
    widths, missing = held_trim.code_transfer(vd, fine_signals(vd / 0.0125 + 32), 0.5e-6)
    # half an LSB later on rising and earlier on falling crossings closes codes 15 and 47
    assert missing == 2
    assert widths[[14, 30, 46]] == pytest.approx([-1.0, 1.0, -1.0], abs=0.01)


def test_code_transfer_counts_a_vanished_crossing():
    vd = np.linspace(-0.45, 0.45, 4001)
    x = vd / 0.0125 + 32
    signals = fine_signals(x)
    # F3 touches zero at 19 and 35 but never crosses, so it reads 1 from 3 to 51
    signals[3] = np.where((x > 11) & (x < 43), np.abs(signals[3]), signals[3])
    widths, missing = held_trim.code_transfer(vd, signals, 0.0)
    assert missing == 2
    assert widths[[17, 30, 31, 34]] == pytest.approx([1.0, -1.0, -1.0, 1.0], abs=0.01)
    assert np.abs(np.delete(widths, [17, 30, 31, 34])).max() < 0.01


def test_code_transfer_refuses_a_garbled_sweep():
    vd = np.linspace(-0.45, 0.45, 4001)
    signals = fine_signals(vd / 0.0125 + 32)
    with pytest.raises(measure.RecordError):
        held_trim.code_transfer(vd[::-1], signals, 0.0)
    with pytest.raises(measure.RecordError):
        held_trim.code_transfer(vd, signals[:15], 0.0)
    with pytest.raises(measure.RecordError):
        held_trim.code_transfer(vd[:2000], [signal[:2000] for signal in signals], 0.0)


@pytest.mark.parametrize("text, value", [("0", 0.0), ("110", 110.0), ("55.5", 55.5)])
def test_search_temperature(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_SEARCH_TEMP", text)
    assert held_trim.search_temperature() == value


@pytest.mark.parametrize("text", [None, "", "cold", "nan"])
def test_search_temperature_missing_or_garbled(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_SEARCH_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEARCH_TEMP", text)
    with pytest.raises(measure.RecordError, match="search_temp"):
        held_trim.search_temperature()


class StubCorner:
    directory = "."

    def includes(self, netlist=None):
        return ".include header.spice\n.include cells.spice\n"


def test_search_deck_runs_at_the_given_temperature(monkeypatch):
    monkeypatch.setattr(calibration.spice, "link_logic", lambda root, directory: "./logic.vvp")
    lines = calibration.calibration_deck(StubCorner(), temperature=0).splitlines()
    # a later .temp overrides the header's
    assert lines.index(".temp 0") > lines.index(".include header.spice")
    plain = calibration.calibration_deck(StubCorner()).splitlines()
    assert not any(line.startswith(".temp") for line in plain)


def test_held_trim_record_lists_every_corner(tmp_path):
    runs = tmp_path / "runs"
    figures = {"ff_low_0_110": "0.65", "tt_low_0_110": "0.285"}
    for name, dnl_lsb in figures.items():
        (runs / name).mkdir(parents=True)
        (runs / name / "command.log").write_text(
            f"dnl_lsb = {dnl_lsb}\nworst_code = 4\nmissing_codes = 0\ntrim_code = 16\n"
            "search_temp_c = 0\nrun_temp_c = 110\n")
    (runs / "ss_low_0_110").mkdir()
    (runs / "ss_low_0_110" / "command.log").write_text("error: the search never raises done\n")
    (runs / "tt_high_0_110").mkdir()
    target = tmp_path / "held.txt"
    held_trim.record(runs, target)
    lines = target.read_text().splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[2:]}
    assert rows["ff_low_0_110"][3] == "0.65" and rows["tt_low_0_110"][3] == "0.285"
    assert " ".join(rows["ss_low_0_110"]) == "failed: the search never raises done"
    assert " ".join(rows["tt_high_0_110"]) == "failed: no figures printed"


def test_held_trim_record_needs_runs(tmp_path):
    with pytest.raises(measure.RecordError):
        held_trim.record(tmp_path / "absent", tmp_path / "held.txt")
    (tmp_path / "empty").mkdir()
    with pytest.raises(measure.RecordError):
        held_trim.record(tmp_path / "empty", tmp_path / "held.txt")
