# K and b calculator tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lna_measure
from lna_measure import MeasurementError, rollett
from synthetic import CASES, load_case, s_from_abcd, write_touchstone

CASE = load_case("rollett_two_ports.toml")
EXPECTED = CASE["expected"]


def sweep(start_ghz, stop_ghz, step_ghz):
    return np.linspace(start_ghz, stop_ghz, round((stop_ghz - start_ghz) / step_ghz) + 1) * 1e9


def s_matrix(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def attenuator(series_ohm, shunt_ohm):
    # Chain the series and shunt ABCD matrices
    abcd = np.array([[1, series_ohm], [0, 1]]) @ np.array([[1, 0], [1 / shunt_ohm, 1]])
    return s_from_abcd(abcd).astype(complex)


def write_case_files(folder):
    paths = {}
    for entry in CASE["file"]:
        frequency = sweep(*entry["sweep_ghz"])
        if "series_ohm" in entry:
            base = attenuator(entry["series_ohm"], entry["shunt_ohm"])
        else:
            base = s_matrix(*entry["s"])
        s = np.repeat(base[None], frequency.size, axis=0)
        for override in entry.get("override", []):
            s[np.isclose(frequency, override["ghz"] * 1e9, rtol=1e-9)] = s_matrix(*override["s"])
        paths[entry["name"]] = write_touchstone(folder / entry["name"], frequency, s)
    return paths


def error_line(code, out, err):
    assert code == 1
    assert out == ""
    line = err.strip().splitlines()[-1]
    assert line.startswith("rollett: error: ")
    return line


def run_main(argv, capsys):
    code = rollett.main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse_figures(text):
    return {name: float(number) for name, _, number in
            (line.partition(" = ") for line in text.splitlines())}


# Closed-form two-ports

def test_attenuator_s_parameters_by_hand():
    s = attenuator(50.0, 50.0)
    np.testing.assert_allclose(s, [[0.2, 0.4], [0.4, -0.2]], atol=1e-12)


@pytest.mark.parametrize("name, k, b", [
    ("attenuator", 3.0, 0.96),
    ("series resistor", 1.0, 8 / 9),
    ("amplifier", 1.975, 1.0875),
    ("amplifier, unstable", 0.625, 0.93),
])
def test_stability_closed_form(name, k, b):
    s = {"attenuator": attenuator(50.0, 50.0),
         "series resistor": s_matrix(1 / 3, 2 / 3, 2 / 3, 1 / 3),
         "amplifier": s_matrix(0.5, 3.0, 0.05, 0.4),
         "amplifier, unstable": s_matrix(0.5, 3.0, 0.2, 0.4)}[name]
    k_value, b_value = rollett.stability(s[None])
    assert k_value[0] == pytest.approx(k, abs=1e-12)
    assert b_value[0] == pytest.approx(b, abs=1e-12)


def test_b_tells_the_ports_apart():
    _, b_forward = rollett.stability(s_matrix(0.5, 3.0, 0.05, 0.4)[None])
    _, b_swapped = rollett.stability(s_matrix(0.4, 3.0, 0.05, 0.5)[None])
    assert b_forward[0] == pytest.approx(1.0875)
    assert b_swapped[0] == pytest.approx(1 + 0.16 - 0.25 - 0.05 ** 2)


def test_unilateral_k_is_infinite():
    k, b = rollett.stability(s_matrix(0.2, 0.5, 0.0, 0.3)[None])
    assert np.isinf(k[0]) and k[0] > 0
    assert b[0] == pytest.approx(0.9464)


def test_summary_picks_least_over_files(tmp_path):
    paths = write_case_files(tmp_path)
    figures, where = rollett.summary(paths[EXPECTED["main"]], paths.values())
    print(figures, where)
    assert figures["k_min"] == pytest.approx(EXPECTED["k_min"], abs=1e-6)
    assert figures["b_min"] == pytest.approx(EXPECTED["b_min"], abs=1e-6)
    assert figures["s21_min_db"] == pytest.approx(EXPECTED["s21_min_db"], abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(EXPECTED["s11_max_db"], abs=1e-4)
    assert where["k_min"] == (paths[EXPECTED["k_min_file"]], pytest.approx(EXPECTED["k_min_ghz"] * 1e9))
    assert where["b_min"] == (paths[EXPECTED["b_min_file"]], pytest.approx(EXPECTED["b_min_ghz"] * 1e9))


def test_file_order_does_not_matter(tmp_path):
    paths = write_case_files(tmp_path)
    forward, _ = rollett.summary(paths[EXPECTED["main"]], paths.values())
    backward, _ = rollett.summary(paths[EXPECTED["main"]], reversed(paths.values()))
    assert forward == backward


def test_main_s21_comes_from_its_own_column(tmp_path):
    paths = write_case_files(tmp_path)
    figures, _ = rollett.summary(paths["amplifier.s2p"], [])
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(3.0))
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.5))


def test_attenuator_alone(tmp_path):
    path = write_case_files(tmp_path)["attenuator.s2p"]
    figures, _ = rollett.summary(path, [path])
    assert figures["k_min"] == pytest.approx(EXPECTED["attenuator_k"], abs=1e-6)
    assert figures["b_min"] == pytest.approx(EXPECTED["attenuator_b"], abs=1e-6)


