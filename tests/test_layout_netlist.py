from pathlib import Path

import pytest

from layout import netlist

CASES = Path(__file__).parent / "cases" / "layout_netlist"
ROOT = Path(__file__).parent.parent


def read(*names):
    return netlist.read([CASES / name for name in names], "core")


def test_known_netlist_read_back():
    devices = read("core.spice", "amp.spice", "bias.spice")
    assert list(devices) == ["xamp.xmn", "xamp.xmp", "xamp.xrf", "xamp.xcf", "xbias.xdiode", "xbias.xload"]
    assert devices["xamp.xmn"] == ("xamp.xmn", "nmos", ("out", "in", "vss"), "vss", 2.0, 0.3, 4)
    assert devices["xamp.xrf"] == ("xamp.xrf", "rppd", ("in", "mid"), "vss", 1.0, 23.0, None)
    assert devices["xamp.xcf"] == ("xamp.xcf", "cmim", ("mid", "out"), None, 6.0, 6.0, None)
    assert devices["xbias.xdiode"].nets == ("out", "out", "vdd")
    assert devices["xbias.xdiode"].width == 1.32


def test_continuation_line_joins_its_parameters():
    device = read("core.spice", "amp.spice", "bias.spice")["xamp.xmp"]
    assert (device.kind, device.width, device.length, device.fingers) == ("pmos", 3.0, 0.3, 8)


@pytest.mark.parametrize("case, message", [
    ("missing_parameter.spice", "has no l"),
    ("unknown_device.spice", "unknown device rload"),
    ("missing_subcircuit.spice", "no subcircuit or device amp_fast"),
])
def test_bad_netlist_raises(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        read(case)


def test_missing_top_raises():
    with pytest.raises(netlist.NetlistError, match="no subcircuit core"):
        read("amp.spice", "bias.spice")


def test_project_core_reads():
    files = [ROOT / "netlist/gerlna_core.spice"] + sorted((ROOT / "netlist").glob("lna_*.spice"))
    devices = netlist.read(files, "gerlna_core")
    assert devices["xcancel.xm2"].nets == ("d2", "g2", "vss")
    assert devices["xcancel.xcc2a"].nets == ("cin", "g2")
    assert devices["xbias.xsense_resistor"].nets == ("out", "sense_filtered")
