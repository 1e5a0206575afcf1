# LNA bench measurements

import math
import os
import sys

# Hold BLAS to one thread before numpy loads, because it otherwise starts one per core and
# nothing here uses them.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import numpy as np


class MeasurementError(Exception):
    """An input that cannot be measured, or a figure that fails its check."""


def netlist_source(path):
    """Name what a run's cell netlist holds: "extracted core" or "schematic"."""
    # signoff heads each extracted cell with "extracted by Magic"
    text = open(path, errors="replace").read()
    return "extracted core" if "extracted by" in text else "schematic"


def format_figures(figures):
    # Refuse figures that no limit can be compared with
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")

    return [f"{name} = {np.format_float_positional(value, precision=6, fractional=False, trim='0')}"
            for name, value in figures.items()]


def run_command(program, measure):
    # Print figures on stdout, or one error line on stderr and exit 1
    try:
        lines = format_figures(measure())
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
