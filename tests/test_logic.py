from pathlib import Path

import pytest

from bilfold import logic, measure

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def parse_bench(text):
    return logic.parse(text, **logic.BENCHES["logic_bench"])


def parse_reset(text):
    return logic.parse(text, **logic.BENCHES["reset_test"])


def test_bench_figures_and_failures():
    values, entries = parse_bench((CASES / "bench_failures.log").read_text())
    assert values == {"checks": 1250, "failures": 2}
    assert entries[1].endswith("final code 13, expected 12")


def test_reset_figures_and_unknown_outputs():
    values, entries = parse_reset((CASES / "reset_unknown.log").read_text())
    assert values == {"checked_instants": 110, "unknown_outputs": 1}
    assert entries == ["unknown: trim[2] in reset with every other input unknown at 37.6 ns"]


@pytest.mark.parametrize("old, new, reason", [
    ("failures = 2\n", "", "no line for failures"),
    ("checks = 1250", "checks = 12x0", "garbled"),
    ("checks = 1250", "checks = ", "garbled"),
    ("checks = 1250", "checks = -3", "garbled"),
    ("failures = 2", "failures = 1", "2 failure lines"),
    ("failures = 2", "failures = 3", "2 failure lines"),
    ("checks = 1250\n", "checks = 1250\nchecks = 1250\n", "twice"),
    ("checks = 1250\n", "checks = 1250\nfailed = 0\n", "unexpected"),
])
def test_bench_output_that_fails(old, new, reason):
    text = (CASES / "bench_failures.log").read_text()
    assert old in text
    with pytest.raises(measure.RecordError, match=reason):
        parse_bench(text.replace(old, new))


def test_output_without_finish_fails():
    text = (CASES / "bench_failures.log").read_text()
    truncated = "\n".join(text.splitlines()[:-1])
    with pytest.raises(measure.RecordError, match="finish"):
        parse_bench(truncated)
    with pytest.raises(measure.RecordError, match="finish"):
        parse_bench("")
    with pytest.raises(measure.RecordError, match="unknown_outputs"):
        parse_reset((CASES / "reset_unknown.log").read_text().replace("unknown_outputs = 1\n", ""))


def test_simulation_known_answer(tmp_path):
    text = logic.simulate("counts", [CASES / "counts.sv"], tmp_path)
    values, entries = parse_bench(text)
    assert values == {"checks": 41, "failures": 3}
    assert entries == ["failure: case one", "failure: case two", "failure: case three"]


def test_simulation_that_stops_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="status"):
        logic.simulate("stops", [CASES / "stops.sv"], tmp_path)


def test_compilation_that_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="iverilog failed"):
        logic.simulate("broken", [CASES / "broken.sv"], tmp_path)


def test_missing_bench(tmp_path):
    with pytest.raises(measure.RecordError, match="no such bench"):
        logic.sources("no_bench")


def test_reset_test_on_the_rtl(tmp_path):
    values, entries = logic.run_bench("reset_test", tmp_path)
    assert values["unknown_outputs"] == 0
    assert values["checked_instants"] > 100
    assert entries == []


def test_main_exits_non_zero_on_usage_and_errors(tmp_path, monkeypatch, capsys):
    assert logic.main(["logic"]) == 2
    assert logic.main(["logic", "ramp"]) == 2

    def stopped(bench, directory):
        raise measure.RecordError("the simulation did not reach the bench's $finish")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_bench", stopped)
    assert logic.main(["logic", "logic_bench"]) == 1
    assert "checks" not in capsys.readouterr().out
