import os
import stat

import pytest

from bilfold import measure, spice


class Corner:
    def __init__(self, folder):
        self.directory = folder


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")

    def install(body):
        path = tools / "ngspice"
        path.write_text("#!/usr/bin/env bash\n" + body + "\n")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        return Corner(tmp_path)
    return install


def test_a_clean_run_returns_its_log(fake_ngspice):
    corner = fake_ngspice("echo 'No. of Data Rows : 12'")
    assert "Data Rows" in spice.run(corner, "deck", "title\n.end\n")
    assert (corner.directory / "deck.sp").read_text() == "title\n.end\n"


@pytest.mark.parametrize("printed, reason", [
    ("Error: unknown subckt", "an error"),
    ("Bilfold/logic.vvp: Unable to open input file.", "could not open"),
    ("Warning: mismatched XSPICE/co-simulator input counts: 24/0.", "did not load"),
    ("Note: Transient op started", "failed operating point"),
])
def test_a_run_with_a_fault_in_its_log_fails(fake_ngspice, printed, reason):
    corner = fake_ngspice(f"echo '{printed}'")
    with pytest.raises(measure.RecordError, match=reason):
        spice.run(corner, "deck", "title\n.end\n")


def test_a_failing_exit_code_fails(fake_ngspice):
    corner = fake_ngspice("exit 3")
    with pytest.raises(measure.RecordError, match="exited with 3"):
        spice.run(corner, "deck", "title\n.end\n")


def test_logic_link_is_lower_case_and_needs_the_build(tmp_path):
    root = tmp_path / "Project"
    with pytest.raises(measure.RecordError, match="make rtl"):
        spice.link_logic(root, tmp_path)
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "bilfold_cosim.vvp").write_text("vvp")
    name = spice.link_logic(root, tmp_path)
    assert name == name.lower()
    assert (tmp_path / "bilfold_cosim.vvp").read_text() == "vvp"
    assert spice.link_logic(root, tmp_path) == name


STOPPED = "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.5e-07: cause unrecorded.'; exit 1"


def test_a_logic_deck_that_stops_fails_at_once(fake_ngspice):
    corner = fake_ngspice("n=$(cat calls 2>/dev/null || echo 0); echo $((n + 1)) > calls\n" + STOPPED)
    deck = f"title\n{spice.LOGIC_OPTIONS}\n.control\n{spice.LOGIC_TRTOL}\ntran 1n 1u\n.endc\n.end\n"
    with pytest.raises(spice.StoppedEarly, match="timestep too small"):
        spice.run(corner, "deck", deck)
    assert (corner.directory / "calls").read_text().strip() == "1"
    assert "set xtrtol=7" in (corner.directory / "deck.sp").read_text()


def test_a_stop_that_exits_cleanly_still_fails(fake_ngspice):
    corner = fake_ngspice("echo 'doAnalyses: TRAN:  Timestep too small; time = 1.5e-07: cause unrecorded.'")
    with pytest.raises(measure.RecordError, match="timestep too small"):
        spice.run(corner, "deck", "title\n.end\n")



@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    return monkeypatch


@pytest.mark.parametrize("seed, expected", [("", None), ("7", 7), ("12", 12)])
def test_a_mismatch_draw_is_known_by_its_seed(signoff_environment, seed, expected):
    signoff_environment.setenv("SIGNOFF_SEED", seed)
    assert spice.Corner().seed == expected


def test_a_garbled_seed_fails(signoff_environment):
    signoff_environment.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(measure.RecordError, match="not run by signoff"):
        spice.Corner()
