# IIP3 extractor tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lna_measure
from lna_measure import MeasurementError, iip3
from synthetic import (POWERS_DBM, cubic_intercept_dbm, load_case, signal, time_grid,
                       write_bench_folder, write_wrdata)

FIGURE_NAMES = ["iip3_dbm", "iip3_off_dbm", "iip3_rise_db", "slope_on", "slope_off",
                "slope_off_max", "im3_split_off_db", "gain_loss_db", "floor_margin_db",
                "inject_ratio_lower", "inject_ratio_upper", "inject_phase_lower_deg",
                "inject_phase_upper_deg"]
WORST_CASES = load_case("iip3_worst.toml")["case"]


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"stray line on stdout: {line!r}"
        figures[name] = float(number)
    return figures


def run_main(folder, capsys):
    code = iip3.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def error_line(capsys_result):
    code, out, err = capsys_result
    assert code == 1
    assert out == ""
    lines = err.strip().splitlines()
    assert lines[-1].startswith("iip3: error: ")
    return lines[-1]


def replace_lines(path, edit):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(edit(lines)))


@pytest.fixture
def cubic_folder(tmp_path):
    return write_bench_folder(tmp_path, load_case("iip3_cubic.toml"))


# Bin reading

def test_bin_amplitudes_follow_frequency_order():
    time = time_grid(seed=7)
    expected = np.array([1e-3, 0.1, 0.05, 2e-3])
    value = 0.3 + 0.02 * np.cos(2 * np.pi * 4.6e9 * time)
    value += sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.4)
                 for amplitude, frequency in zip(expected, iip3.FREQUENCIES_HZ))
    np.testing.assert_allclose(iip3.bin_amplitudes(time, value), expected, rtol=1e-4)


# Closed-form cubic

def test_cubic_intercept_matches_closed_form(cubic_folder):
    case = load_case("iip3_cubic.toml")
    expected = case["expected"]
    for state, name in (("on", "iip3_dbm"), ("off", "iip3_off_dbm")):
        (_, a1, _, a3), = case[state]["stages"]
        assert cubic_intercept_dbm(a1, a3) == pytest.approx(expected[name], abs=1e-3)

        amplitudes = {power: iip3.file_amplitudes(cubic_folder / f"{state}_m{-power:.0f}.txt")
                      for power in POWERS_DBM}
        result = iip3.state_result(amplitudes)
        print(f"{state}: IIP3 {result.iip3_dbm:.4f} dBm, closed form {expected[name]:.4f} dBm")
        assert result.iip3_dbm == pytest.approx(expected[name], abs=expected["tolerance_db"])
        assert result.slope == pytest.approx(3.0, abs=expected["slope_tolerance"])


def test_cli_prints_exactly_the_figures(cubic_folder, capsys):
    expected = load_case("iip3_cubic.toml")["expected"]
    code, out, err = run_main(cubic_folder, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert list(figures) == FIGURE_NAMES
    for name in FIGURE_NAMES:
        if name.startswith("inject"):
            continue
        tolerance = expected["slope_tolerance"] if name.startswith("slope") else expected["tolerance_db"]
        assert figures[name] == pytest.approx(expected[name], abs=tolerance), name


def test_module_runs_as_command(cubic_folder):
    environment = dict(os.environ)
    package_root = str(Path(lna_measure.__file__).parents[1])
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [package_root, environment.get("PYTHONPATH")]))
    command = [sys.executable, "-m", "lna_measure.iip3"]

    done = subprocess.run(command + [str(cubic_folder)], capture_output=True, text=True,
                          env=environment, timeout=120)
    assert done.returncode == 0, done.stderr
    assert list(parse_figures(done.stdout)) == FIGURE_NAMES

    (cubic_folder / "floor_m30.txt").unlink()
    done = subprocess.run(command + [str(cubic_folder)], capture_output=True, text=True,
                          env=environment, timeout=120)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "floor_m30.txt: file is missing" in done.stderr.splitlines()[-1]


# Slope and floor checks

def test_cascaded_cubic_slope_fails(tmp_path, capsys):
    case = load_case("iip3_cascade.toml")
    line = error_line(run_main(write_bench_folder(tmp_path, case), capsys))
    print(line)
    for text in case["error"]["contains"]:
        assert text in line


