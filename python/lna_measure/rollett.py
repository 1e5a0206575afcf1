# Rollett stability and band limits

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from lna_measure import MeasurementError, run_command

SWEEP_HZ = (0.1e9, 10e9)
BAND_HZ = (2.3e9, 2.4e9)

# Match range edges to a relative 1e-9, because frequencies are read back from text.
EDGE_TOLERANCE = 1e-9


def stability(s):
    """Return Rollett K and b for S-parameters of shape (points, 2, 2)."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)

    # Return infinite K where the two-port is unilateral
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(loop > 0, numerator / (2 * loop), np.inf)

    b = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2
    return k, b


def in_range(frequency, limits):
    low, high = limits
    return (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))


def read_network(path, limits=SWEEP_HZ):
    """Return a 2-port Network that covers limits, with finite values."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    if not path.read_bytes().strip():
        raise MeasurementError(f"{path}: file is empty")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone file ({error})") from None

    # Check ports, values and sweep
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port file, expected 2 ports")
    if network.f.size == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if not (np.isfinite(network.f).all() and np.isfinite(network.s).all()):
        raise MeasurementError(f"{path}: non-finite frequency or S-parameter")
    low, high = limits
    if network.f.min() > low * (1 + EDGE_TOLERANCE) or network.f.max() < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"{path}: sweep {network.f.min() / 1e9:g} to {network.f.max() / 1e9:g} GHz "
            f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    return network


def summary(main, paths):
    """Return figures and the file and frequency (Hz) of each least K and b."""
    paths = list(dict.fromkeys([Path(main), *map(Path, paths)]))
    networks = {path: read_network(path) for path in paths}

    # Gather K and b over the sweep of every file
    frequency, k, b, source = [], [], [], []
    for path, network in networks.items():
        inside = in_range(network.f, SWEEP_HZ)
        k_file, b_file = stability(network.s[inside])
        frequency.append(network.f[inside])
        k.append(k_file)
        b.append(b_file)
        source += [path] * int(inside.sum())
    frequency, k, b = map(np.concatenate, (frequency, k, b))

    finite = np.isfinite(k)
    if not finite.any():
        raise MeasurementError("K is infinite at every point (S12 S21 is zero throughout)")
    k_index = np.flatnonzero(finite)[np.argmin(k[finite])]
    b_index = int(np.argmin(b))

    # Take S21 and S11 over the band of the main file
    band = in_range(networks[paths[0]].f, BAND_HZ)
    if not band.any():
        raise MeasurementError(
            f"{paths[0]}: no frequency point from {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
    s_band = networks[paths[0]].s[band]

    figures = {
        "k_min": float(k[k_index]),
        "b_min": float(b[b_index]),
        "s21_min_db": float(20 * np.log10(np.abs(s_band[:, 1, 0])).min()),
        "s11_max_db": float(20 * np.log10(np.abs(s_band[:, 0, 0])).max()),
    }
    where = {"k_min": (source[k_index], float(frequency[k_index])),
             "b_min": (source[b_index], float(frequency[b_index]))}
    return figures, where


def measure(main, paths):
    with np.errstate(divide="ignore"):
        figures, where = summary(main, paths)
    for name, (path, frequency) in where.items():
        print(f"{name} in {path} at {frequency / 1e9:.4f} GHz", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lna_measure.rollett",
        description="Compute Rollett K and b over 0.1 to 10 GHz, and S21 and S11 over 2.3 to 2.4 GHz "
                    "of the main file, from 2-port Touchstone files.")
    parser.add_argument("--main", required=True, type=Path, metavar="MAIN.s2p",
                        help="file whose S21 and S11 are held to the band limits")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.s2p",
                        help="further files whose K and b count (the main file counts too)")
    arguments = parser.parse_args(argv)
    return run_command("rollett", lambda: measure(arguments.main, arguments.files))


if __name__ == "__main__":
    sys.exit(main())
