# Synthetic bench outputs

import tomllib
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
SOURCE_OHMS = 50.0
STOP_S = 15e-9
TONES_HZ = (2.3e9, 2.4e9)
POWERS_DBM = (-30.0, -24.0)


def load_case(name):
    with open(CASES / name, "rb") as stream:
        return tomllib.load(stream)


def tone_amplitude(power_dbm):
    """Peak voltage of one tone whose available power into 50 ohm is power_dbm."""
    return np.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def cubic_intercept_dbm(a1, a3):
    """IIP3 per tone of y = a1 x + a3 x^3, from amplitude^2 = 4/3 |a1/a3|."""
    return 10 * np.log10(4 / 3 * abs(a1 / a3) / (2 * SOURCE_OHMS) / 1e-3)


def time_grid(seed, stop=STOP_S):
    # Draw steps of 0.2 to 1 ps, the spread of a 1 ps maximum step
    steps = np.random.default_rng(seed).uniform(0.2e-12, 1e-12, int(stop / 0.2e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop * (1 - 1e-6)], stop)


def signal(time, power_dbm, stages, tones_hz=TONES_HZ, spurs=()):
    # Drive the stages in turn, then add the spurs
    value = tone_amplitude(power_dbm) * sum(np.cos(2 * np.pi * tone * time) for tone in tones_hz)
    for coefficients in stages:
        value = np.polynomial.polynomial.polyval(value, coefficients)
    for frequency, amplitude in spurs:
        value = value + amplitude * np.cos(2 * np.pi * frequency * time)
    return value


def write_wrdata(path, time, value):
    # Write the column layout of ngspice wrdata
    np.savetxt(path, np.column_stack([time, value]), fmt="% .8e % .8e ")
    return path


def write_bench_folder(folder, case):
    """Write on_m30, on_m24, off_m30, off_m24 and floor_m30 for a case with on, off and floor."""
    folder = Path(folder)
    time = time_grid(case["seed"])
    for state in ("on", "off"):
        for power in POWERS_DBM:
            value = signal(time, power, case[state]["stages"])
            write_wrdata(folder / f"{state}_m{-power:.0f}.txt", time, value)

    spur = (case["floor"]["spur_hz"], case["floor"]["spur_v"])
    value = signal(time, -30.0, case["on"]["stages"], tones_hz=(2.3e9,), spurs=[spur])
    write_wrdata(folder / "floor_m30.txt", time, value)
    return folder


def s_from_abcd(abcd, z0=SOURCE_OHMS):
    """S-parameters of a two-port from its ABCD matrix, equal real port impedances."""
    (a, b), (c, d) = abcd
    denominator = a + b / z0 + c * z0 + d
    return np.array([[a + b / z0 - c * z0 - d, 2 * (a * d - b * c)],
                     [2, -a + b / z0 - c * z0 + d]]) / denominator


def write_touchstone(path, frequency_hz, s):
    # Write the layout of ngspice wrs2p (S11, S21, S12, S22 as RI, 50 ohm)
    columns = [frequency_hz]
    for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
        columns += [s[:, row, column].real, s[:, row, column].imag]
    with open(path, "w") as stream:
        stream.write("!2-port S-parameter file\n# Hz S RI R 50\n")
        np.savetxt(stream, np.column_stack(columns), fmt="% .6e", delimiter="  ")
    return path