def test_im3_near_floor_fails(tmp_path, capsys):
    case = load_case("iip3_floor.toml")
    line = error_line(run_main(write_bench_folder(tmp_path, case), capsys))
    print(line)
    for text in case["error"]["contains"]:
        assert text in line


# Worst-case picking

def levels_to_amplitudes(case, mirror):
    levels = {-30.0: case["m30"], -24.0: case["m24"]}
    return {power: 10 ** (np.array(level[::-1] if mirror else level) / 20)
            for power, level in levels.items()}


@pytest.mark.parametrize("power_order", ["-30 first", "-24 first"])
@pytest.mark.parametrize("mirror", [False, True], ids=["lower product larger", "upper product larger"])
@pytest.mark.parametrize("case", WORST_CASES, ids=[case["name"] for case in WORST_CASES])
def test_worst_case_picking(case, mirror, power_order):
    amplitudes = levels_to_amplitudes(case, mirror)
    if power_order == "-24 first":
        amplitudes = dict(reversed(amplitudes.items()))

    if "error" in case:
        floor = np.full(4, 1e-12)
        with pytest.raises(MeasurementError, match=case["error"]):
            iip3.figures(amplitudes, amplitudes, floor)
        return

    result = iip3.state_result(amplitudes)
    product_slopes = case["product_slopes"][::-1] if mirror else case["product_slopes"]
    assert result.iip3_dbm == pytest.approx(case["iip3_dbm"], abs=1e-9)
    assert result.slope == pytest.approx(case["slope"], abs=1e-6)
    assert result.product_slopes == pytest.approx(product_slopes, abs=1e-6)


def test_rise_is_on_minus_off():
    good, poor = WORST_CASES[2], WORST_CASES[0]
    floor = np.full(4, 1e-12)
    figures = iip3.figures(levels_to_amplitudes(good, False), levels_to_amplitudes(poor, True), floor)
    assert figures["iip3_dbm"] == pytest.approx(good["iip3_dbm"])
    assert figures["iip3_off_dbm"] == pytest.approx(poor["iip3_dbm"])
    assert figures["iip3_rise_db"] == pytest.approx(good["iip3_dbm"] - poor["iip3_dbm"])
    assert figures["floor_margin_db"] == pytest.approx(-80.0 + 240.0)


@pytest.mark.parametrize("mirror", [False, True], ids=["as written", "mirrored"])
def test_off_state_figures(mirror):
    on, off = WORST_CASES[0], WORST_CASES[2]
    floor = np.full(4, 1e-12)
    figures = iip3.figures(levels_to_amplitudes(on, not mirror), levels_to_amplitudes(off, mirror), floor)
    print(figures)

    # Products of the off state lie 2 dB apart at -30 dBm and 1.5 dB at -24 dBm
    assert figures["im3_split_off_db"] == pytest.approx(2.0)
    assert figures["slope_off_max"] == pytest.approx(3.416667, abs=1e-6)

    # The weaker tone at -30 dBm is -20 dBV off and -20.5 dBV on
    assert figures["gain_loss_db"] == pytest.approx(0.5)


def test_gain_loss_from_waveforms(tmp_path):
    case = load_case("iip3_gain_loss.toml")
    figures = iip3.measure_folder(write_bench_folder(tmp_path, case))
    print(figures)
    expected = case["expected"]
    assert figures["gain_loss_db"] == pytest.approx(expected["gain_loss_db"], abs=expected["tolerance_db"])
    assert figures["im3_split_off_db"] == pytest.approx(0.0, abs=expected["tolerance_db"])


def test_injection_from_waveforms(tmp_path):
    case = load_case("iip3_gain_loss.toml")
    figures = iip3.measure_folder(write_bench_folder(tmp_path, case))
    expected = case["expected"]
    for product in ("lower", "upper"):
        print(product, figures[f"inject_ratio_{product}"], figures[f"inject_phase_{product}_deg"])
        assert figures[f"inject_ratio_{product}"] == pytest.approx(expected["inject_ratio"], rel=0.01)
        phase = figures[f"inject_phase_{product}_deg"]
        assert abs((phase - expected["inject_phase_deg"] + 180) % 360 - 180) < 1.0


