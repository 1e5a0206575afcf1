# Centre frequencies of the input match and the output tank

import argparse
import sys
from pathlib import Path

import numpy as np

from lna_measure import MeasurementError, run_command
from lna_measure.rollett import in_range, read_network

# Search the centres well beyond the band, so that a match that has drifted is still found
SEARCH_HZ = (1.5e9, 3.5e9)


def centres(path):
    """Return the frequencies (GHz) of the least |S11| and the greatest |S21| within SEARCH_HZ."""
    network = read_network(path, SEARCH_HZ)
    inside = in_range(network.f, SEARCH_HZ)
    frequency = network.f[inside]
    s = network.s[inside]

    # Refuse a centre that sits on the edge of the search, which means no turning point inside
    figures = {}
    for name, values in (("s11_min_ghz", -np.abs(s[:, 0, 0])), ("s21_peak_ghz", np.abs(s[:, 1, 0]))):
        index = int(np.argmax(values))
        if index in (0, frequency.size - 1):
            raise MeasurementError(
                f"{path}: {name} lies on the edge of the search ({frequency[index] / 1e9:g} GHz), "
                f"so there is no centre within {SEARCH_HZ[0] / 1e9:g} to {SEARCH_HZ[1] / 1e9:g} GHz")
        figures[name] = float(frequency[index] / 1e9)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lna_measure.match",
        description="Print the frequencies of the least S11 and the greatest S21 of a 2-port file.")
    parser.add_argument("file", type=Path, metavar="FILE.s2p")
    arguments = parser.parse_args(argv)
    return run_command("match", lambda: centres(arguments.file))


if __name__ == "__main__":
    sys.exit(main())
