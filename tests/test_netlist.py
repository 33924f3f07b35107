"""Known answers of the shorted-device filter on small extracted netlists."""

import pytest

from tsense import netlist
from tsense.waveform import MeasurementError

EXTRACTED = """* cell, extracted by Magic
.subckt cell vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X1 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0 ps=0 w=1u l=0.5u pre_layout=0
X2 vss vss vss vss npn13g2 nx=1
X3 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u
X4 vss vss vss rhigh l=4u w=0.5u b=0
X5 out vss
+ vss vss sg13_lv_nmos w=1u l=0.5u
X6 in in vss vss sg13_lv_nmos w=1u l=0.5u
Cw0 in vss 1e-15
Cw1 vss vss 1e-15
.ends cell
"""


def test_shorted_devices_go_and_the_rest_stay():
    text, dropped = netlist.without_shorted_devices(EXTRACTED)
    assert dropped == 4
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert names == ["X0", "X5", "X6", "Cw0", "Cw1"]
    assert "X5 out vss vss vss sg13_lv_nmos" in text
    assert text.splitlines()[1] == ".subckt cell vdd vss in out"
    assert text.rstrip().endswith(".ends cell")


def test_a_device_with_two_nets_is_kept():
    text, dropped = netlist.without_shorted_devices(
        ".subckt cell a b\nX0 a b b b sg13_lv_nmos w=1u l=1u\nX1 b b b b sg13_lv_nmos w=1u l=1u\n.ends cell\n")
    assert dropped == 1
    assert "X0 a b b b" in text and "X1" not in text


@pytest.mark.parametrize("garbled", [
    "",
    "X0 a a a a sg13_lv_nmos\n",
    ".subckt cell a\nX0 a\n.ends cell\n",
    "+ a b\n.subckt cell a\n.ends cell\n",
    ".subckt one a\n.ends one\n.subckt two a\n.ends two\n",
])
def test_garbled_netlists_fail(garbled):
    with pytest.raises(MeasurementError):
        netlist.without_shorted_devices(garbled)


def test_main_fails_without_its_input(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert netlist.main([]) == 2


def test_main_writes_the_filtered_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    assert netlist.main([str(source), str(tmp_path / "own" / "cell.spice")]) == 0
    written = (tmp_path / "own" / "cell.spice").read_text()
    assert written.startswith("* cell.spice less its 4 shorted devices")
    assert "X2 " not in written and "X6 in in vss vss" in written
