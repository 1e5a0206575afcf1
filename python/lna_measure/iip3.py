# Two-tone IIP3 extractor

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lna_measure import MeasurementError, run_command

FREQUENCIES_HZ = np.array([2.2e9, 2.3e9, 2.4e9, 2.5e9])
LOWER_IM3, LOWER_TONE, UPPER_TONE, UPPER_IM3 = range(4)
TONES = [LOWER_TONE, UPPER_TONE]
PRODUCTS = [LOWER_IM3, UPPER_IM3]

WINDOW_START_S = 5e-9
WINDOW_STOP_S = 15e-9
STEP_S = 1e-12
SAMPLES = 10000

POWERS_DBM = (-30.0, -24.0)
SLOPE_RANGE = (2.5, 3.5)
FLOOR_MARGIN_MIN_DB = 20.0


class StateResult(NamedTuple):
    iip3_dbm: float
    slope: float
    product_slopes: tuple[float, float]
    im3_lowest_power_db: float
    fundamental_lowest_power_db: float
    product_split_db: float


def read_wrdata(path):
    """Return time and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")

    # Parse two numbers a line
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        try:
            time, value = map(float, line.split())
        except ValueError:
            raise MeasurementError(
                f"{path}, line {number}: expected two numbers, found {line.strip()[:60]!r}") from None
        rows.append((time, value))

    if not rows:
        raise MeasurementError(f"{path}: file is empty")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasurementError(f"{path}: non-finite number in the data")
    return data[:, 0], data[:, 1]


def bin_phasors(time, value):
    """Return complex peak amplitudes (V) at FREQUENCIES_HZ over the 5 to 15 ns window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal-length vectors of two or more points")

    # Check the time axis
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"time does not increase at point {index + 1} ({time[index]:.6e} s)")
    if time[0] > WINDOW_START_S or time[-1] < WINDOW_STOP_S * (1 - 1e-9):
        raise MeasurementError(
            f"waveform spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, which does not cover "
            f"{WINDOW_START_S * 1e9:g} to {WINDOW_STOP_S * 1e9:g} ns (truncated run)")

    # Resample onto whole cycles of every product
    grid = WINDOW_START_S + STEP_S * np.arange(SAMPLES)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / SAMPLES

    bins = np.rint(FREQUENCIES_HZ * STEP_S * SAMPLES).astype(int)
    return spectrum[bins]


def bin_amplitudes(time, value):
    """Return peak amplitudes (V) at FREQUENCIES_HZ over the 5 to 15 ns window."""
    return np.abs(bin_phasors(time, value))


def file_phasors(path):
    time, value = read_wrdata(path)
    try:
        return bin_phasors(time, value)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def file_amplitudes(path):
    return np.abs(file_phasors(path))


def im3_phases_deg(phasors):
    """Phase of each IM3 product against the cube of the tones (2 phi1 - phi2), lower then upper."""
    phasors = np.asarray(phasors)
    if phasors.shape != FREQUENCIES_HZ.shape or not np.all(np.isfinite(phasors)):
        raise MeasurementError(f"need {FREQUENCIES_HZ.size} finite phasors, got {phasors}")
    if not np.all(np.abs(phasors) > 0):
        raise MeasurementError("a tone or product is zero, so its phase is undefined")

    # Take each product's phase less twice its near tone's and plus the far tone's
    angle = np.angle(phasors)
    lower = angle[LOWER_IM3] - 2 * angle[LOWER_TONE] + angle[UPPER_TONE]
    upper = angle[UPPER_IM3] - 2 * angle[UPPER_TONE] + angle[LOWER_TONE]
    return tuple(float(np.degrees(np.angle(np.exp(1j * value)))) for value in (lower, upper))


def im3_phase_shift_deg(phasors_by_power):
    """Return the larger turn of the two IM3 phases from the lower to the higher power, in degrees."""
    if len(phasors_by_power) != 2:
        raise MeasurementError(f"need two input powers, got {sorted(phasors_by_power)}")
    low, high = (im3_phases_deg(phasors_by_power[power]) for power in sorted(phasors_by_power))

    # Wrap each turn into -180 to 180 degrees before taking the worse product
    turns = [abs((b - a + 180) % 360 - 180) for a, b in zip(low, high)]
    return max(turns)


def injection(on, off):
    """Injected against own IM3 of each product, lower then upper, as (ratio, phase in degrees).

    The injected part is the phasor with the compensator on less the one with it off, taken at the
    same input power, so both records must share their time origin.
    """
    on, off = np.asarray(on), np.asarray(off)
    for name, phasors in (("on", on), ("off", off)):
        if phasors.shape != FREQUENCIES_HZ.shape or not np.all(np.isfinite(phasors)):
            raise MeasurementError(f"{name}: need {FREQUENCIES_HZ.size} finite phasors, got {phasors}")
    if not np.all(np.abs(off[PRODUCTS]) > 0):
        raise MeasurementError("an IM3 product with the compensator off is zero, so no ratio exists")

    # Divide the injected part by the own product
    relative = (on[PRODUCTS] - off[PRODUCTS]) / off[PRODUCTS]
    return tuple((float(np.abs(value)), float(np.degrees(np.angle(value)))) for value in relative)


