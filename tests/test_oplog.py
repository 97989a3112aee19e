import pytest

from jarnic import oplog
from jarnic.errors import MeasurementError

CLEAN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
iref_op_v = 7.46e-02
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""
TRANSIENT = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def test_clean_log_counts_its_analyses(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    assert oplog.check(log) == 2
    assert oplog.main([str(log)]) == 0


def test_transient_operating_point_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(TRANSIENT)
    with pytest.raises(MeasurementError, match="transient run"):
        oplog.check(log)
    assert oplog.main([str(log)]) == 1
    assert "transient run" in capsys.readouterr().err


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        oplog.check(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(MeasurementError, match="no analysis"):
        oplog.check(empty)
