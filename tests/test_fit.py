# Coefficient fitter tests

import re
from pathlib import Path

import numpy as np
import pytest

from lna_measure import MeasurementError, fit
from synthetic import CASES, load_case

ROOT = Path(__file__).resolve().parents[1]
CASE = load_case("fit_polynomial.toml")
HALF_WIDTHS = np.array(CASE["half_widths_v"])
SWEEP_COLUMNS = ["v(x)", "v(y)", "i(vd0)", "i(vd1)"]


def powers_of(name):
    return tuple(int(digit) for digit in name[1:])


def series_current(coefficients, offsets):
    # Sum the terms as model/lna.va does, in volts
    return sum(value * np.prod(offsets ** np.array(powers_of(name)), axis=1)
               for name, value in coefficients.items())


def bench_grid(half_widths=HALF_WIDTHS):
    """Offsets in the order of the sweep files: one file per bulk step, vx inner, vy outer."""
    rows = [(x, y, z) for z in fit.BULK_GRID for y in fit.GRID for x in fit.GRID]
    return np.array(rows) * half_widths


def va_text():
    return (ROOT / "model" / "lna.va").read_text()


# Series terms

def test_terms_match_the_verilog_a_parameters():
    declared = re.findall(r"parameter real (c\d{3}) = 0;", va_text())
    names = ["c000"] + [fit.coefficient_name(powers) for powers in fit.exponents(fit.ORDER)]
    print(f"{len(names)} series terms, {len(declared)} declared in model/lna.va")
    assert names == declared


def test_verilog_a_terms_carry_their_powers():
    body = re.search(r"ids = (.*?);", va_text(), re.S)[1]
    terms = re.findall(r"\b(c\d{3})((?:\*[uwz])*)", body)
    names = [name for name, _ in terms]
    assert len(set(names)) == len(names) == len(fit.exponents(fit.ORDER)) + 1
    for name, product in terms:
        counts = tuple(product.count(variable) for variable in "uwz")
        assert counts == powers_of(name), f"{name} multiplies {product or 'nothing'}"


def test_capacitance_names_match_the_verilog_a_parameters():
    declared = re.findall(r"\b(c[gds][gds])\s*=\s*0", va_text())
    names = fit.capacitances(np.eye(3) * 1j, 1.0)
    assert sorted(names) == sorted(declared)


def test_inactive_variable_gets_no_terms():
    terms = fit.exponents(fit.ORDER, active=(True, True, False))
    assert len(terms) == 20
    assert all(powers[2] == 0 for powers in terms)
    assert [sum(powers) for powers in terms] == sorted(sum(powers) for powers in terms)


# Recovery of known coefficients

def test_fit_recovers_every_coefficient():
    expected = CASE["coefficients"]
    offsets = bench_grid()
    coefficients, residual = fit.fit_series(offsets, series_current(expected, offsets), HALF_WIDTHS)
    print(f"residual {residual:.2e} of the span")
    assert list(coefficients) == list(expected)
    for name, value in expected.items():
        assert coefficients[name] == pytest.approx(value, rel=CASE["tolerance"]), name
    assert coefficients["c000"] == expected["c000"]


def test_fit_with_bulk_tied_to_source():
    # Drop the z terms, as a device with its bulk on its source draws no current from vbs
    expected = {name: value for name, value in CASE["coefficients"].items() if name[3] == "0"}
    offsets = bench_grid()
    coefficients, _ = fit.fit_series(offsets, series_current(expected, offsets), HALF_WIDTHS,
                                     active=(True, True, False))
    assert sorted(coefficients) == sorted(expected)
    for name, value in expected.items():
        assert coefficients[name] == pytest.approx(value, rel=CASE["tolerance"]), name


def test_small_noise_passes():
    expected = CASE["coefficients"]
    offsets = bench_grid()
    current = series_current(expected, offsets)
    noise = np.random.default_rng(5).uniform(-1, 1, current.size) * 1e-4 * np.ptp(current)
    _, residual = fit.fit_series(offsets, current + noise, HALF_WIDTHS)
    print(f"residual {residual:.2e} of the span")
    assert 0 < residual < fit.RESIDUAL_MAX


def test_device_switched_off_passes_on_the_floor():
    offsets = bench_grid()
    current = 1e-12 * np.random.default_rng(6).uniform(-1, 1, offsets.shape[0])
    _, residual = fit.fit_series(offsets, current, HALF_WIDTHS)
    print(f"residual {residual:.2f} of a {np.ptp(current):.1e} A span")
    assert residual > fit.RESIDUAL_MAX


# Sweeps that must fail

def test_knee_fails_on_its_residual():
    knee = CASE["knee"]
    offsets = bench_grid()
    current = (knee["c000"] + knee["slope_a"] * np.maximum(offsets[:, 0] / HALF_WIDTHS[0], 0)
               + knee["c010"] * offsets[:, 1])
    with pytest.raises(MeasurementError, match=r"misses the sweep by \S+ A, \S+% of its span") as error:
        fit.fit_series(offsets, current, HALF_WIDTHS)
    print(error.value)
    share = float(re.search(r"([\d.]+)% of its span", str(error.value))[1]) / 100
    assert share > fit.RESIDUAL_MAX


