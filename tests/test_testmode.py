import math

import pytest

from jarnic.errors import MeasurementError
from jarnic.testmode import budgets, find_runs, read_figures, sample_table, table, worst

NETLIST = "* The cells of bench testmode\n* jarnic_core, extracted by the project\n"


def write_run(base, corner="tt", vdd=1.8, temp=27, **figures):
    # laid out as signoff sim leaves a run: a folder named after the corner and point, a titled deck
    folder = base / f"{corner}_pin_dbm_{figures['pin_dbm']:.1f}_temp_{temp:.1f}"
    folder.mkdir(parents=True)
    process = corner.split("_")[0]
    extra = "" if process == "tt" else ", res high, cap high"
    (folder / "run.sp").write_text(f"* run at {process}, {vdd:g} V, {temp:g} C{extra}\n.end\n")
    (folder / "cells.spice").write_text(NETLIST)
    lines = ["Note: Compatibility modes selected: hs a", "dum_off_v           =  1.205870e+00 from=  1.17e-05 to=  1.2e-05"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def run_figures(pin_dbm, detector, pin, match, gain, bus, offset=0.0):
    # the terms multiply back to the signed error; offset is the calibration against the nominal k
    signed = detector + pin + gain + bus
    return {
        "pin_dbm": pin_dbm,
        "amp_pin": math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10)),
        "dv_mv": 10.0,
        "gain_ac_db": 18.0,
        "gain_test_db": 18.0 + signed,
        "gain_err_db": abs(signed),
        "gain_err_nominal_db": abs(signed + offset),
        "term_detector_db": detector,
        "term_detector_nominal_db": detector + offset,
        "term_pin_db": pin,
        "term_match_db": match,
        "term_gain_db": gain,
        "term_bus_db": bus,
    }


