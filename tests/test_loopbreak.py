import numpy as np
import pytest

from jarnic.errors import MeasurementError
from jarnic.loopbreak import (
    LoopBreakError,
    find_net,
    instance_path,
    margins,
    middlebrook,
    net_matches,
    split_output,
)

from conftest import CASES


def case(name):
    return (CASES / name).read_text()


def untouched(before, after, broken):
    """The lines of after, less the inserted injection, paired with those of before."""
    kept = [line for line in after.splitlines() if not line.split()[:1] or line.split()[0] not in (
        broken.voltage_source, f"r{broken.voltage_source[1:]}", broken.current_source)]
    return list(zip(before.splitlines(), kept, strict=True))


# schematic netlist
def test_schematic_splits_both_output_devices():
    text = case("loopbreak_schematic.spice")
    broken = split_output(text)
    assert broken.devices == ["XMPO", "XMNO"]
    assert broken.subckt == "ota"
    assert broken.net == "VB3"
    lines = broken.text.splitlines()
    assert f"XMPO {broken.driver} NE VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32" in lines
    assert f"XMNO {broken.driver} ND VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" in lines


def test_schematic_keeps_every_other_line():
    text = case("loopbreak_schematic.spice")
    broken = split_output(text)
    changed = [(old, new) for old, new in untouched(text, broken.text, broken) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["XMPO", "XMNO"]
    for old, new in changed:
        assert new == old.replace("VB3", broken.driver, 1)


def test_injection_sits_in_the_owner_before_its_ends():
    broken = split_output(case("loopbreak_schematic.spice"))
    lines = broken.text.splitlines()
    ends = lines.index(".ends")
    assert lines[ends - 3:ends] == [
        f"vloopbreak {broken.driver} {broken.junction} dc 0 ac 1",
        f"rloopbreak {broken.junction} VB3 1",
        f"iloopbreak 0 {broken.junction} dc 0 ac 0",
    ]
    assert lines.index(".subckt ota VDD VSS INP INN VB3") < ends - 3


def test_decoys_stay_on_vb3():
    lines = split_output(case("loopbreak_schematic.spice")).text.splitlines()
    assert any(line.startswith("XMCB3 VSS VB3 VSS VSS") for line in lines)
    assert "XR3 G3 VB3 VSS sky130_fd_pr__res_high_po_0p35 L=16" in lines


# extracted netlist
def test_extracted_moves_a_drain_written_as_source():
    text = case("loopbreak_extracted.spice")
    broken = split_output(text)
    assert broken.devices == ["X2", "X3"]
    assert broken.net == "xota_vb3"
    assert broken.subckt == "core"
    lines = broken.text.splitlines()
    assert any(line.startswith(f"X2 VDD xota_ne {broken.driver} VDD ") for line in lines)
    assert any(line.startswith(f"X3 {broken.driver} xota_nd VSS VSS ") for line in lines)
    assert "Cw0 xota_vb3 VSS 6.7e-14" in lines
    assert "Cw1 xota_nd xota_vb3 1.7e-15" in lines
    changed = [old for old, new in untouched(text, broken.text, broken) if old != new]
    assert [old.split()[0] for old in changed] == ["X2", "X3"]


def test_net_names_match_on_their_last_part():
    assert net_matches("VB3", "vb3")
    assert net_matches("xlna_vb3", "vb3")
    assert net_matches("xcore.xlna.vb3", "vb3")
    assert not net_matches("vb30", "vb3")
    assert not net_matches("gnd", "nd")


# wrong counts fail
@pytest.mark.parametrize("name, found", [
    ("loopbreak_none.spice", "none"),
    ("loopbreak_one.spice", "XMPO (ota)"),
    ("loopbreak_three.spice", "XMPO (ota), XMPO2 (ota), XMNO (ota)"),
])
def test_wrong_count_fails(name, found):
    with pytest.raises(LoopBreakError, match=r"expected 2 devices .* found " + found.replace("(", r"\(").replace(")", r"\)")):
        split_output(case(name))


def test_devices_in_two_subcircuits_fail():
    lines = case("loopbreak_one.spice").splitlines()
    pmos = [line for line in lines if not line.startswith("XMNO")]
    nmos = [line.replace("ota", "ota2").replace("XMNO VB3 VSS", "XMNO VB3 ND") for line in lines
            if not line.startswith("XMPO")]
    with pytest.raises(LoopBreakError, match="one subcircuit"):
        split_output("\n".join(pmos + nmos))


def test_existing_driver_name_fails():
    text = case("loopbreak_schematic.spice").replace("XR3 G3 VB3", "XR3 G3 VB3_loopbreak_driver")
    with pytest.raises(LoopBreakError, match="already holds"):
        split_output(text)


# names for the deck
def test_instance_path_and_nets():
    text = case("loopbreak_schematic.spice")
    assert instance_path(text, "core", "ota") == ["xota"]
    assert instance_path(text, "core", "core") == []
    assert find_net(text, "ota", "ne") == "NE"
    assert find_net(case("loopbreak_extracted.spice"), "core", "nd") == "xota_nd"
    with pytest.raises(LoopBreakError, match="found none"):
        find_net(text, "ota", "slq")


# loop gain and margins
def test_middlebrook_recovers_the_loop_from_both_injections():
    loop = np.array([100, 30 - 40j, -0.5 - 0.2j])
    ratio = np.array([0.3, 2 + 1j, 0.05 - 0.4j])  # source over load impedance at the break
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(middlebrook(tv, ti), loop)
    assert np.allclose(middlebrook(ti, tv), loop)


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_single_pole_margin():
    frequency = np.logspace(0, 8, 801)
    found = margins(frequency, one_pole(frequency, 100, 1e3))
    assert found["dc_gain_db"] == pytest.approx(40, abs=1e-3)
    assert found["crossing_hz"] == pytest.approx(1e3 * np.sqrt(100**2 - 1), rel=2e-3)
    assert found["phase_margin_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100**2 - 1))), abs=0.05)


def test_two_pole_margin():
    frequency = np.logspace(0, 9, 1801)
    loop = one_pole(frequency, 1000, 100) / (1 + 1j * frequency / 1e5)
    found = margins(frequency, loop)
    # |T| = 1 near 78.6 kHz, where the phase is -90 - atan(0.786), a margin of 51.8 deg
    crossing = found["crossing_hz"]
    assert abs(loop[np.argmin(abs(frequency - crossing))]) == pytest.approx(1, abs=0.01)
    assert crossing == pytest.approx(78.6e3, rel=5e-3)
    assert found["phase_margin_deg"] == pytest.approx(51.8, abs=0.2)


def test_no_crossing_gives_no_margin():
    frequency = np.logspace(0, 8, 801)
    found = margins(frequency, one_pole(frequency, 0.25, 1e3))
    assert found["dc_gain_db"] == pytest.approx(-12.04, abs=0.01)
    assert "phase_margin_deg" not in found and "crossing_hz" not in found


@pytest.mark.parametrize("first, second", [(60, 20), (20, 60)])
def test_least_margin_of_two_crossings(first, second):
    # the gain falls through 0 dB at 3.16 Hz with the first margin and at 316 Hz with the second
    frequency = np.array([1.0, 10, 100, 1000, 10000])
    magnitude_db = np.array([10, -10, 10, -10, -20])
    phase_deg = np.array([first, first, second, second, second]) - 180
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    found = margins(frequency, loop)
    assert found["phase_margin_deg"] == pytest.approx(min(first, second), abs=1e-9)
    assert found["crossing_hz"] == pytest.approx(np.sqrt(10) if first < second else 100 * np.sqrt(10))


@pytest.mark.parametrize("frequency, loop", [
    (np.logspace(0, 3, 4), np.ones(3)),
    (np.logspace(0, 3, 4), np.array([10, np.nan, 1, 0.1])),
    (np.array([1.0, 10, 10, 100]), np.array([10, 3, 1, 0.1])),
    (np.array([1.0]), np.array([10])),
])
def test_garbled_input_fails(frequency, loop):
    with pytest.raises(MeasurementError):
        margins(frequency, loop)
