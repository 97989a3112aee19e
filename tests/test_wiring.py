import pytest

from jarnic import wiring
from jarnic.errors import MeasurementError

NETLIST = """* extracted
.subckt core RFIN G2 XF VSS
X0 XF RFIN sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 RFIN g2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 RFIN VSS 10f
C1 RFIN xf 7e-15
C2 g2 RFIN 3e-15
C3 vss g2 2.5e-14
C4 g2 xbias_vb2_replica
+ 1e-15
.ends
"""


def test_plate_fringe_is_left_out_and_continuations_are_read():
    totals = wiring.wiring(NETLIST, ["RFIN", "G2"])
    assert totals["RFIN"] == pytest.approx(10e-15)
    assert totals["G2"] == pytest.approx(26e-15)


def test_a_net_with_no_capacitance_fails():
    with pytest.raises(MeasurementError, match="G3"):
        wiring.wiring(NETLIST, ["RFIN", "G3"])


def test_parts_name_the_other_net():
    split = wiring.breakdown(NETLIST, ["G2"])
    assert split["G2"] == pytest.approx({"vss": 25e-15, "xbias_vb2_replica": 1e-15})
