import pytest

from bilfold import netlist
from bilfold.measure import RecordError

UNITS = """.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.4u pre_layout=0
Cw0 a b 1f
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.4u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.4u pre_layout=0 m=2
X3 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.4u pre_layout=0
X4 b g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.4u pre_layout=0
X5 a b vss rppd l=18.5u w=2.5u b=0
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_units_become_one_device_with_their_count():
    merged = devices(netlist.merge_parallel(UNITS))
    assert set(merged) == {"X0", "X3", "X4", "X5"}
    words = merged["X0"]
    assert words[1:6] == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    values = parameters(words)
    assert float(values["m"]) == 4
    assert values["w"] == "2u" and values["l"] == "0.4u" and values["pre_layout"] == "0"


def test_junctions_are_summed_onto_the_nets_they_touch():
    # on net a: X0 drain, X1 source, X2 drain twice; on vss the other sides
    values = parameters(devices(netlist.merge_parallel(UNITS))["X0"])
    count = float(values["m"])
    assert float(values["ad"]) * count == pytest.approx(8e-12)
    assert float(values["as"]) * count == pytest.approx(9e-12)
    assert float(values["pd"]) * count == pytest.approx(24e-6)
    assert float(values["ps"]) * count == pytest.approx(26e-6)


def test_other_sizes_models_and_elements_are_kept_apart():
    text = netlist.merge_parallel(UNITS)
    merged = devices(text)
    assert parameters(merged["X3"])["w"] == "4u"
    assert merged["X4"][5] == "sg13_lv_pmos"
    assert "X5 a b vss rppd l=18.5u w=2.5u b=0" in text
    assert "Cw0 a b 1f" in text
    assert text.splitlines()[0] == ".subckt cell a b g vdd vss"
    assert text.splitlines()[-1] == ".ends cell"
    assert netlist.device_count(UNITS) == 5 and netlist.device_count(text) == 3


def test_continuation_lines_are_read():
    text = "X0 a g vss vss sg13_lv_nmos w=2u\n+ l=0.4u\nX1 a g vss vss sg13_lv_nmos w=2u l=0.4u\n"
    merged = devices(netlist.merge_parallel(text))
    assert list(merged) == ["X0"]
    assert float(parameters(merged["X0"])["m"]) == 2


def test_a_garbled_parameter_fails():
    with pytest.raises(RecordError, match="unparsed"):
        netlist.merge_parallel("X0 a g vss vss sg13_lv_nmos w=2u 0.4u\n")
    with pytest.raises(RecordError, match="not a number"):
        netlist.merge_parallel("X0 a g vss vss sg13_lv_nmos w=2u l=0.4u ad=two\n")


def test_a_missing_or_empty_netlist_fails(tmp_path):
    assert netlist.main(["netlist", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\n.ends cell\n")
    assert netlist.main(["netlist", str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert netlist.main(["netlist"]) == 2


def test_the_written_netlist_says_what_wrote_it(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(UNITS)
    assert netlist.main(["netlist", str(source), str(tmp_path / "out.spice")]) == 0
    written = (tmp_path / "out.spice").read_text()
    assert written.startswith("* cell.spice with parallel MOS units merged, written by python3 -m bilfold.netlist")
    assert netlist.device_count(written) == 3
