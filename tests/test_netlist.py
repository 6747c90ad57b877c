from pathlib import Path

import pytest

from gista import netlist

ROOT = Path(__file__).resolve().parent.parent


def test_one_fin_takes_a_fin_pitch_by_half_a_gate_pitch():
    areas = netlist.junction(1)
    assert areas["asej"] == pytest.approx(729e-18)
    assert areas["adej"] == pytest.approx(729e-18)
    assert areas["psej"] == pytest.approx(108e-9)
    assert areas["pdej"] == pytest.approx(108e-9)


def test_junctions_scale_with_fins():
    assert netlist.junction(16)["asej"] == pytest.approx(16 * netlist.junction(1)["asej"])
    assert netlist.junction(3)["pdej"] == pytest.approx(3 * 108e-9)
    with pytest.raises(netlist.NetlistError):
        netlist.junction(0)


GOOD = """.subckt inv a y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: load
Np1 y a vdd vdd pmos_rvt l=20n nfin=3
+ asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
.ends"""


def test_a_netlist_that_follows_the_rule_passes():
    assert netlist.check_junctions(GOOD) == []
    assert [name for name, _ in netlist.devices(GOOD)] == ["Nn1", "Np1"]


def test_a_missing_wrong_or_garbled_area_fails():
    missing = GOOD.replace(" pdej=2.16e-07", "")
    assert netlist.check_junctions(missing) == ["Nn1: pdej missing"]
    swapped = GOOD.replace("asej=1.458e-15", "asej=2.187e-15")
    assert len(netlist.check_junctions(swapped)) == 1
    doubled = GOOD.replace("psej=3.24e-07", "psej=6.48e-07")
    assert len(netlist.check_junctions(doubled)) == 1
    garbled = GOOD.replace("adej=1.458e-15", "adej=1.4x8e-15")
    assert netlist.check_junctions(garbled) == ["Nn1: adej=1.4x8e-15 is not a number"]
    no_fins = GOOD.replace("nfin=2 ", "")
    assert netlist.check_junctions(no_fins) == ["Nn1: no valid nfin"]


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "bench").glob("*.sp")),
                         ids=lambda path: f"{path.parent.name}/{path.name}")
def test_every_device_of_the_project_carries_its_junctions(path):
    assert netlist.check_junctions(path.read_text()) == []
