# ----------------------------------------------------------------------------
# test_crosscheck.py : tests of the equation cross-check
# ----------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import crosscheck

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "crosscheck"
CORNER = "ss_m20"

# Devices at L = 2 um, at ss_m20 with nearly equal n and at tt_27 with n
# 11 percent apart
SS_NMOS = crosscheck.Device(n=1.20167, io=0.216724e-6, vt0=0.35543, lambda_ds=0.01820)
SS_PMOS = crosscheck.Device(n=1.20286, io=0.0328921e-6, vt0=0.43718, lambda_ds=0.00003)
TT_NMOS = crosscheck.Device(n=1.32560, io=0.121016e-6, vt0=0.25802, lambda_ds=0.02097)
TT_PMOS = crosscheck.Device(n=1.47341, io=0.0225645e-6, vt0=0.35667, lambda_ds=0.00172)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    return folder


def run(folder, capsys, step_mv="1"):
    code = crosscheck.main([
        "--spec", str(folder / "spec.json"),
        "--sizing", str(folder / "sizing.json"),
        "--params", str(folder / "params"),
        "--paper", str(folder / "paper.csv"),
        "--solve", str(folder / "solve"),
        "--step-mv", step_mv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def mismatches(output):
    return [line for line in output.splitlines() if line.startswith("crosscheck mismatch")]


def edit_json(path, keys, change):
    data = json.loads(path.read_text())
    place = data
    for key in keys[:-1]:
        place = place[key]
    place[keys[-1]] = change(place[keys[-1]])
    path.write_text(json.dumps(data))


def read_curve(path):
    lines = path.read_text().splitlines()
    header = lines[0].split(",")
    return header, [[float(field) for field in line.split(",")] for line in lines[1:]]


# repr() gives back every digit read, so a shift of a nanovolt survives
def write_curve(path, header, rows):
    lines = [",".join(header)] + [",".join(repr(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Apply change(value) to one column of the Tcl curve at the given V_B (mV)
def edit_curve(path, column, change, at_mv=None):
    header, rows = read_curve(path)
    index = header.index(column)
    for row in rows:
        if at_mv is None or abs(1e3 * row[0] - at_mv) < 1e-6:
            row[index] = change(row[index])
    write_curve(path, header, rows)


# Put text in place of one field of a CSV file, lines counted from 1
def set_field(path, line_number, column, text):
    lines = path.read_text().splitlines()
    index = lines[0].split(",").index(column)
    fields = lines[line_number - 1].split(",")
    fields[index] = text
    lines[line_number - 1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


# Put raw text, which need not be JSON, in place of one value of a JSON file
def set_json_text(path, keys, text):
    edit_json(path, keys, lambda value: "@PLACE@")
    path.write_text(path.read_text().replace('"@PLACE@"', text))


# The stored ss_m20 shift-form case (solve/ss_m20.shift.csv and .json) was
# written by the Tcl core, pigtrim::core::solve with the shift form at a 1 mV
# step and no offset, from the L = 2 um rows of params/ss_m20.csv and the
# shift table beside it.
def test_agreement_passes(case, capsys):
    code, out, err = run(case, capsys)
    assert code == 0, out + err
    assert "crosscheck pass: 2 cases agree" in out
    assert not mismatches(out)


def test_command_line_passes():
    result = subprocess.run(
        [sys.executable, str(ROOT / "check" / "crosscheck.py"),
         "--spec", str(CASES / "spec.json"), "--sizing", str(CASES / "sizing.json"),
         "--params", str(CASES / "params"), "--paper", str(CASES / "paper.csv"),
         "--solve", str(CASES / "solve"), "--step-mv", "1"],
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ss_m20:" in result.stdout and "paper:" in result.stdout


# ----------------------------------------------------------------------------
# The 1 percent bound
# ----------------------------------------------------------------------------

FIGURES = [
    (("vs_v",), "V_S (mV)"),
    (("avmin", "value"), "min A_V"),
    (("avp_min", "value"), "min A'_V"),
    (("avp_max", "value"), "max A'_V"),
    (("avmin", "at_v"), "min A_V at (mV)"),
    (("avp_min", "at_v"), "min A'_V at (mV)"),
    (("avp_max", "at_v"), "max A'_V at (mV)"),
]


# The paper's form and the shift form: the stem of their result files and
# the prefix of their labels
FORMS = [(CORNER, ""), (f"{CORNER}.shift", "shift ")]


@pytest.mark.parametrize("stem, prefix", FORMS)
@pytest.mark.parametrize("keys, label", FIGURES)
@pytest.mark.parametrize("factor", [1.0105, 0.9895])
def test_figure_past_bound_fails(case, capsys, stem, prefix, keys, label, factor):
    edit_json(case / "solve" / f"{stem}.json", keys, lambda value: value * factor)
    code, out, err = run(case, capsys)
    lines = mismatches(out)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith(f"crosscheck mismatch {CORNER}: {prefix}{label},")


@pytest.mark.parametrize("stem, prefix", FORMS)
@pytest.mark.parametrize("keys, label", FIGURES)
@pytest.mark.parametrize("factor", [1.0095, 0.9905])
def test_figure_inside_bound_passes(case, capsys, stem, prefix, keys, label, factor):
    edit_json(case / "solve" / f"{stem}.json", keys, lambda value: value * factor)
    code, out, err = run(case, capsys)
    assert code == 0, out + err


# Each curve is edited where it lies inside its peak mask, which differs
# between the two forms
CURVES = [
    (CORNER, "", "vin_v", "V_IN curve (mV)", 183.0),
    (CORNER, "", "vout_v", "V_OUT curve (mV)", 183.0),
    (CORNER, "", "av", "A_V curve", 183.0),
    (CORNER, "", "avp", "A'_V curve", 181.0),
    (CORNER, "", "k", "k curve", 181.0),
    (f"{CORNER}.shift", "shift ", "vin_v", "V_IN curve (mV)", 182.0),
    (f"{CORNER}.shift", "shift ", "vout_v", "V_OUT curve (mV)", 182.0),
    (f"{CORNER}.shift", "shift ", "av", "A_V curve", 182.0),
    (f"{CORNER}.shift", "shift ", "avp", "A'_V curve", 181.0),
    (f"{CORNER}.shift", "shift ", "k", "k curve", 184.0),
]


@pytest.mark.parametrize("stem, prefix, column, label, at_mv", CURVES)
@pytest.mark.parametrize("factor, code", [(1.0105, 1), (0.9895, 1), (1.0095, 0), (0.9905, 0)])
def test_curve_bound(case, capsys, stem, prefix, column, label, at_mv, factor, code):
    edit_curve(case / "solve" / f"{stem}.csv", column, lambda value: value * factor, at_mv=at_mv)
    result, out, err = run(case, capsys)
    lines = mismatches(out)
    assert result == code, out + err
    if code:
        assert len(lines) == 1 and lines[0].startswith(f"crosscheck mismatch {CORNER}: {prefix}{label},")
        assert f"(V_B {at_mv:.2f} mV)" in lines[0]
    else:
        assert not lines


# Below 1 mV the output is held to 10 uV, because it reaches nanovolts there
@pytest.mark.parametrize("shift, code", [(10.5e-6, 1), (-10.5e-6, 1), (9.5e-6, 0), (-9.5e-6, 0)])
def test_output_floor(case, capsys, shift, code):
    edit_curve(case / "solve" / f"{CORNER}.csv", "vout_v", lambda value: value + shift, at_mv=400.0)
    result, out, err = run(case, capsys)
    assert result == code


# The Tcl writes its inputs back with ten digits, so an echo off by more than
# one part in a million is a misread
@pytest.mark.parametrize("keys, name", [(("nmos", "n"), "nmos n"), (("pmos", "io"), "pmos io"),
                                        (("vdd",), "V_DD")])
@pytest.mark.parametrize("factor, code", [(1 + 1.05e-6, 1), (1 - 1.05e-6, 1),
                                          (1 + 0.95e-6, 0), (1 - 0.95e-6, 0)])
def test_input_bound(case, capsys, keys, name, factor, code):
    edit_json(case / "solve" / f"{CORNER}.json", keys, lambda value: value * factor)
    result, out, err = run(case, capsys)
    lines = mismatches(out)
    assert result == code, out + err
    if code:
        assert len(lines) == 1 and lines[0].startswith(f"crosscheck mismatch {CORNER}: inputs,")
        assert f"({name})" in lines[0]
    else:
        assert not lines


# ----------------------------------------------------------------------------
# Worst of several errors, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last, where", [(1.02, 1.03, "V_B 185.00 mV"), (1.03, 1.02, "V_B 179.00 mV")])
def test_worst_curve_point(case, capsys, first, last, where):
    path = case / "solve" / f"{CORNER}.csv"
    edit_curve(path, "avp", lambda value: value * first, at_mv=179.0)
    edit_curve(path, "avp", lambda value: value * last, at_mv=185.0)
    code, out, err = run(case, capsys)
    assert code == 1
    line, = [line for line in mismatches(out) if "A'_V curve" in line]
    assert where in line
    assert "error 3.0" in line


@pytest.mark.parametrize("first, last, where", [(0.02, 0.03, "V_B 500.00 mV"), (0.03, 0.02, "V_B 0.00 mV")])
def test_worst_output_point(case, capsys, first, last, where):
    path = case / "solve" / f"{CORNER}.csv"
    edit_curve(path, "vout_v", lambda value: value * (1.0 - first), at_mv=0.0)
    edit_curve(path, "vout_v", lambda value: value + last * 1e-3, at_mv=500.0)
    code, out, err = run(case, capsys)
    assert code == 1
    line, = mismatches(out)
    assert "V_OUT curve" in line and where in line and "error 3.0" in line


@pytest.mark.parametrize("first, last, where", [(1.02, 1.03, "pmos io"), (1.03, 1.02, "nmos n")])
def test_worst_input(case, capsys, first, last, where):
    path = case / "solve" / f"{CORNER}.json"
    edit_json(path, ("nmos", "n"), lambda value: value * first)
    edit_json(path, ("pmos", "io"), lambda value: value * last)
    code, out, err = run(case, capsys)
    assert code == 1
    line, = mismatches(out)
    assert line.startswith(f"crosscheck mismatch {CORNER}: inputs,") and f"({where})" in line


@pytest.mark.parametrize("errors, index", [([0.1, 0.3, 0.2], 1), ([0.2, 0.3, 0.1], 1),
                                          ([0.3, 0.1, 0.2], 0), ([0.2, 0.1, 0.3], 2)])
def test_worst_index(errors, index):
    assert crosscheck.worst(errors) == index


@pytest.mark.parametrize("values, index", [([0.0, 2.0, 0.0, 0.0, 3.0, 0.0], 4),
                                          ([0.0, 3.0, 0.0, 0.0, 2.0, 0.0], 1)])
def test_extreme_picks_greater_peak(values, index):
    x = np.arange(len(values)) * 1e-3
    y = np.array(values)
    assert crosscheck.extreme(x, y, 1.0) == pytest.approx((x[index], y[index]))
    assert crosscheck.extreme(x, -y, -1.0) == pytest.approx((x[index], -y[index]))


def test_extreme_at_either_end():
    x = np.arange(5) * 1e-3
    assert crosscheck.extreme(x, np.array([5.0, 4.0, 3.0, 2.0, 1.0]), 1.0) == (0.0, 5.0)
    assert crosscheck.extreme(x, np.array([1.0, 2.0, 3.0, 4.0, 5.0]), 1.0) == (x[4], 5.0)


def test_extreme_refines_off_grid():
    x = np.arange(7) * 1e-3
    at, value = crosscheck.extreme(x, -(x - 2.3e-3) ** 2 + 4.0, 1.0)
    assert at == pytest.approx(2.3e-3, abs=1e-12)
    assert value == pytest.approx(4.0, abs=1e-12)


@pytest.mark.parametrize("values", [[1.0, -10.0, 0.9, 5.0], [5.0, 0.9, -10.0, 1.0]])
def test_peak_mask_either_sign(values):
    mask = crosscheck.peak_mask(np.array(values))
    assert list(mask) == [abs(value) > 1.0 for value in values]


# ----------------------------------------------------------------------------
# The switching point
# ----------------------------------------------------------------------------

# V_OUT - V_IN falls through zero twice, the steeper fall first or last, and
# the first fall is V_S
@pytest.mark.parametrize("difference, vs_mv", [([1.0, -1.0, 3.0, -1.0], 0.5),
                                               ([1.0, -3.0, 1.0, -1.0], 0.25)])
def test_first_crossing(difference, vs_mv):
    vb = np.arange(4) * 1e-3
    vin = np.full(4, 0.2)
    assert crosscheck.switching_point(vb, vin, vin + np.array(difference)) == pytest.approx(1e-3 * vs_mv)


# A rise through zero before the fall is not a crossing
def test_rise_is_no_crossing():
    vb = np.arange(4) * 1e-3
    assert crosscheck.switching_point(vb, np.zeros(4), np.array([-1.0, 1.0, 3.0, -1.0])) == \
        pytest.approx(2.75e-3)


# A curve that touches V_OUT = V_IN on a grid point crosses there
def test_crossing_on_a_point():
    vb = np.arange(4) * 1e-3
    assert crosscheck.switching_point(vb, np.zeros(4), np.array([1.0, 0.0, -1.0, -2.0])) == \
        pytest.approx(1e-3)


def test_no_crossing_is_an_error():
    vb = np.arange(3) * 1e-3
    with pytest.raises(crosscheck.CheckError, match="never falls through"):
        crosscheck.switching_point(vb, np.zeros(3), np.array([-1.0, 1.0, 2.0]))


# ----------------------------------------------------------------------------
# Sign of A'_V
# ----------------------------------------------------------------------------

def test_swapped_sign_fails(case, capsys):
    edit_curve(case / "solve" / f"{CORNER}.csv", "avp", lambda value: -value)
    code, out, err = run(case, capsys)
    assert code == 1
    assert [line.split(",")[0] for line in mismatches(out)] == [f"crosscheck mismatch {CORNER}: A'_V curve"]


# The alpha and beta swap as the Tcl core shows it: A'_V and k change sign and
# the two extremes trade places, with their values close to the true ones.
def test_alpha_beta_swap_is_caught(case, capsys):
    curve = case / "solve" / f"{CORNER}.csv"
    edit_curve(curve, "avp", lambda value: -value)
    edit_curve(curve, "k", lambda value: -value)
    summary = case / "solve" / f"{CORNER}.json"
    data = json.loads(summary.read_text())
    data["avp_min"]["at_v"], data["avp_max"]["at_v"] = data["avp_max"]["at_v"], data["avp_min"]["at_v"]
    summary.write_text(json.dumps(data))
    code, out, err = run(case, capsys)
    assert code == 1
    assert [line.split(",")[0] for line in mismatches(out)] == [
        f"crosscheck mismatch {CORNER}: {label}"
        for label in ("min A'_V at (mV)", "max A'_V at (mV)", "A'_V curve", "k curve")]


# ----------------------------------------------------------------------------
# Symmetry and the self-check
# ----------------------------------------------------------------------------

def test_symmetric_extremes():
    device = crosscheck.Device(n=1.35, io=0.1e-6, vt0=0.3, lambda_ds=0.02)
    detector = crosscheck.Detector(device, device, 0.5, crosscheck.thermal_voltage(27.0))
    solution = crosscheck.solve(detector, crosscheck.grid(0.5, 1e-3), 0.0)
    (low_at, low), (high_at, high) = solution.avp_min, solution.avp_max
    assert low < 0.0 < high
    assert abs(low + high) <= 1e-6 * high
    assert low_at + high_at == pytest.approx(0.5, abs=1e-9)
    assert solution.vs == pytest.approx(0.25, abs=1e-9)


def test_self_check_on_close_devices():
    detector = crosscheck.Detector(SS_NMOS, SS_PMOS, 0.5, crosscheck.thermal_voltage(-20.0))
    solution = crosscheck.solve(detector, crosscheck.grid(0.5, 1e-3), 0.0)
    eq17, eq12 = crosscheck.self_check(detector, solution)
    assert not eq17.failed and eq17.error < 0.01
    assert not eq12.failed and eq12.error < 1e-3


# eq. 14 takes the plain mean of lambda_DS, where eq. 12 weights each by its
# own 1/n, and near V_S the gain is set by lambda_DS. At tt_27 eq. 17 is
# about 8 percent of the peak off the second difference on this grid, which
# is printed and fails nothing.
def test_self_check_on_unequal_devices():
    detector = crosscheck.Detector(TT_NMOS, TT_PMOS, 0.5, crosscheck.thermal_voltage(27.0))
    solution = crosscheck.solve(detector, crosscheck.grid(0.5, 1e-3), 0.0)
    eq17, eq12 = crosscheck.self_check(detector, solution)
    assert not eq17.failed and 0.05 < eq17.error < 0.10
    assert not eq12.failed and eq12.error < 1e-3


# A test double of the exact derivative, moved by a share of the peak of
# eq. 17 at every point. self_check passes it the V_OUT of the masked points,
# which hold the peak.
def shifted_exact(monkeypatch, share):
    exact = crosscheck.Detector.exact_curvature

    def shifted(detector, vout):
        return exact(detector, vout) + share * np.max(np.abs(detector.curvature(vout)))
    monkeypatch.setattr(crosscheck.Detector, "exact_curvature", shifted)


@pytest.mark.parametrize("share, code", [(0.0105, 1), (-0.0105, 1), (0.0095, 0), (-0.0095, 0)])
def test_exact_bound(case, capsys, monkeypatch, share, code):
    shifted_exact(monkeypatch, share)
    result, out, err = run(case, capsys)
    lines = mismatches(out)
    assert result == code, out + err
    if code:
        assert [line.split(",")[0] for line in lines] == [
            f"crosscheck mismatch {name}: eq. 12 vs 2nd difference" for name in (CORNER, "paper")]
    else:
        assert not lines


def test_paper_takes_mean_n(case):
    paper = crosscheck.paper_case(case / "paper.csv")
    assert paper.nmos.n == paper.pmos.n == pytest.approx(1.3955)
    assert (paper.vdd, paper.temp) == (0.5, 25.0)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def expect_error(case, capsys, message, step_mv="1"):
    code, out, err = run(case, capsys, step_mv)
    assert code == 2, out + err
    assert err.startswith("crosscheck error: ")
    assert message in err
    assert "crosscheck pass" not in out
    return err


def test_missing_curve(case, capsys):
    (case / "solve" / f"{CORNER}.csv").unlink()
    expect_error(case, capsys, f"cannot read {case / 'solve' / CORNER}.csv")


def test_missing_table(case, capsys):
    (case / "params" / f"{CORNER}.csv").unlink()
    expect_error(case, capsys, f"cannot read {case / 'params' / CORNER}.csv")


def test_missing_corner(case, capsys):
    (case / "solve" / f"{CORNER}.csv").unlink()
    (case / "solve" / f"{CORNER}.json").unlink()
    expect_error(case, capsys, f"no Tcl results for {CORNER}")


def test_missing_paper_results(case, capsys):
    (case / "solve" / "paper.csv").unlink()
    (case / "solve" / "paper.json").unlink()
    expect_error(case, capsys, "no Tcl results for paper")


def test_garbled_curve_line(case, capsys):
    path = case / "solve" / f"{CORNER}.csv"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_error(case, capsys, "line 101: vin_v is 'x")


def test_short_curve_line(case, capsys):
    path = case / "solve" / f"{CORNER}.csv"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    expect_error(case, capsys, "line 51 has 5 fields")


def test_binary_curve(case, capsys):
    (case / "solve" / f"{CORNER}.csv").write_bytes(b"vb_v,vin_v\n\xff\xfe\x00\n")
    expect_error(case, capsys, "is not text")


def test_garbled_table_line(case, capsys):
    path = case / "params" / f"{CORNER}.csv"
    path.write_text(path.read_text().replace("355.43", "three"))
    expect_error(case, capsys, f"{path} line 6: vt0_mv is 'three', not a finite decimal number")


@pytest.mark.parametrize("keys", [("avp_max", "at_v"), ("offset_v",), ("pmos", "lambda"), ("vs_v",)])
def test_missing_json_key(case, capsys, keys):
    path = case / "solve" / f"{CORNER}.json"
    data = json.loads(path.read_text())
    place = data
    for key in keys[:-1]:
        place = place[key]
    del place[keys[-1]]
    path.write_text(json.dumps(data))
    expect_error(case, capsys, f"has no {'.'.join(keys)}")


def test_json_not_a_number(case, capsys):
    path = case / "solve" / f"{CORNER}.json"
    path.write_text(path.read_text().replace('"vs_v": 0.1828194637', '"vs_v": NaN'))
    expect_error(case, capsys, f"vs_v in {path} is not a finite decimal number: NaN")


def test_json_nested_too_deep(case, capsys):
    path = case / "sizing.json"
    path.write_text("[" * 100000 + "]" * 100000 + "\n")
    expect_error(case, capsys, f"{path} is nested too deep")


def test_json_garbled(case, capsys):
    path = case / "solve" / "paper.json"
    path.write_text(path.read_text()[:-10])
    expect_error(case, capsys, "is not JSON")


def test_spec_without_supply(case, capsys):
    edit_json(case / "spec.json", ("corner",), lambda corners: [
        {key: value for key, value in corner.items() if key != "params"} for corner in corners])
    expect_error(case, capsys, "has no params.vdet")


def test_short_grid(case, capsys):
    path = case / "solve" / f"{CORNER}.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    expect_error(case, capsys, f"{path}: V_B is not 0 to 0.5 V in 1 mV steps: 500 rows, expected 501")


def test_other_grid(case, capsys):
    expect_error(case, capsys, "V_B is not 0 to 0.5 V in 0.5 mV steps: 501 rows, expected 1001", step_mv="0.5")


def test_shifted_grid(case, capsys):
    path = case / "solve" / f"{CORNER}.csv"
    edit_curve(path, "vb_v", lambda value: value + 1e-4, at_mv=250.0)
    expect_error(case, capsys, f"{path}: V_B is not 0 to 0.5 V in 1 mV steps: line 252 has vb_v 0.2501, "
                               f"0.0001 V off 0.25")


# A V_B off its grid point by more than 1 nV is another grid, and within it is
# rounding
@pytest.mark.parametrize("shift", [1.05e-9, -1.05e-9])
def test_grid_slack_past(case, capsys, shift):
    path = case / "solve" / f"{CORNER}.csv"
    edit_curve(path, "vb_v", lambda value: value + shift, at_mv=250.0)
    expect_error(case, capsys, f"{path}: V_B is not 0 to 0.5 V in 1 mV steps: line 252 has vb_v "
                               f"{0.25 + shift!r}, {abs(shift):.3g} V off 0.25")


@pytest.mark.parametrize("shift", [0.95e-9, -0.95e-9])
def test_grid_slack_inside(case, capsys, shift):
    edit_curve(case / "solve" / f"{CORNER}.csv", "vb_v", lambda value: value + shift, at_mv=250.0)
    code, out, err = run(case, capsys)
    assert code == 0, out + err


# The paper's table is read without a length, so two lengths are two rows
def test_two_paper_rows(case, capsys):
    path = case / "paper.csv"
    path.write_text(path.read_text() + "nmos,1.3,20,500,0.03,1.0,0.35\n")
    expect_error(case, capsys, f"{path} has 2 nmos rows, expected one")


def test_bracket_failure_is_an_error(case, capsys):
    edit_json(case / "solve" / f"{CORNER}.json", ("offset_v",), lambda value: 5.0)
    expect_error(case, capsys, "brentq cannot bracket V_OUT")


# ----------------------------------------------------------------------------
# Bad input: kit, cut short, repeated, not a finite decimal
# ----------------------------------------------------------------------------

def test_other_kit(case, capsys):
    edit_json(case / "spec.json", ("kit",), lambda kit: "nokit")
    expect_error(case, capsys, f"{case / 'spec.json'}: kit nokit is not supported (only ihp-sg13g2)")


def test_command_line_refuses_other_kit(case):
    edit_json(case / "spec.json", ("kit",), lambda kit: "nokit")
    result = subprocess.run(
        [sys.executable, str(ROOT / "check" / "crosscheck.py"),
         "--spec", str(case / "spec.json"), "--sizing", str(case / "sizing.json"),
         "--params", str(case / "params"), "--paper", str(case / "paper.csv"),
         "--solve", str(case / "solve"), "--step-mv", "1"],
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr == f"crosscheck error: {case / 'spec.json'}: kit nokit is not supported " \
                            f"(only ihp-sg13g2)\n"
    assert result.stdout == ""


def test_no_kit(case, capsys):
    path = case / "spec.json"
    data = json.loads(path.read_text())
    del data["kit"]
    path.write_text(json.dumps(data))
    expect_error(case, capsys, f"{path} has no kit")


CSV_FILES = [f"solve/{CORNER}.csv", "solve/paper.csv", f"params/{CORNER}.csv", "paper.csv",
             f"params/{CORNER}.shift.csv", f"solve/{CORNER}.shift.csv"]


# Cut 1 loses only the newline, cut 3 the end of the last number as well, and
# cut 20 a whole field
@pytest.mark.parametrize("name", CSV_FILES)
@pytest.mark.parametrize("cut", [1, 3, 20])
def test_cut_short(case, capsys, name, cut):
    path = case / name
    text = path.read_text()
    path.write_text(text[:-cut])
    expect_error(case, capsys, f"{path} line {text.count(chr(10))} is cut short: "
                               f"the file does not end in a newline")


# The last number cut short where a newline still follows
def test_last_number_cut(case, capsys):
    path = case / "solve" / f"{CORNER}.csv"
    text = path.read_text()
    assert text.endswith("e-09\n")
    path.write_text(text[:-3] + "\n")
    expect_error(case, capsys, f"{path} line 502: k is '2.247481327e-', not a finite decimal number")


# A second row for one device and length, at the length the check reads and
# at one it does not
@pytest.mark.parametrize("row, line", [(5, 6), (8, 9), (1, 2)])
def test_repeated_table_row(case, capsys, row, line):
    path = case / "params" / f"{CORNER}.csv"
    lines = path.read_text().splitlines()
    device, length = lines[line - 1].split(",")[0], float(lines[line - 1].split(",")[2])
    path.write_text("\n".join(lines + [lines[line - 1]]) + "\n")
    expect_error(case, capsys, f"{path} line {len(lines) + 1} repeats the {device} row "
                               f"at L = {length:g} um of line {line}")


def test_repeated_paper_row(case, capsys):
    path = case / "paper.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[1].replace("1.364", "1.3")] + lines[2:]) + "\n")
    expect_error(case, capsys, f"{path} line 3 repeats the nmos row at L = 0.18 um of line 2")


def test_repeated_corner(case, capsys):
    edit_json(case / "spec.json", ("corner",), lambda corners: corners + corners)
    expect_error(case, capsys, f"{case / 'spec.json'} lists the corner {CORNER} twice (corner[1])")


@pytest.mark.parametrize("name", [None, 7, "", "../ss_m20", "ss m20"])
def test_corner_not_a_plain_name(case, capsys, name):
    edit_json(case / "spec.json", ("corner",), lambda corners: [dict(corners[0], name=name)])
    expect_error(case, capsys, f"corner[0].name in {case / 'spec.json'} is not a plain name: {name!r}")


def test_repeated_json_key(case, capsys):
    path = case / "solve" / f"{CORNER}.json"
    path.write_text(path.read_text().replace('"vs_v": 0.1828194637,', '"vs_v": 0.1828194637, "vs_v": 0.2,'))
    expect_error(case, capsys, f"{path} gives vs_v twice")


def test_repeated_nested_json_key(case, capsys):
    path = case / "solve" / f"{CORNER}.json"
    path.write_text(path.read_text().replace('"n": 1.20167,', '"n": 1.20167, "n": 1.3,'))
    expect_error(case, capsys, f"{path} gives nmos.n twice")


@pytest.mark.parametrize("name", ["params/ss_m20.csv", "solve/ss_m20.csv"])
def test_repeated_column(case, capsys, name):
    path = case / name
    text = path.read_text()
    path.write_text(text.replace("vt0_mv", "n", 1).replace("vin_v", "vb_v", 1))
    column = "n" if name.startswith("params") else "vb_v"
    expect_error(case, capsys, f"{path} line 1 names the column {column} twice")


NOT_DECIMAL = ["inf", "-inf", "nan", "NaN", "Infinity", "0x100", "1_0", "1e999", "\u0661\u0660", "1e", ""]


# A field the check reads and one it only holds to the header, and the
# fields of both curves
@pytest.mark.parametrize("text", NOT_DECIMAL)
@pytest.mark.parametrize("name, line, column", [
    (f"params/{CORNER}.csv", 6, "vt0_mv"), (f"params/{CORNER}.csv", 3, "rms_ln_id"),
    ("paper.csv", 3, "io_ua"), (f"solve/{CORNER}.csv", 200, "vout_v"), ("solve/paper.csv", 2, "k"),
    (f"params/{CORNER}.shift.csv", 12, "shift_mv"), (f"params/{CORNER}.shift.csv", 60, "vds_mv"),
    (f"params/{CORNER}.shift.csv", 3, "vgs_mv"), (f"solve/{CORNER}.shift.csv", 183, "avp")])
def test_csv_not_decimal(case, capsys, text, name, line, column):
    path = case / name
    set_field(path, line, column, text)
    expect_error(case, capsys, f"{path} line {line}: {column} is {text!r}, not a finite decimal number")


# JSON itself spells no inf, nan, hex or underscore, so those fail as JSON
# at their line; NaN, Infinity and 1e999 read as JSON and fail by field
JSON_FIELDS = [
    ("spec.json", ("corner", 0, "temp"), "corner[0].temp"),
    ("spec.json", ("corner", 0, "vdd"), "corner[0].vdd"),
    ("spec.json", ("corner", 0, "params", "vdet"), "corner[0].params.vdet"),
    ("sizing.json", ("unit", "nmos_l"), "unit.nmos_l"),
    (f"solve/{CORNER}.json", ("vs_v",), "vs_v"),
    (f"solve/{CORNER}.json", ("pmos", "lambda"), "pmos.lambda"),
    ("solve/paper.json", ("offset_v",), "offset_v"),
    (f"solve/{CORNER}.shift.json", ("vs_v",), "vs_v"),
    (f"solve/{CORNER}.shift.json", ("pmos", "shift_v", 3), "pmos.shift_v[3]"),
]


@pytest.mark.parametrize("name, keys, field", JSON_FIELDS)
@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity", "1e999", "-1e999", "1" * 400])
def test_json_not_finite(case, capsys, name, keys, field, text):
    path = case / name
    set_json_text(path, keys, text)
    expect_error(case, capsys, f"{field} in {path} is not a finite decimal number: {text}")


@pytest.mark.parametrize("name, keys, field", JSON_FIELDS)
@pytest.mark.parametrize("text", ["inf", "-inf", "nan", "0x100", "1_0", "1e", "+1"])
def test_json_not_decimal(case, capsys, name, keys, field, text):
    path = case / name
    set_json_text(path, keys, text)
    err = expect_error(case, capsys, f"{path} is not JSON: ")
    assert re.search(r": line 1 column \d+ \(char \d+\)$", err.strip())


# argparse takes -inf for an option and refuses it as a missing value
@pytest.mark.parametrize("text", ["inf", "-inf", "nan", "0x100", "1_0", "1e999", "0", "-1", ""])
def test_step_not_decimal(case, capsys, text):
    with pytest.raises(SystemExit) as exit:
        run(case, capsys, step_mv=text)
    captured = capsys.readouterr()
    assert exit.value.code == 2
    assert "argument --step-mv: " in captured.err
    if not text.startswith("-inf"):
        assert f"{text!r} is not a positive decimal number" in captured.err
    assert "crosscheck pass" not in captured.out


# ----------------------------------------------------------------------------
# Shift form
# ----------------------------------------------------------------------------

SHIFT_CURVE   = f"{CORNER}.shift.csv"
SHIFT_SUMMARY = f"{CORNER}.shift.json"
SHIFT_TABLE   = f"{CORNER}.shift.csv"
KNOTS_MV      = np.arange(20.0, 501.0, 10.0)


def test_shift_form_reported(case, capsys):
    code, out, err = run(case, capsys)
    assert code == 0, out + err
    for label in ("shift inputs", "shift V_S (mV)", "shift max A'_V at (mV)", "shift k curve",
                  "shift A'_V vs 2nd difference"):
        assert f"  {label} " in out
    assert "shift form offset 0 mV" in out
    assert "paper: V_DD 0.5 V, 25 C, offset 0 mV, 501 points" in out


# Outside the A'_V peak a point is not held, so a large error there passes
def test_shift_curve_outside_peak(case, capsys):
    edit_curve(case / "solve" / SHIFT_CURVE, "avp", lambda value: value * 2.0, at_mv=183.0)
    code, out, err = run(case, capsys)
    assert code == 0, out + err


@pytest.mark.parametrize("keys, name", [(("nmos", "n"), "nmos n"), (("pmos", "lambda"), "pmos lambda"),
                                        (("nmos", "vds_v", 5), "nmos vds_v[5]"),
                                        (("pmos", "shift_v", 8), "pmos shift_v[8]")])
@pytest.mark.parametrize("factor, code", [(1 + 1.05e-6, 1), (1 - 1.05e-6, 1),
                                          (1 + 0.95e-6, 0), (1 - 0.95e-6, 0)])
def test_shift_input_bound(case, capsys, keys, name, factor, code):
    edit_json(case / "solve" / SHIFT_SUMMARY, keys, lambda value: value * factor)
    result, out, err = run(case, capsys)
    lines = mismatches(out)
    assert result == code, out + err
    if code:
        assert len(lines) == 1 and lines[0].startswith(f"crosscheck mismatch {CORNER}: shift inputs,")
        assert f"({name})" in lines[0]
    else:
        assert not lines


# A knot list of another length is a misread even where the knots it holds agree
@pytest.mark.parametrize("change", [lambda values: values[:-1], lambda values: values + [values[-1] + 0.01]])
def test_shift_knot_count(case, capsys, change):
    path = case / "solve" / SHIFT_SUMMARY
    edit_json(path, ("nmos", "vds_v"), change)
    edit_json(path, ("nmos", "shift_v"), change)
    code, out, err = run(case, capsys)
    line, = mismatches(out)
    assert code == 1
    assert line.startswith(f"crosscheck mismatch {CORNER}: shift inputs,") and "(nmos vds_v count)" in line


# ----------------------------------------------------------------------------
# Shift form: worst of several errors and the sign of A'_V
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last, where", [(1.02, 1.03, "V_B 184.00 mV"), (1.03, 1.02, "V_B 181.00 mV")])
def test_shift_worst_curve_point(case, capsys, first, last, where):
    path = case / "solve" / SHIFT_CURVE
    edit_curve(path, "avp", lambda value: value * first, at_mv=181.0)
    edit_curve(path, "avp", lambda value: value * last, at_mv=184.0)
    code, out, err = run(case, capsys)
    assert code == 1
    line, = mismatches(out)
    assert line.startswith(f"crosscheck mismatch {CORNER}: shift A'_V curve,")
    assert where in line and "error 3.0" in line


@pytest.mark.parametrize("first, last, where", [(1.02, 1.03, "pmos shift_v[30]"), (1.03, 1.02, "nmos vds_v[2]")])
def test_shift_worst_knot(case, capsys, first, last, where):
    path = case / "solve" / SHIFT_SUMMARY
    edit_json(path, ("nmos", "vds_v", 2), lambda value: value * first)
    edit_json(path, ("pmos", "shift_v", 30), lambda value: value * last)
    code, out, err = run(case, capsys)
    line, = mismatches(out)
    assert code == 1
    assert line.startswith(f"crosscheck mismatch {CORNER}: shift inputs,") and f"({where})" in line
    assert "error 3.0" in line


# The paper form and the shift form each report their own errors
def test_both_forms_fail_apart(case, capsys):
    edit_json(case / "solve" / f"{CORNER}.json", ("avmin", "value"), lambda value: value * 1.02)
    edit_json(case / "solve" / SHIFT_SUMMARY, ("avp_min", "at_v"), lambda value: value * 1.02)
    code, out, err = run(case, capsys)
    assert code == 1
    assert [line.split(",")[0] for line in mismatches(out)] == [
        f"crosscheck mismatch {CORNER}: min A_V", f"crosscheck mismatch {CORNER}: shift min A'_V at (mV)"]


def test_shift_swapped_sign_fails(case, capsys):
    edit_curve(case / "solve" / SHIFT_CURVE, "avp", lambda value: -value)
    code, out, err = run(case, capsys)
    assert code == 1
    assert [line.split(",")[0] for line in mismatches(out)] == [f"crosscheck mismatch {CORNER}: shift A'_V curve"]


def test_shift_swapped_sign_of_k_fails(case, capsys):
    edit_curve(case / "solve" / SHIFT_CURVE, "k", lambda value: -value)
    code, out, err = run(case, capsys)
    assert code == 1
    assert [line.split(",")[0] for line in mismatches(out)] == [f"crosscheck mismatch {CORNER}: shift k curve"]


# ----------------------------------------------------------------------------
# Shift form: the spline
# ----------------------------------------------------------------------------

# Four knots 10 mV apart with shifts 0, 1, 0 and 1 mV. The natural spline has
# second derivatives 0, -40, 40 and 0 per volt at the knots and a slope of
# 1/6 at both ends. Not-a-knot would be one cubic with -60 and 60 at the ends.
FOUR_KNOTS = crosscheck.Knots(vds=np.array([0.02, 0.03, 0.04, 0.05]), shift=np.array([0.0, 1e-3, 0.0, 1e-3]))


def test_spline_is_natural():
    shift = crosscheck.Shift(FOUR_KNOTS)
    assert shift(FOUR_KNOTS.vds, 2) == pytest.approx([0.0, -40.0, 40.0, 0.0], abs=1e-9)
    assert shift(FOUR_KNOTS.vds) == pytest.approx(FOUR_KNOTS.shift, abs=1e-15)
    assert shift(np.array([0.02, 0.05]), 1) == pytest.approx([1.0 / 6.0, 1.0 / 6.0], rel=1e-12)


# Beyond the knots the shift is the end tangent, with no second derivative
@pytest.mark.parametrize("volts, value", [(0.0, -0.02 / 6.0), (0.01, -0.01 / 6.0),
                                          (0.06, 1e-3 + 0.01 / 6.0), (0.5, 1e-3 + 0.45 / 6.0)])
def test_spline_continues_straight(volts, value):
    shift = crosscheck.Shift(FOUR_KNOTS)
    assert float(shift(volts)) == pytest.approx(value, rel=1e-12)
    assert shift.value(volts) == pytest.approx(value, rel=1e-12)
    assert float(shift(volts, 1)) == pytest.approx(1.0 / 6.0, rel=1e-12)
    assert float(shift(volts, 2)) == 0.0


# The scalar path of the root search and scipy's own evaluation agree inside
# the knots, at them and beyond
def test_spline_scalar_path(case):
    path = case / "params" / SHIFT_TABLE
    rows = crosscheck.read_shift_table(path)
    for name in ("nmos", "pmos"):
        shift = crosscheck.Shift(crosscheck.shift_knots(rows, path, name, 2.0))
        volts = np.concatenate([np.linspace(-0.05, 0.55, 6001), 1e-3 * KNOTS_MV])
        scalar = np.array([shift.value(value) for value in volts])
        assert np.max(np.abs(scalar - shift(volts))) < 1e-15


# ----------------------------------------------------------------------------
# Shift form: derivatives and the reduction to the paper's equations
# ----------------------------------------------------------------------------

def linear_knots(lambda_ds):
    vds = 1e-3 * KNOTS_MV
    return crosscheck.Knots(vds=vds, shift=lambda_ds * vds)


def shift_detector(nmos, pmos, nmos_knots, pmos_knots, celsius):
    return crosscheck.ShiftDetector(nmos, pmos, crosscheck.Shift(nmos_knots), crosscheck.Shift(pmos_knots),
                                    0.5, crosscheck.thermal_voltage(celsius))


def table_detector(case):
    path = case / "params" / SHIFT_TABLE
    rows = crosscheck.read_shift_table(path)
    return shift_detector(SS_NMOS, SS_PMOS, crosscheck.shift_knots(rows, path, "nmos", 2.0),
                          crosscheck.shift_knots(rows, path, "pmos", 2.0), -20.0)


# Central differences of V_IN(V_OUT) and of g', from the rails through both
# ends of the knots to the middle. The third derivative of the shift jumps at
# every knot, so the step for g'' is kept at 0.1 uV.
def test_derivatives_against_differences(case):
    detector = table_detector(case)
    step = 1e-6
    vout = np.concatenate([np.linspace(2e-3, 498e-3, 497), [0.015, 0.02, 0.025, 0.475, 0.48, 0.485]])
    scale = detector.n_eff * detector.vt
    inputs = [(detector.input(value + step) - detector.input(value - step)) / (2.0 * step) for value in vout]
    assert np.asarray(inputs) == pytest.approx(scale * detector.slope(vout), rel=1e-6)
    step = 1e-7
    slopes = (detector.slope(vout + step) - detector.slope(vout - step)) / (2.0 * step)
    bends = detector.bend(vout)
    assert np.max(np.abs(slopes - bends) / np.maximum(np.abs(bends), 1.0)) < 1e-5


# The gain and A'_V against the difference quotients of the solved curve
def test_gain_against_solved_curve(case):
    detector = table_detector(case)
    vin = np.linspace(0.175, 0.19, 31)
    step = 1e-6
    above = np.array([detector.output(value + step) for value in vin])
    middle = np.array([detector.output(value) for value in vin])
    below = np.array([detector.output(value - step) for value in vin])
    assert (above - below) / (2.0 * step) == pytest.approx(detector.gain(middle), rel=1e-5)
    curvature = detector.curvature(middle)
    second = (above - 2.0 * middle + below) / step ** 2
    assert np.max(np.abs(second - curvature)) < 1e-3 * np.max(np.abs(curvature))


def eq12_gain(detector, vout):
    upper = crosscheck.rail_ratio(detector.vdd - vout, detector.vt)
    lower = crosscheck.rail_ratio(vout, detector.vt)
    return -1.0 / (detector.n_eff * (upper + lower + detector.dibl))


def assert_same_figures(solution, vs, av, avp):
    assert solution.vs == pytest.approx(vs, rel=1e-6)
    for figure, expected in ((solution.avmin, crosscheck.extreme(solution.vb, av, -1.0)),
                             (solution.avp_min, crosscheck.extreme(solution.vb, avp, -1.0)),
                             (solution.avp_max, crosscheck.extreme(solution.vb, avp, 1.0))):
        assert figure == pytest.approx(expected, rel=1e-6)


# A table linear in V_DS is lambda_DS V_DS exactly, at n 11 percent apart
def test_linear_table_is_equation_12():
    detector = crosscheck.Detector(TT_NMOS, TT_PMOS, 0.5, crosscheck.thermal_voltage(27.0))
    shift = shift_detector(TT_NMOS, TT_PMOS, linear_knots(TT_NMOS.lambda_ds), linear_knots(TT_PMOS.lambda_ds), 27.0)
    vb = crosscheck.grid(0.5, 1e-3)
    paper = crosscheck.solve(detector, vb, 0.0)
    solution = crosscheck.solve_shift(shift, vb, 0.0)
    gain = eq12_gain(detector, paper.vout)
    curvature = detector.exact_curvature(paper.vout)
    assert solution.vout == pytest.approx(paper.vout, rel=1e-6)
    assert solution.av == pytest.approx(gain, rel=1e-6)
    assert solution.avp == pytest.approx(curvature, rel=1e-6)
    assert_same_figures(solution, paper.vs, gain, curvature)


# With one n the exact derivatives are equations 14 and 17 themselves
def test_linear_table_is_equations_14_and_17():
    pmos = crosscheck.Device(n=SS_NMOS.n, io=SS_PMOS.io, vt0=SS_PMOS.vt0, lambda_ds=SS_PMOS.lambda_ds)
    detector = crosscheck.Detector(SS_NMOS, pmos, 0.5, crosscheck.thermal_voltage(-20.0))
    shift = shift_detector(SS_NMOS, pmos, linear_knots(SS_NMOS.lambda_ds), linear_knots(pmos.lambda_ds), -20.0)
    vb = crosscheck.grid(0.5, 1e-3)
    paper = crosscheck.solve(detector, vb, 0.0)
    solution = crosscheck.solve_shift(shift, vb, 0.0)
    assert solution.vout == pytest.approx(paper.vout, rel=1e-6)
    assert solution.av == pytest.approx(paper.av, rel=1e-6)
    assert solution.avp == pytest.approx(paper.avp, rel=1e-6)
    assert_same_figures(solution, paper.vs, paper.av, paper.avp)


# The tabulated shift moves the figures well past the bound, so a check that
# read the paper form twice would not pass the stored case
def test_table_moves_the_figures(case):
    detector = crosscheck.Detector(SS_NMOS, SS_PMOS, 0.5, crosscheck.thermal_voltage(-20.0))
    vb = crosscheck.grid(0.5, 1e-3)
    paper = crosscheck.solve(detector, vb, 0.0)
    solution = crosscheck.solve_shift(table_detector(case), vb, 0.0)
    assert crosscheck.relative(solution.avp_max[1], paper.avp_max[1]) > 0.5


# ----------------------------------------------------------------------------
# Shift form: a transfer curve that folds back
# ----------------------------------------------------------------------------

# Equal devices with a linear shift that falls with V_DS. In the middle g' is
# 2 (-lambda_DS / n - r(V_DD / 2)) / V_T, so it turns positive just past
# lambda_DS = -n r(V_DD / 2), within about 8 mV of V_DD / 2.
@pytest.mark.parametrize("share, refused", [(1.05, True), (0.95, False)])
def test_fold_limit(share, refused):
    device = crosscheck.Device(n=1.35, io=0.1e-6, vt0=0.3, lambda_ds=0.0)
    vt = crosscheck.thermal_voltage(27.0)
    lambda_ds = -share * device.n * float(crosscheck.rail_ratio(0.25, vt))
    knots = linear_knots(lambda_ds)
    detector = shift_detector(device, device, knots, knots, 27.0)
    vb = crosscheck.grid(0.5, 1e-3)
    if refused:
        with pytest.raises(crosscheck.CheckError, match=r"^the transfer curve is not monotone: dV_IN/dV_OUT "
                                                        r"is [0-9.e-]+ at V_OUT = 24\d\.\d{4} mV$"):
            crosscheck.solve_shift(detector, vb, 0.0)
    else:
        solution = crosscheck.solve_shift(detector, vb, 0.0)
        assert solution.vs == pytest.approx(0.25, abs=1e-6)


# A pmos dip of the stored table deepened until the curve folds
def test_fold_in_table_is_an_error(case, capsys):
    path = case / "params" / SHIFT_TABLE
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == "pmos" and 60.0 <= float(fields[3]) <= 130.0:
            fields[5] = f"{-3.0 * (float(fields[3]) - 60.0):.5f}"
            lines[index] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    expect_error(case, capsys, f"the shift form of {CORNER}: the transfer curve is not monotone: ")


def test_shift_bracket_failure_is_an_error(case, capsys):
    edit_json(case / "solve" / SHIFT_SUMMARY, ("offset_v",), lambda value: 5.0)
    expect_error(case, capsys, f"the shift form of {CORNER}: brentq cannot bracket V_OUT at V_IN = 5000.0000 mV")


# ----------------------------------------------------------------------------
# Shift form: the self-check
# ----------------------------------------------------------------------------

def shifted_difference(monkeypatch, share):
    difference = crosscheck.ShiftDetector.second_difference

    def shifted(detector, vin, vout):
        return difference(detector, vin, vout) + share * np.max(np.abs(detector.curvature(vout)))
    monkeypatch.setattr(crosscheck.ShiftDetector, "second_difference", shifted)


@pytest.mark.parametrize("share, code", [(0.0105, 1), (-0.0105, 1), (0.0095, 0), (-0.0095, 0)])
def test_shift_exact_bound(case, capsys, monkeypatch, share, code):
    shifted_difference(monkeypatch, share)
    result, out, err = run(case, capsys)
    lines = mismatches(out)
    assert result == code, out + err
    if code:
        assert [line.split(",")[0] for line in lines] == [
            f"crosscheck mismatch {CORNER}: shift A'_V vs 2nd difference"]
    else:
        assert not lines


def test_shift_self_check_on_table(case):
    detector = table_detector(case)
    solution = crosscheck.solve_shift(detector, crosscheck.grid(0.5, 1e-3), 0.0)
    result, = crosscheck.shift_self_check(detector, solution)
    assert not result.failed and result.error < 1e-3


# ----------------------------------------------------------------------------
# Shift form: missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_shift_table(case, capsys):
    (case / "params" / SHIFT_TABLE).unlink()
    expect_error(case, capsys, f"cannot read {case / 'params' / SHIFT_TABLE}")


def test_missing_shift_curve(case, capsys):
    (case / "solve" / SHIFT_CURVE).unlink()
    expect_error(case, capsys, f"cannot read {case / 'solve' / SHIFT_CURVE}")


def test_missing_shift_summary(case, capsys):
    (case / "solve" / SHIFT_SUMMARY).unlink()
    expect_error(case, capsys, f"cannot read {case / 'solve' / SHIFT_SUMMARY}")


def test_missing_shift_results(case, capsys):
    (case / "solve" / SHIFT_CURVE).unlink()
    (case / "solve" / SHIFT_SUMMARY).unlink()
    expect_error(case, capsys, f"no Tcl shift results for {CORNER} in {case / 'solve'}")


@pytest.mark.parametrize("header", ["device,w_um,l_um,vds_mv,shift_mv,vgs_mv", "device,w_um,l_um,vds_v,vgs_mv,shift_mv",
                                    "device,l_um,vds_mv,vgs_mv,shift_mv,w_um"])
def test_shift_table_header(case, capsys, header):
    path = case / "params" / SHIFT_TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    expect_error(case, capsys, f"{path} header is {header}, not device,w_um,l_um,vds_mv,vgs_mv,shift_mv")


def test_garbled_shift_table_line(case, capsys):
    path = case / "params" / SHIFT_TABLE
    set_field(path, 40, "shift_mv", "4.1x")
    expect_error(case, capsys, f"{path} line 40: shift_mv is '4.1x', not a finite decimal number")


def test_short_shift_table_line(case, capsys):
    path = case / "params" / SHIFT_TABLE
    lines = path.read_text().splitlines()
    lines[20] = lines[20].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    expect_error(case, capsys, f"{path} line 21 has 5 fields, the header 6")


# A repeated knot at the length the check reads and at one it does not
@pytest.mark.parametrize("rows, message", [
    (["nmos,0.3,2,20,200.62646,0.12507"], "line 100 repeats the nmos knot at L = 2 um, V_DS = 20 mV of line 2"),
    (["pmos,0.3,2,250,317.18,0.0075"], "line 100 repeats the pmos knot at L = 2 um, V_DS = 250 mV of line 74"),
    (["pmos,0.3,1,250,317.18,0.0075"] * 2,
     "line 101 repeats the pmos knot at L = 1 um, V_DS = 250 mV of line 100")])
def test_repeated_knot(case, capsys, rows, message):
    path = case / "params" / SHIFT_TABLE
    path.write_text(path.read_text() + "".join(row + "\n" for row in rows))
    expect_error(case, capsys, f"{path} {message}")


# Two knots out of order, at either device
@pytest.mark.parametrize("first, message", [
    (10, "line 11: vds_mv 100 of the nmos at W = 0.3 um and L = 2 um does not rise from 110 of line 10"),
    (70, "line 71: vds_mv 210 of the pmos at W = 0.3 um and L = 2 um does not rise from 220 of line 70")])
def test_knots_out_of_order(case, capsys, first, message):
    path = case / "params" / SHIFT_TABLE
    lines = path.read_text().splitlines()
    lines[first - 1], lines[first] = lines[first], lines[first - 1]
    path.write_text("\n".join(lines) + "\n")
    expect_error(case, capsys, f"{path} {message}")


def knot_rows(count):
    return [{"device": "nmos", "l_um": 2.0, "vds_mv": 20.0 + 10.0 * index, "shift_mv": 0.1 * index,
             "line": index + 2} for index in range(count)]


def test_four_knots_are_enough():
    knots = crosscheck.shift_knots(knot_rows(4), "table", "nmos", 2.0)
    assert list(knots.vds) == pytest.approx([0.02, 0.03, 0.04, 0.05])
    assert list(knots.shift) == pytest.approx([0.0, 1e-4, 2e-4, 3e-4])


def test_three_knots_are_refused():
    with pytest.raises(crosscheck.CheckError, match="^table has 3 knots for the nmos at L = 2 um, fewer than 4$"):
        crosscheck.shift_knots(knot_rows(3), "table", "nmos", 2.0)


def test_three_knots_in_the_table(case, capsys):
    path = case / "params" / SHIFT_TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join([line for line in lines if not line.startswith("pmos")] + lines[50:53]) + "\n")
    expect_error(case, capsys, f"{path} has 3 knots for the pmos at W = 0.3 um and L = 2 um, fewer than 4")


def test_shift_table_without_pmos(case, capsys):
    path = case / "params" / SHIFT_TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("pmos")) + "\n")
    expect_error(case, capsys, f"{path} has no pmos at W = 0.3 um and L = 2 um")


# The table has knots at 2 um only, and the detector may use another length
def test_shift_table_without_length(case, capsys):
    edit_json(case / "sizing.json", ("unit", "pmos_l"), lambda value: 1.0)
    expect_error(case, capsys, f"{case / 'params' / SHIFT_TABLE} has no pmos at W = 0.3 um and L = 1 um")


@pytest.mark.parametrize("value", ['"0.02, 0.03"', "[]", '[0.02, "0.03", 0.04]', "{}", "[[0.02]]"])
def test_knots_not_a_list(case, capsys, value):
    path = case / "solve" / SHIFT_SUMMARY
    set_json_text(path, ("nmos", "vds_v"), value)
    expect_error(case, capsys, f"nmos.vds_v in {path} is not a list of numbers")


@pytest.mark.parametrize("keys", [("nmos", "shift_v"), ("pmos", "vds_v"), ("avp_min", "at_v"), ("offset_v",)])
def test_missing_shift_json_key(case, capsys, keys):
    path = case / "solve" / SHIFT_SUMMARY
    data = json.loads(path.read_text())
    place = data
    for key in keys[:-1]:
        place = place[key]
    del place[keys[-1]]
    path.write_text(json.dumps(data))
    expect_error(case, capsys, f"{path} has no {'.'.join(keys)}")


def test_shift_summary_of_another_case(case, capsys):
    path = case / "solve" / SHIFT_SUMMARY
    edit_json(path, ("name",), lambda name: "tt_27")
    expect_error(case, capsys, f"{path} names case 'tt_27', not '{CORNER}'")


def test_short_shift_grid(case, capsys):
    path = case / "solve" / SHIFT_CURVE
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    expect_error(case, capsys, f"{path}: V_B is not 0 to 0.5 V in 1 mV steps: 500 rows, expected 501")


def test_garbled_shift_curve_line(case, capsys):
    path = case / "solve" / SHIFT_CURVE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_error(case, capsys, f"{path} line 101: vin_v is 'x")


def test_shift_curve_header(case, capsys):
    path = case / "solve" / SHIFT_CURVE
    path.write_text(path.read_text().replace("avp,k", "k,avp", 1))
    expect_error(case, capsys, f"{path} header is vb_v,vin_v,vout_v,av,k,avp")


# The paper case has no shift form, and finds no shift files for it
def test_paper_has_no_shift_form(case, capsys):
    paper = crosscheck.paper_case(case / "paper.csv")
    assert paper.knots is None
    code, out, err = run(case, capsys)
    assert code == 0, out + err
    paper_block = out.split("\npaper:")[1]
    assert "shift" not in paper_block


# ----------------------------------------------------------------------------
# Devices, temperature and supply
# ----------------------------------------------------------------------------

# A third device beside the two of the inverter, in a table the check reads
# whole and in the paper's table, which it reads by device alone
@pytest.mark.parametrize("name", [f"params/{CORNER}.csv", "paper.csv", f"params/{CORNER}.shift.csv"])
def test_other_device(case, capsys, name):
    path = case / name
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[0] = "jfet"
    path.write_text("\n".join(lines + [",".join(fields)]) + "\n")
    expect_error(case, capsys, f"{path} line {len(lines) + 1}: device is 'jfet', not nmos or pmos")


@pytest.mark.parametrize("temp", [-273.15, -300.0])
def test_temperature_at_absolute_zero(case, capsys, temp):
    edit_json(case / "spec.json", ("corner", 0, "temp"), lambda value: temp)
    expect_error(case, capsys, f"{case / 'spec.json'}: corner {CORNER} has temp {temp:g} C, "
                               f"at or below absolute zero (-273.15 C)")


def test_temperature_inside(case):
    edit_json(case / "spec.json", ("corner", 0, "temp"), lambda value: -273.14)
    cases = crosscheck.corner_cases(case / "spec.json", case / "sizing.json", case / "params")
    assert [item.temp for item in cases] == [-273.14]


@pytest.mark.parametrize("vdet", [0.0, -0.5])
def test_supply_not_positive(case, capsys, vdet):
    edit_json(case / "spec.json", ("corner", 0, "params", "vdet"), lambda value: vdet)
    expect_error(case, capsys, f"{case / 'spec.json'}: corner {CORNER} has params.vdet {vdet:g} V, not above 0 V")


def test_supply_inside(case):
    edit_json(case / "spec.json", ("corner", 0, "params", "vdet"), lambda value: 1e-6)
    cases = crosscheck.corner_cases(case / "spec.json", case / "sizing.json", case / "params")
    assert [item.vdd for item in cases] == [1e-6]


# ----------------------------------------------------------------------------
# Width of the tables
# ----------------------------------------------------------------------------

def test_other_width(case, capsys):
    edit_json(case / "sizing.json", ("unit", "nmos_w"), lambda value: 1.0)
    expect_error(case, capsys, f"{case / 'params' / 'ss_m20.shift.csv'} has no nmos at W = 1 um and L = 2 um")


def test_own_width(case):
    cases = crosscheck.corner_cases(case / "spec.json", case / "sizing.json", case / "params")
    assert [item.name for item in cases] == ["ss_m20"]