def test_ngspice_file_reads_in_order():
    # Read a file written by ngspice wrs2p from the deck beside it
    path = CASES / "ngspice_lnetwork.s2p"
    figures, _ = rollett.summary(path, [path])
    assert figures == pytest.approx({"k_min": 3.0, "b_min": 0.96, "s21_min_db": 20 * np.log10(0.4),
                                     "s11_max_db": 20 * np.log10(0.2)}, abs=1e-5)


# Command line

def test_cli_prints_figures_and_locations(tmp_path, capsys):
    paths = write_case_files(tmp_path)
    code, out, err = run_main(["--main", paths["attenuator.s2p"], paths["amplifier.s2p"],
                               paths["isolator.s2p"]], capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert list(figures) == ["k_min", "b_min", "s21_min_db", "s11_max_db"]
    for name, value in figures.items():
        assert value == pytest.approx(EXPECTED[name], abs=1e-4), name
    assert f"k_min in {paths['amplifier.s2p']} at 5.0000 GHz" in err
    assert f"b_min in {paths['amplifier.s2p']} at 8.0000 GHz" in err


def test_module_runs_as_command(tmp_path):
    paths = write_case_files(tmp_path)
    environment = dict(os.environ)
    package_root = str(Path(lna_measure.__file__).parents[1])
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [package_root, environment.get("PYTHONPATH")]))
    command = [sys.executable, "-m", "lna_measure.rollett", "--main", str(paths["attenuator.s2p"])]

    done = subprocess.run(command + [str(paths["attenuator.s2p"])], capture_output=True, text=True,
                          env=environment, timeout=120)
    assert done.returncode == 0, done.stderr
    assert parse_figures(done.stdout)["k_min"] == pytest.approx(3.0)
    assert parse_figures(done.stdout)["b_min"] == pytest.approx(0.96)

    done = subprocess.run(command + [str(tmp_path / "absent.s2p")], capture_output=True, text=True,
                          env=environment, timeout=120)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "absent.s2p: file is missing" in done.stderr.splitlines()[-1]


def test_only_unilateral_files_fail(tmp_path, capsys):
    path = write_case_files(tmp_path)["isolator.s2p"]
    line = error_line(*run_main(["--main", path, path], capsys))
    assert "K is infinite at every point" in line


# Bad inputs

def test_missing_file_fails(tmp_path, capsys):
    paths = write_case_files(tmp_path)
    line = error_line(*run_main(["--main", paths["attenuator.s2p"], tmp_path / "absent.s2p"], capsys))
    assert line == f"rollett: error: {tmp_path / 'absent.s2p'}: file is missing"


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("not a touchstone file\n1 2 3\n", "unreadable Touchstone file"),
    ("# Hz S RI R 50\n1e8 0.1 0 0.2 0 abc 0 0.1 0\n", "unreadable Touchstone file"),
    ("# Hz S RI R 50\n1e8 0.1 0 0.2 0 0.2 0 0.1 0\n2e8 0.1 0 0.2\n", "unreadable Touchstone file"),
], ids=["empty", "not touchstone", "non-numeric", "cut mid-line"])
def test_unreadable_file_fails(tmp_path, capsys, text, message):
    paths = write_case_files(tmp_path)
    broken = tmp_path / "broken.s2p"
    broken.write_text(text)
    line = error_line(*run_main(["--main", paths["attenuator.s2p"], broken], capsys))
    print(line)
    assert line.startswith(f"rollett: error: {broken}: {message}")


def test_non_finite_value_fails(tmp_path, capsys):
    frequency = sweep(0.1, 10.0, 0.1)
    s = np.repeat(s_matrix(0.2, 0.4, 0.4, -0.2)[None], frequency.size, axis=0)
    s[30, 1, 0] = np.nan
    path = write_touchstone(tmp_path / "nan.s2p", frequency, s)
    line = error_line(*run_main(["--main", path, path], capsys))
    assert line.endswith("nan.s2p: non-finite frequency or S-parameter")


@pytest.mark.parametrize("start_ghz, stop_ghz", [(0.1, 9.0), (0.5, 10.0)])
def test_short_sweep_fails(tmp_path, capsys, start_ghz, stop_ghz):
    paths = write_case_files(tmp_path)
    frequency = sweep(start_ghz, stop_ghz, 0.1)
    s = np.repeat(s_matrix(0.2, 0.4, 0.4, -0.2)[None], frequency.size, axis=0)
    short = write_touchstone(tmp_path / "short.s2p", frequency, s)
    line = error_line(*run_main(["--main", paths["attenuator.s2p"], short], capsys))
    print(line)
    assert f"short.s2p: sweep {start_ghz:g} to {stop_ghz:g} GHz does not cover 0.1 to 10 GHz" in line


def test_main_without_band_points_fails(tmp_path, capsys):
    frequency = sweep(0.1, 10.0, 0.3)
    s = np.repeat(s_matrix(0.2, 0.4, 0.4, -0.2)[None], frequency.size, axis=0)
    coarse = write_touchstone(tmp_path / "coarse.s2p", frequency, s)
    line = error_line(*run_main(["--main", coarse, coarse], capsys))
    assert line.endswith("coarse.s2p: no frequency point from 2.3 to 2.4 GHz")
