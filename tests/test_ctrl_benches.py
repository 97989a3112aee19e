import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_logic = load("run_logic", "tb/run_logic.py")
run_flow = load("run_flow", "flow/run_flow.py")


# logic bench

def test_counts_are_read_once_each():
    output = "checks 20\nunknown_outputs = 3\nfailures = 0\n"
    assert run_logic.counts(output, ["unknown_outputs", "failures"], "bench") == {"unknown_outputs": 3, "failures": 0}


@pytest.mark.parametrize("output", ["checks 20\n", "failures = 1\nfailures = 0\n", "failures = x\n"])
def test_a_missing_or_doubled_count_fails(output):
    with pytest.raises(run_logic.BenchError):
        run_logic.counts(output, ["failures"], "bench")


def test_a_failed_command_fails(tmp_path):
    with pytest.raises(run_logic.BenchError, match="exited"):
        run_logic.run(["false"], tmp_path)


def test_missing_gate_netlist_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_logic, "GATES", tmp_path / "missing.v")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "missing.v is missing" in captured.err


# flow bench

def route_files(tmp_path, report, log):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    (logs / "5_2_route.log").write_text(log)
    return reports, logs


VIOLATION = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def test_clean_route_counts_zero(tmp_path):
    reports, logs = route_files(tmp_path, "", "Number of violations = 4.\nNumber of violations = 0.\n")
    assert run_flow.route_violations(reports, logs) == 0


def test_violations_are_counted_from_the_report(tmp_path):
    reports, logs = route_files(tmp_path, VIOLATION * 2, "Number of violations = 2.\n")
    assert run_flow.route_violations(reports, logs) == 2


@pytest.mark.parametrize("report, log", [
    (None, "Number of violations = 0.\n"),
    (VIOLATION, "Number of violations = 0.\n"),
    ("", "no count here\n"),
])
def test_missing_or_disagreeing_route_report_fails(tmp_path, report, log):
    reports, logs = route_files(tmp_path, report, log)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(reports, logs)


def test_flow_without_its_scripts_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_flow.main() == 1
    assert "=" not in capsys.readouterr().out