def decibels(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not np.all(np.isfinite(amplitudes) & (amplitudes > 0)):
        raise MeasurementError(f"tone amplitudes must be positive and finite, got {amplitudes}")
    return 20 * np.log10(amplitudes)


def state_result(amplitudes_by_power):
    """Return IIP3 and IM3 slopes of one state from {P_in dBm per tone: bin amplitudes}."""
    if len(amplitudes_by_power) != 2:
        raise MeasurementError(f"need two input powers, got {sorted(amplitudes_by_power)}")
    powers = np.array(sorted(amplitudes_by_power))
    levels = np.array([decibels(amplitudes_by_power[power]) for power in powers])

    # Take the weaker tone and the worse product
    fundamental = levels[:, TONES].min(axis=1)
    products = levels[:, PRODUCTS]
    worst = products.max(axis=1)

    iip3 = powers + (fundamental - worst) / 2
    span = powers[1] - powers[0]
    return StateResult(
        iip3_dbm=float(iip3.min()),
        slope=float((worst[1] - worst[0]) / span),
        product_slopes=tuple(float(slope) for slope in (products[1] - products[0]) / span),
        im3_lowest_power_db=float(worst[0]),
        fundamental_lowest_power_db=float(fundamental[0]),
        product_split_db=float(np.abs(products[:, 0] - products[:, 1]).max()))


def check_rules(states, floor):
    """Hold each state's IM3 slopes to the window and its IM3 at the lower power above the floor.

    states maps a name to its StateResult; floor holds the one-tone bin amplitudes. Returns the state
    with the least floor margin and that margin (dB).
    """
    low, high = SLOPE_RANGE
    for name, result in states.items():
        slopes = (result.slope, *result.product_slopes)
        if not all(low <= slope <= high for slope in slopes):
            raise MeasurementError(
                f"{name}: IM3 slope {result.slope:.3f} (lower product {slopes[1]:.3f}, "
                f"upper product {slopes[2]:.3f}) lies outside {low} to {high}")

    # Compare IM3 at the lower power with the floor
    floor_db = decibels(floor)[PRODUCTS].max()
    margins = {name: result.im3_lowest_power_db - floor_db for name, result in states.items()}
    name = min(margins, key=margins.get)
    if margins[name] < FLOOR_MARGIN_MIN_DB:
        raise MeasurementError(
            f"{name}: IM3 is only {margins[name]:.1f} dB above the numerical floor, "
            f"less than {FLOOR_MARGIN_MIN_DB:g} dB")
    return name, margins[name]


def figures(on, off, floor):
    """Return the bench figures from per-power amplitudes of both states and the one-tone floor."""
    states = {"compensator on": state_result(on), "compensator off": state_result(off)}
    _, margin = check_rules(states, floor)

    result_on, result_off = states.values()
    return {
        "iip3_dbm": result_on.iip3_dbm,
        "iip3_off_dbm": result_off.iip3_dbm,
        "iip3_rise_db": result_on.iip3_dbm - result_off.iip3_dbm,
        "slope_on": result_on.slope,
        "slope_off": result_off.slope,
        "slope_off_max": max(result_off.slope, *result_off.product_slopes),
        "im3_split_off_db": result_off.product_split_db,
        "gain_loss_db": result_off.fundamental_lowest_power_db - result_on.fundamental_lowest_power_db,
        "floor_margin_db": margin,
    }


def measure_folder(folder):
    folder = Path(folder)

    def amplitudes(name):
        print(f"reading {folder / name}", file=sys.stderr)
        return file_amplitudes(folder / name)

    on = {power: amplitudes(f"on_m{-power:.0f}.txt") for power in POWERS_DBM}
    off = {power: amplitudes(f"off_m{-power:.0f}.txt") for power in POWERS_DBM}
    result = figures(on, off, amplitudes("floor_m30.txt"))

    # Add the injected against own IM3 at the lower power, for tuning
    (lower, lower_phase), (upper, upper_phase) = injection(
        file_phasors(folder / f"on_m{-POWERS_DBM[0]:.0f}.txt"),
        file_phasors(folder / f"off_m{-POWERS_DBM[0]:.0f}.txt"))
    result.update(inject_ratio_lower=lower, inject_ratio_upper=upper,
                  inject_phase_lower_deg=lower_phase, inject_phase_upper_deg=upper_phase)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lna_measure.iip3",
        description="Extract IIP3 and IM3 slopes from the two-tone wrdata files in FOLDER.")
    parser.add_argument("folder", metavar="FOLDER", type=Path)
    arguments = parser.parse_args(argv)
    return run_command("iip3", lambda: measure_folder(arguments.folder))


if __name__ == "__main__":
    sys.exit(main())