def test_sweep_off_its_centre_fails():
    step = fit.GRID[1] - fit.GRID[0]
    offsets = bench_grid() + np.array([step / 2, 0, 0]) * HALF_WIDTHS
    current = series_current(CASE["coefficients"], offsets)
    with pytest.raises(MeasurementError, match="does not hold the operating point"):
        fit.fit_series(offsets, current, HALF_WIDTHS)


def test_sweep_with_too_few_points_fails():
    offsets = bench_grid()[:100]
    current = series_current(CASE["coefficients"], offsets)
    with pytest.raises(MeasurementError, match=r"100 sweep points are too few for 55 terms"):
        fit.fit_series(offsets, current, HALF_WIDTHS)


def test_sweep_cut_short_in_bulk_fails():
    offsets = bench_grid()[:4 * fit.GRID.size ** 2]
    current = series_current(CASE["coefficients"], offsets)
    with pytest.raises(MeasurementError):
        coefficients, _ = fit.fit_series(offsets, current, HALF_WIDTHS)
        print(f"c005 fitted as {coefficients['c005']:.4g}, drawn as {CASE['coefficients']['c005']:.4g}")


@pytest.mark.parametrize("offsets, current, half_widths, reason", [
    (np.zeros((200, 2)), np.zeros(200), HALF_WIDTHS, "N by 3"),
    (np.zeros((200, 3)), np.zeros(199), HALF_WIDTHS, "N by 3"),
    (np.zeros((200, 3)), np.full(200, np.nan), HALF_WIDTHS, "non-finite"),
    (np.zeros((200, 3)), np.zeros(200), np.array([0.05, 0.0, 0.02]), "three positive"),
], ids=["two columns", "short current", "nan current", "zero half-width"])
def test_malformed_sweep_fails(offsets, current, half_widths, reason):
    with pytest.raises(MeasurementError, match=reason):
        fit.fit_series(offsets, current, half_widths)


# Capacitances

def test_capacitances_from_admittance():
    frequency = 2.35e9
    # Take distinct entries so that a transposed matrix would show
    capacitance = np.array([[12.0, -3.0, -7.5], [-2.5, 6.0, -1.5], [-8.0, -1.0, 15.0]]) * 1e-15
    conductance = np.full((3, 3), 1e-3)
    admittance = conductance + 2j * np.pi * frequency * capacitance
    found = fit.capacitances(admittance, frequency)
    for row, x in enumerate("gds"):
        for column, y in enumerate("gds"):
            assert found[f"c{x}{y}"] == pytest.approx(capacitance[row, column], rel=1e-12), f"c{x}{y}"


@pytest.mark.parametrize("admittance", [np.ones((2, 3)), np.ones((4, 4)), np.ones(9),
                                        np.array([[1, 0, 0], [0, np.nan, 0], [0, 0, 1]])],
                         ids=["2 by 3", "4 by 4", "flat", "nan"])
def test_capacitances_of_a_wrong_matrix_fail(admittance):
    with pytest.raises(MeasurementError, match="3 by 3 admittance"):
        fit.capacitances(admittance, 2.35e9)


# Table reading

def test_table_reads_named_columns():
    table = fit.read_table(CASES / "wrdata_sweep.txt", SWEEP_COLUMNS, rows=9)
    assert list(table) == SWEEP_COLUMNS
    np.testing.assert_array_equal(table["v(x)"], np.tile([-1.0, 0.0, 1.0], 3))
    np.testing.assert_array_equal(table["v(y)"], np.repeat([-1.0, 0.0, 1.0], 3))
    np.testing.assert_allclose(table["i(vd0)"], -(1e-3 + 2e-4 * table["v(x)"] + 5e-5 * table["v(y)"]), rtol=1e-12)


def test_table_column_names_ignore_case():
    table = fit.read_table(CASES / "wrdata_sweep.txt", ["I(VD1)"], rows=9)
    assert table["I(VD1)"][4] == -3e-4


@pytest.mark.parametrize("name, columns, rows, reason", [
    ("wrdata_missing.txt", SWEEP_COLUMNS, 9, "file is missing"),
    ("wrdata_sweep.txt", ["v(x)", "i(vd2)"], 9, "no column i\\(vd2\\)"),
    ("wrdata_garbled.txt", SWEEP_COLUMNS, 9, "line 6: expected numbers, found "),
    ("wrdata_short.txt", SWEEP_COLUMNS, 9, "6 rows where 9 were expected"),
    ("wrdata_cut.txt", SWEEP_COLUMNS, 9, "line 9: 2 numbers for 5 columns"),
    ("wrdata_nan.txt", SWEEP_COLUMNS, 9, "line 4: a number is not finite"),
], ids=["missing file", "missing column", "garbled line", "short file", "cut row", "nan"])
def test_bad_table_fails(name, columns, rows, reason):
    with pytest.raises(MeasurementError, match=reason) as error:
        fit.read_table(CASES / name, columns, rows=rows)
    print(error.value)
    assert name in str(error.value)
