# Power-series coefficients of the model's transistors

from itertools import product
from pathlib import Path

import numpy as np

from lna_measure import MeasurementError

ORDER = 5
VARIABLES = ("vgs", "vds", "vbs")

# Grid of the DC sweep in each variable, as a share of the half-width of the box
GRID = np.linspace(-1.0, 1.0, 11)
BULK_GRID = np.linspace(-1.0, 1.0, 7)

# Least box half-width, so that a device that barely moves still gets a linear fit above the solver's error
BOX_MIN_V = 0.005

# A fit must follow the sweep within this share of the current's span over the box, or within the
# floor for a device that is switched off. An off device leaks microamperes at ff_hot along an
# exponential tail that no fifth-order series follows to 0.2 %, and 50 nA is 1e-5 of M1's current.
RESIDUAL_MAX = 2e-3
RESIDUAL_FLOOR_A = 5e-8


def exponents(order, active=(True, True, True)):
    """Return the exponent triples (i, j, k) of the series terms up to order, lowest order first.

    A variable that is not active (a terminal tied to the source, or to a terminal already counted)
    gets no terms. The constant term is left out.
    """
    terms = []
    for degree in range(1, order + 1):
        for powers in product(range(degree, -1, -1), repeat=3):
            if sum(powers) != degree:
                continue
            if any(power and not used for power, used in zip(powers, active)):
                continue
            terms.append(powers)
    return terms


def coefficient_name(powers):
    return "c" + "".join(str(power) for power in powers)


def fit_series(offsets, current, half_widths, order=ORDER, active=(True, True, True)):
    """Fit the drain current around the operating point as a power series.

    offsets holds one row of (vgs, vds, vbs) less the operating point per sweep point, in volts;
    current holds the drain current there, in amperes; half_widths are the box's half-widths.
    The row at the operating point itself sets c000 exactly, so that the model's DC solution is the
    transistors'. Returns the coefficients by name and the largest residual as a share of the span,
    and fails where that residual is over RESIDUAL_MAX and RESIDUAL_FLOOR_A.
    """
    offsets = np.asarray(offsets, dtype=float)
    current = np.asarray(current, dtype=float)
    half_widths = np.asarray(half_widths, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] != 3 or current.shape != (offsets.shape[0],):
        raise MeasurementError(f"need an N by 3 offset table and N currents, got {offsets.shape} and {current.shape}")
    if not (np.isfinite(offsets).all() and np.isfinite(current).all()):
        raise MeasurementError("the sweep holds a non-finite number")
    if half_widths.shape != (3,) or not np.all(half_widths > 0):
        raise MeasurementError(f"box half-widths must be three positive numbers, got {half_widths}")

    terms = exponents(order, active)
    if offsets.shape[0] < 2 * (len(terms) + 1):
        raise MeasurementError(
            f"{offsets.shape[0]} sweep points are too few for {len(terms)} terms (truncated sweep?)")

    # Refuse a sweep whose points cannot fix every term, such as one cut short in a variable
    scaled = offsets / half_widths
    for column, used in enumerate(active):
        levels = np.unique(np.round(scaled[:, column], 6)).size
        if used and levels <= order:
            raise MeasurementError(
                f"the sweep holds {levels} levels of {VARIABLES[column]}, too few for order {order} (truncated sweep?)")

    # Take the constant from the operating point
    centre = np.flatnonzero(np.all(np.abs(offsets) <= 1e-9 * half_widths, axis=1))
    if centre.size == 0:
        raise MeasurementError("the sweep does not hold the operating point")
    constant = float(current[centre[0]])

    # Solve on the box scaled to one, then undo the scaling
    basis = np.column_stack([np.prod(scaled ** np.array(powers), axis=1) for powers in terms])
    solution, *_ = np.linalg.lstsq(basis, current - constant, rcond=None)
    residual = float(np.abs(basis @ solution - (current - constant)).max())
    span = float(np.ptp(current))
    if residual > max(RESIDUAL_MAX * span, RESIDUAL_FLOOR_A):
        raise MeasurementError(
            f"the series misses the sweep by {residual:.3g} A, {residual / span:.2%} of its span of {span:.3g} A")

    coefficients = {"c000": constant}
    for powers, value in zip(terms, solution):
        coefficients[coefficient_name(powers)] = float(value / np.prod(half_widths ** np.array(powers)))
    return coefficients, residual / span if span else 0.0


def capacitances(admittance, frequency_hz):
    """Capacitance matrix (cxy = dQx/dVy, bulk as reference) from a 3 by 3 admittance matrix.

    Rows and columns are gate, drain and source; entry [x][y] is the current into terminal x for one
    volt on terminal y with the others held.
    """
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != (3, 3) or not np.isfinite(admittance).all():
        raise MeasurementError(f"need a finite 3 by 3 admittance matrix, got {admittance.shape}")
    if not frequency_hz > 0:
        raise MeasurementError(f"the frequency must be positive, got {frequency_hz}")
    matrix = admittance.imag / (2 * np.pi * frequency_hz)
    return {f"c{x}{y}": float(matrix[row, column])
            for row, x in enumerate("gds") for column, y in enumerate("gds")}


def read_table(path, columns, rows=None):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns {column: values} for the named columns. A missing file, a missing column, a line that is
    not numbers or a row count other than rows fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # Match the header's names, then parse each row whole
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    data = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            bad = next(word for word in words if not is_number(word))
            raise MeasurementError(f"{path}, line {number}: expected numbers, found {bad!r}") from None
        if not np.isfinite(values).all():
            raise MeasurementError(f"{path}, line {number}: a number is not finite")
        if len(values) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(values)} numbers for {len(header)} columns")
        data.append(values)
    if rows is not None and len(data) != rows:
        raise MeasurementError(f"{path}: {len(data)} rows where {rows} were expected (truncated sweep?)")

    table = np.array(data).reshape(len(data), len(header))
    return {name: table[:, header.index(name.lower())] for name in columns}


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