@pytest.mark.parametrize("swap", [False, True], ids=["lower stronger", "upper stronger"])
def test_injection_keeps_each_product(swap):
    off = np.array([2e-5 * np.exp(0.3j), 0.1, 0.1j, 3e-5 * np.exp(-1.1j)])
    injected = {"lower": (0.8, 170.0), "upper": (0.5, -150.0)}
    if swap:
        injected = {"lower": injected["upper"], "upper": injected["lower"]}
    on = off.copy()
    for index, name in zip(iip3.PRODUCTS, ("lower", "upper")):
        ratio, phase = injected[name]
        on[index] = off[index] * (1 + ratio * np.exp(1j * np.radians(phase)))
    found = iip3.injection(on, off)
    print(found)
    for (ratio, phase), name in zip(found, ("lower", "upper")):
        assert ratio == pytest.approx(injected[name][0], rel=1e-9)
        assert phase == pytest.approx(injected[name][1], abs=1e-6)


# Bad inputs

def test_missing_file_fails(cubic_folder, capsys):
    (cubic_folder / "off_m24.txt").unlink()
    line = error_line(run_main(cubic_folder, capsys))
    assert line == f"iip3: error: {cubic_folder / 'off_m24.txt'}: file is missing"


def test_empty_file_fails(cubic_folder, capsys):
    (cubic_folder / "on_m30.txt").write_text("")
    line = error_line(run_main(cubic_folder, capsys))
    assert line.endswith("on_m30.txt: file is empty")


def test_truncated_waveform_fails(cubic_folder, capsys):
    path = cubic_folder / "on_m24.txt"
    replace_lines(path, lambda lines: [line for line in lines if float(line.split()[0]) < 12e-9])
    line = error_line(run_main(cubic_folder, capsys))
    print(line)
    assert "on_m24.txt: waveform spans 0 to 12 ns" in line
    assert "does not cover 5 to 15 ns (truncated run)" in line


def test_waveform_cut_mid_line_fails(cubic_folder, capsys):
    path = cubic_folder / "off_m30.txt"
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) + 8])
    line = error_line(run_main(cubic_folder, capsys))
    print(line)
    assert "off_m30.txt, line" in line and "expected two numbers" in line


def test_truncated_arrays_fail():
    time = time_grid(seed=4, stop=14e-9)
    with pytest.raises(MeasurementError, match="does not cover 5 to 15 ns"):
        iip3.bin_amplitudes(time, signal(time, -30.0, [[0.0, 1.0]]))


@pytest.mark.parametrize("garbage", ["1.0e-12 abc", "1.0e-12 0.5 0.7", "time v(out)", "1.0e-12"])
def test_garbled_line_fails(cubic_folder, capsys, garbage):
    path = cubic_folder / "floor_m30.txt"
    replace_lines(path, lambda lines: lines[:100] + [garbage + "\n"] + lines[100:])
    line = error_line(run_main(cubic_folder, capsys))
    assert line.endswith(f"floor_m30.txt, line 101: expected two numbers, found {garbage!r}")


def test_non_finite_value_fails(cubic_folder, capsys):
    path = cubic_folder / "on_m30.txt"
    replace_lines(path, lambda lines: lines[:50] + [" 1.0e-14 nan\n"] + lines[51:])
    line = error_line(run_main(cubic_folder, capsys))
    assert line.endswith("on_m30.txt: non-finite number in the data")


def test_time_not_increasing_fails(cubic_folder, capsys):
    path = cubic_folder / "off_m24.txt"
    replace_lines(path, lambda lines: lines[:200] + [lines[201], lines[200]] + lines[202:])
    line = error_line(run_main(cubic_folder, capsys))
    print(line)
    assert "off_m24.txt: time does not increase at point 202" in line


def test_injection_without_own_product_fails():
    off = np.array([0.0, 0.1, 0.1, 3e-5])
    with pytest.raises(MeasurementError, match="compensator off is zero"):
        iip3.injection(off + 1e-6, off)


@pytest.mark.parametrize("garbage", [np.ones(3), np.array([1, np.inf, 1, 1])], ids=["too short", "not finite"])
def test_injection_garbled_phasors_fail(garbage):
    with pytest.raises(MeasurementError, match="need 4 finite phasors"):
        iip3.injection(garbage, np.ones(4))


def test_constant_waveform_fails():
    time = time_grid(seed=5)
    with pytest.raises(MeasurementError, match="positive and finite"):
        iip3.state_result({-30.0: iip3.bin_amplitudes(time, np.zeros_like(time)),
                           -24.0: np.ones(4)})
