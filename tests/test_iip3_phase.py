# IM3 phase tests

import numpy as np
import pytest

from lna_measure import MeasurementError, iip3
from synthetic import POWERS_DBM, load_case, signal, time_grid, write_wrdata

CASES = load_case("iip3_phase.toml")


def angle_error(found, expected):
    return abs((found - expected + 180) % 360 - 180)


def line_phasors(case, power_name, seed):
    time = time_grid(seed)
    value = sum(amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase))
                for amplitude, phase, frequency in zip(case[f"{power_name}_amplitude_v"],
                                                       case[f"{power_name}_phase_deg"],
                                                       iip3.FREQUENCIES_HZ))
    return iip3.bin_phasors(time, value)


def mirrored(phasors):
    # Swap the roles of the two tones and of the two products
    return np.conj(phasors[::-1])


# Known answers

@pytest.mark.parametrize("name", ["rotating", "wrapping"])
def test_phases_of_line_spectra(name):
    case = CASES[name]
    for power_name, seed in (("m30", 11), ("m24", 12)):
        phases = iip3.im3_phases_deg(line_phasors(case, power_name, seed))
        print(f"{name} {power_name}: {phases}")
        for found, expected in zip(phases, case[f"phases_{power_name}"]):
            assert angle_error(found, expected) < 0.1


@pytest.mark.parametrize("power_order", ["-30 first", "-24 first"])
@pytest.mark.parametrize("mirror", [False, True], ids=["lower product turns more", "upper product turns more"])
@pytest.mark.parametrize("name", ["rotating", "wrapping"])
def test_shift_picks_the_worse_product(name, mirror, power_order):
    case = CASES[name]
    phasors = {-30.0: line_phasors(case, "m30", 11), -24.0: line_phasors(case, "m24", 12)}
    if mirror:
        phasors = {power: mirrored(value) for power, value in phasors.items()}
    if power_order == "-24 first":
        phasors = dict(reversed(phasors.items()))
    shift = iip3.im3_phase_shift_deg(phasors)
    print(f"{name}, mirrored {mirror}, {power_order}: {shift:.4f} degrees")
    assert shift == pytest.approx(case["shift_deg"], abs=0.1)


@pytest.mark.parametrize("name", ["flipping", "compressive"])
def test_polynomial_products_from_files(tmp_path, name):
    case = CASES[name]
    time = time_grid(case["seed"])
    phasors = {}
    for power in POWERS_DBM:
        path = write_wrdata(tmp_path / f"on_m{-power:.0f}.txt", time, signal(time, power, case["stages"]))
        phasors[power] = iip3.file_phasors(path)
        phases = iip3.im3_phases_deg(phasors[power])
        print(f"{name} at {power:g} dBm: {phases}")
        for found, expected in zip(phases, case[f"phases_m{-power:.0f}"]):
            assert angle_error(found, expected) < 1.0
    assert iip3.im3_phase_shift_deg(phasors) == pytest.approx(case["shift_deg"], abs=1.0)


# Bad inputs

def test_zero_tone_fails():
    phasors = line_phasors(CASES["rotating"], "m30", 11)
    phasors[iip3.UPPER_TONE] = 0
    with pytest.raises(MeasurementError, match="phase is undefined"):
        iip3.im3_phases_deg(phasors)


@pytest.mark.parametrize("garbage", [np.array([1, 1, np.nan, 1]), np.ones(3), np.ones((2, 4))],
                         ids=["not finite", "too short", "two rows"])
def test_garbled_phasors_fail(garbage):
    with pytest.raises(MeasurementError, match="need 4 finite phasors"):
        iip3.im3_phases_deg(garbage)


def test_one_power_fails():
    with pytest.raises(MeasurementError, match="need two input powers"):
        iip3.im3_phase_shift_deg({-30.0: line_phasors(CASES["rotating"], "m30", 11)})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "on_m30.txt"
    path.write_text("0 0.1\n1e-12 abc\n")
    with pytest.raises(MeasurementError, match="line 2: expected two numbers"):
        iip3.file_phasors(path)