def test_log_figures_and_measure_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(
        "gain_ac_db = 1.8050605805e+01\nx = 3\nmeas_v = 1.2 from= 1e-6 to= 2e-6\nnot a figure\n"
        "const.pin_dbm = -4.000000000e+01\ntran1.dv_mv = 9.5420000000e+00\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    )
    figures = read_figures(log)
    assert figures["gain_ac_db"] == pytest.approx(18.050605805)
    assert figures["x"] == 3
    assert "meas_v" not in figures
    assert figures["pin_dbm"] == -40
    assert figures["dv_mv"] == pytest.approx(9.542)
    assert "temp" not in figures


@pytest.mark.parametrize("text", ["gain_ac_db = nan\n", "gain_ac_db = 1.2.3\n", "", "\x00\x01 binary\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        read_figures(log)


def test_figure_printed_twice_must_agree(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dv_mv = 10\ndv_mv = 10\n")
    assert read_figures(log)["dv_mv"] == 10
    log.write_text("dv_mv = 10\ndv_mv = 20\n")
    with pytest.raises(MeasurementError):
        read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "run.log")


def test_terms_split_at_minus_40_dbm(tmp_path):
    write_run(tmp_path / "a", **run_figures(-40, 0.30, -0.50, -0.45, -0.10, -0.02))
    write_run(tmp_path / "b", **run_figures(-30, 0.10, -0.48, -0.45, -0.15, -0.03))
    rows = {row.pin_dbm: row for row in budgets(find_runs(tmp_path))}

    assert rows[-40].detector == pytest.approx(0.30)
    assert rows[-40].square_law == pytest.approx(0.0)
    assert rows[-30].detector == pytest.approx(0.30)
    assert rows[-30].square_law == pytest.approx(-0.20)
    assert rows[-30].total == pytest.approx(0.10 - 0.48 - 0.15 - 0.03)
    for row in rows.values():
        assert row.residual == pytest.approx(0, abs=1e-9)


def test_nominal_terms_carry_the_calibration(tmp_path):
    write_run(tmp_path / "a", **run_figures(-40, 0.30, -0.50, -0.45, -0.10, -0.02, offset=-1.5))
    row = budgets(find_runs(tmp_path), nominal=True)[0]

    assert row.detector == pytest.approx(-1.2)
    assert row.row == pytest.approx(1.82)
    assert row.residual == pytest.approx(0, abs=1e-9)


def test_a_row_that_the_terms_do_not_explain_shows_a_residual(tmp_path):
    figures = run_figures(-40, 0.30, -0.50, -0.45, -0.10, -0.02)
    figures["gain_err_db"] *= 2
    write_run(tmp_path / "a", **figures)
    row = budgets(find_runs(tmp_path))[0]
    assert row.residual == pytest.approx(0.32)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_in_both_orders(tmp_path, order):
    errors = {"tt": 0.2, "ss_cold": 1.1}
    for name in order:
        write_run(tmp_path / name, corner=name, **run_figures(-40, errors[name], 0, 0, 0, 0))
    assert worst(budgets(find_runs(tmp_path))).corner == "ss_cold"


def test_corner_without_the_reference_level_fails(tmp_path):
    write_run(tmp_path / "a", **run_figures(-30, 0.1, 0, 0, 0, 0))
    with pytest.raises(MeasurementError, match="-40"):
        budgets(find_runs(tmp_path))


def test_two_runs_of_one_point_fail(tmp_path):
    write_run(tmp_path / "a", **run_figures(-40, 0.1, 0, 0, 0, 0))
    write_run(tmp_path / "b", **run_figures(-40, 0.2, 0, 0, 0, 0))
    with pytest.raises(MeasurementError, match="both"):
        budgets(find_runs(tmp_path))


def test_run_without_a_term_fails(tmp_path):
    figures = run_figures(-40, 0.1, 0, 0, 0, 0)
    del figures["term_bus_db"]
    write_run(tmp_path / "a", **figures)
    with pytest.raises(MeasurementError, match="term_bus_db"):
        find_runs(tmp_path)


def test_deck_title_must_name_the_corner(tmp_path):
    folder = write_run(tmp_path / "a", **run_figures(-40, 0.1, 0, 0, 0, 0))
    (folder / "run.sp").write_text("Jarnic testmode bench\n")
    with pytest.raises(MeasurementError, match="names no process"):
        find_runs(tmp_path)


def test_folder_must_name_a_corner_of_the_process(tmp_path):
    folder = write_run(tmp_path / "a", corner="ss_cold", **run_figures(-40, 0.1, 0, 0, 0, 0))
    folder.rename(folder.parent / "ff_hot_pin_dbm_-40.0_temp_27.0")
    with pytest.raises(MeasurementError, match="names no corner"):
        find_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        find_runs(tmp_path)


def test_table_has_a_line_a_run(tmp_path):
    write_run(tmp_path / "a", **run_figures(-40, 0.30, -0.50, -0.45, -0.10, -0.02))
    text = table(budgets(find_runs(tmp_path)))
    assert text.splitlines()[2].startswith("| tt | -40 dBm | +0.300 | -0.500 | -0.450 | +0.000 | -0.020 | -0.100 | -0.320 | 0.320 |")


def test_sample_table_gives_the_worst_sample_of_each_level(tmp_path):
    for number, error in ((1, 0.2), (2, 0.6), (3, 0.4)):
        for pin_dbm, scale in ((-40.0, 1.0), (-30.0, 0.5)):
            folder = write_run(tmp_path, **run_figures(pin_dbm, error * scale, 0, 0, 0, 0))
            folder.rename(folder.with_name(f"{folder.name}_sample_{number}"))
    write_run(tmp_path, **run_figures(-40.0, 1.5, 0, 0, 0, 0))
    text = sample_table(find_runs(tmp_path))

    assert "| -40 dBm | 3 | 0.400 dB | 0.200 dB | 0.600 dB | 2 |" in text
    assert "| -30 dBm | 3 | 0.200 dB | 0.100 dB | 0.300 dB | 2 |" in text


def test_sample_table_without_samples_fails(tmp_path):
    write_run(tmp_path, **run_figures(-40.0, 0.1, 0, 0, 0, 0))
    with pytest.raises(MeasurementError, match="no run folder of a mismatch sample"):
        sample_table(find_runs(tmp_path))
