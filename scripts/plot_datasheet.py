# Datasheet plots from the last sign-off run

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import MeasurementError, netlist_source
from lna_measure.iip3 import read_wrdata, SAMPLES, STEP_S, WINDOW_START_S

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CODES = range(8)
IIP3_LIMIT_DBM = -7.0
NF_LIMIT_DB = 5.0
S21_LIMIT_DB = 10.0
S11_LIMIT_DB = -6.0
ANCHOR_DBM = -30.0
WIDTH_IN, HEIGHT_IN, DPI = 7.2, 4.0, 100

MAP_COLUMNS = ["corner", "vdd", "temp", "code", "iip3_dbm", "slope_lower", "slope_upper", "status"]
SWEEP_COLUMNS = ["state", "pin_dbm", "fundamental_dbv", "im3_lower_dbv", "im3_upper_dbv", "status"]
MISMATCH_COLUMNS = (["sample", "iip3_trim_dbm", "best_code", "best_iip3_dbm"]
                    + [f"code{code}" for code in CODES] + [f"status{code}" for code in CODES])
TRIM_COLUMNS = ["code", "iip3_dbm", "slope_lower", "slope_upper", "phase_turn_deg", "grid_clear", "accepted"]


class DataError(Exception):
    """A run file or table that is present but cannot be read."""


class Table:
    """A CSV that begins with a '# written by' line and a fixed header."""

    def __init__(self, path, columns):
        self.path = path
        lines = path.read_text(errors="replace").splitlines()
        if not lines or not lines[0].startswith("# written by"):
            raise DataError(f"{path}, line 1: expected a line starting with '# written by'")
        self.comment = lines[0]

        reader = csv.reader(lines[1:])
        header = next(reader, None)
        if header != columns:
            raise DataError(f"{path}, line 2: expected the header {','.join(columns)}, "
                            f"found {','.join(header or [])}")

        # Keep each row with its line number for the messages below
        self.rows = []
        for number, fields in enumerate(reader, start=3):
            if not fields:
                continue
            if len(fields) != len(columns):
                raise DataError(f"{path}, line {number}: expected {len(columns)} fields, found {len(fields)}")
            self.rows.append((number, dict(zip(columns, (field.strip() for field in fields)))))
        if not self.rows:
            raise DataError(f"{path}: no data rows")

    def fail(self, number, message):
        raise DataError(f"{self.path}, line {number}: {message}")

    def number(self, number, row, column, missing_ok=False):
        text = row[column]
        if missing_ok and text.lower() in ("", "nan"):
            return math.nan
        try:
            value = float(text)
        except ValueError:
            self.fail(number, f"{column} is not a number ({text!r})")
        if not math.isfinite(value):
            self.fail(number, f"{column} is not finite ({text!r})")
        return value

    def code(self, number, row, column):
        text = row[column]
        if not re.fullmatch(r"[0-7]", text):
            self.fail(number, f"{column} is not a trim code 0 to 7 ({text!r})")
        return int(text)


def read_optional(path, columns, name):
    # Skip a plot whose table has not been written yet, and say so
    if not path.exists():
        print(f"skipped {name}: {path} is missing")
        return None
    return Table(path, columns)


def save(figure, images, name):
    path = images / name
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def new_figure(columns=1, rows=1, width=WIDTH_IN, height=HEIGHT_IN, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(width, height), **options)
    for axis in np.ravel(axes):
        axis.grid(True, alpha=0.4)
    return figure, axes


def chosen_code():
    text = (root / "netlist" / "trim_code.spice").read_text()
    return int(re.search(r"(?m)^\.param\s+trim_code\s*=\s*(\d)", text)[1])


def present_corners(folder):
    # Take the corners of a bench folder in the sign-off order, tt first
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    if "tt" not in corners:
        raise DataError(f"{folder / 'tt'}: run folder is missing")
    return corners


def spectrum(path):
    # Resample onto the bench's grid and take the magnitude in dBV
    time, value = read_wrdata(path)
    grid = WINDOW_START_S + STEP_S * np.arange(SAMPLES)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time, value))) * 2 / SAMPLES
    frequency = np.fft.rfftfreq(SAMPLES, STEP_S)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12))


def plot_sparameters(options):
    # Plot S21 and S11 at the chosen code, tt bold and the other corners thin
    folder = options.runs / "sparam"
    code = chosen_code()
    source = netlist_source(folder / "tt" / "cells.spice")
    figure, axis = new_figure()
    for corner in present_corners(folder):
        network = skrf.Network(str(folder / corner / f"en1+code{code}.s2p"))
        band = (network.f >= 1.5e9) & (network.f <= 3.5e9)
        width, alpha = (2.0, 1.0) if corner == "tt" else (0.8, 0.55)
        label = "tt" if corner == "tt" else None
        axis.plot(network.f[band] / 1e9, network.s_db[band, 1, 0], color="C0", linewidth=width,
                  alpha=alpha, label=f"S21 {label}" if label else None)
        axis.plot(network.f[band] / 1e9, network.s_db[band, 0, 0], color="C1", linewidth=width,
                  alpha=alpha, label=f"S11 {label}" if label else None)
    axis.axvspan(2.3, 2.4, color="0.9")
    axis.hlines([S21_LIMIT_DB, S11_LIMIT_DB], 2.3, 2.4, colors="C3", linestyles="--",
                label="specification's limits")
    axis.plot([], [], color="0.5", linewidth=0.8, alpha=0.55, label="other corners")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"S-parameters, code {code}, EN high ({source})")
    axis.legend(fontsize="small", loc="lower left")
    figure.tight_layout()
    save(figure, options.images, "s_parameters.png")


def plot_noise(options):
    # Plot the noise figure at 2.35 GHz that each corner's run printed
    folder = options.runs / "noise"
    corners = present_corners(folder)
    source = netlist_source(folder / "tt" / "cells.spice")
    figures = []
    for corner in corners:
        log = folder / corner / "run.log"
        found = re.findall(r"(?m)^nf_db\s*=\s*(\S+)", log.read_text(errors="replace")) if log.is_file() else []
        if len(found) != 1:
            raise DataError(f"{log}: expected one nf_db line, found {len(found)}")
        figures.append(float(found[0]))

    figure, axis = new_figure()
    bars = axis.bar(corners, figures, color="C0", width=0.6)
    axis.bar_label(bars, fmt="%.2f dB", fontsize="small")
    axis.axhline(NF_LIMIT_DB, color="C3", linestyle="--", label="specification's limit")
    axis.set_ylim(0, NF_LIMIT_DB + 1)
    axis.set_ylabel("NF at 2.35 GHz (dB)")
    axis.set_title(f"Noise figure at OUT, source at 290 K ({source})")
    axis.legend(fontsize="small", loc="upper right")
    figure.tight_layout()
    save(figure, options.images, "noise_figure.png")


def plot_spectrum(options):
    # Plot the two-tone spectra at -24 dBm with the compensator on and off
    folder = options.runs / "iip3" / "tt"
    source = netlist_source(folder / "cells.spice")
    figure, axis = new_figure()
    products = {}
    for state, style in (("off", "0.6"), ("on", "C0")):
        frequency, level = spectrum(folder / f"{state}_m24.txt")
        keep = (frequency >= 2.0e9) & (frequency <= 2.7e9)
        axis.stem(frequency[keep] / 1e9, level[keep], linefmt=style, markerfmt=" ", basefmt=" ",
                  bottom=-140, label=f"compensator {state}")
        products[state] = [level[np.argmin(np.abs(frequency - product))] for product in (2.2e9, 2.5e9)]
    print("spectrum: products at 2.2 and 2.5 GHz fall by "
          + " and ".join(f"{off - on:.2f} dB" for off, on in zip(products["off"], products["on"])))
    axis.set_ylim(-140, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("V(OUT) (dBV)")
    axis.set_title(f"Two tones at -24 dBm each, tt ({source})")
    axis.legend(fontsize="small")
    figure.tight_layout()
    save(figure, options.images, "two_tone_spectrum.png")


def plot_trim(options):
    # Plot IIP3 against trim code from the trim search
    table = Table(options.tables / "trim_search.csv", TRIM_COLUMNS)
    points = []
    for number, row in table.rows:
        if row["accepted"] not in ("yes", "no"):
            table.fail(number, f"accepted must be yes or no ({row['accepted']!r})")
        points.append((table.code(number, row, "code"), table.number(number, row, "iip3_dbm"),
                       row["accepted"] == "yes"))
    source = "extracted core" if "extracted" in table.comment else "schematic"
    figure, axis = new_figure()
    axis.plot([point[0] for point in points], [point[1] for point in points], "o-")
    for code, iip3, accepted in points:
        if not accepted:
            axis.plot(code, iip3, "x", color="C3", markersize=10)
    axis.axvline(chosen_code(), color="0.5", linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("IIP3, compensator on (dBm)")
    axis.set_title(f"Trim search at tt ({source}), crosses are rejected codes")
    figure.tight_layout()
    save(figure, options.images, "trim_iip3.png")


def plot_map(options):
    # Read the map and hold it to its format
    table = read_optional(options.tables / "iip3_map.csv", MAP_COLUMNS, "iip3_map.png")
    if table is None:
        return
    points = {}
    for number, row in table.rows:
        if not row["corner"] or not row["status"]:
            table.fail(number, "corner and status must not be empty")
        ok = row["status"] == "ok"
        key = (row["corner"], table.number(number, row, "vdd"), table.number(number, row, "temp"),
               table.code(number, row, "code"))
        if key in points:
            table.fail(number, f"second row for {key}")
        points[key] = (table.number(number, row, "iip3_dbm", missing_ok=not ok), row["status"])
        for column in ("slope_lower", "slope_upper"):
            table.number(number, row, column, missing_ok=not ok)
    nominal = {key: value for key, value in points.items() if abs(key[1] - 1.2) < 1e-6}
    if not nominal:
        raise DataError(f"{table.path}: no row at 1.2 V")

    # Draw one panel per process corner and one line per temperature
    corners = list(dict.fromkeys(key[0] for key in nominal))
    temperatures = sorted({key[2] for key in nominal})
    colours = (["C0", "C2", "C1", "C4", "C5", "C6"] * len(temperatures))[:len(temperatures)]
    columns = min(len(corners), 3)
    rows = math.ceil(len(corners) / columns)
    figure, axes = new_figure(columns, rows, width=7.8, height=1.0 + 2.6 * rows, sharey=True,
                              squeeze=False)
    axes = axes.ravel()
    for axis in axes[len(corners):]:
        axis.set_visible(False)
    code = chosen_code()
    for axis, corner in zip(axes, corners):
        for temperature, colour in zip(temperatures, colours):
            line = sorted((key[3], *value) for key, value in nominal.items()
                          if key[0] == corner and key[2] == temperature)
            good = [(point[0], point[1]) for point in line if point[2] == "ok"]
            if good:
                axis.plot(*zip(*good), "o-", color=colour, markersize=4, label=f"{temperature:g} C")
            for point in line:
                if point[2] != "ok":
                    print(f"iip3_map: {corner}, 1.2 V, {temperature:g} C, code {point[0]}: {point[2]}")
                    if math.isfinite(point[1]):
                        axis.plot(point[0], point[1], "x", color=colour, markersize=8)
        axis.axhline(IIP3_LIMIT_DBM, color="C3", linestyle="--")
        axis.axvline(code, color="0.5", linestyle=":")
        axis.set_xticks(list(CODES))
        axis.set_xlabel("trim code")
        axis.set_title(corner)
    for axis in axes[::columns]:
        axis.set_ylabel("IIP3, compensator on (dBm)")
    axes[0].plot([], [], color="C3", linestyle="--", label="specification's limit")
    axes[0].plot([], [], "x", color="0.3", label="status not ok")
    axes[0].legend(fontsize="x-small", loc="lower left")
    figure.suptitle(f"Model IIP3 against code at 1.2 V, chosen code {code} dotted", fontsize="medium")
    figure.tight_layout()
    save(figure, options.images, "iip3_map.png")


def plot_intercept(options):
    # Read the sweep and hold it to its format
    table = read_optional(options.tables / "iip3_sweep.csv", SWEEP_COLUMNS, "iip3_intercept.png")
    if table is None:
        return
    states = {"on": {}, "off": {}}
    for number, row in table.rows:
        if row["state"] not in states:
            table.fail(number, f"state must be on or off ({row['state']!r})")
        power = table.number(number, row, "pin_dbm")

        # Leave out a power where the model gave no figure, and say so
        if row["status"] != "ok":
            if not row["status"].startswith("no figure"):
                table.fail(number, f"status must be ok or 'no figure: ...' ({row['status']!r})")
            print(f"iip3_sweep: compensator {row['state']}, {power:g} dBm: left out, {row['status']}")
            continue
        if power in states[row["state"]]:
            table.fail(number, f"second row for {row['state']} at {power:g} dBm")
        lower, upper = (table.number(number, row, column) for column in ("im3_lower_dbv", "im3_upper_dbv"))
        states[row["state"]][power] = (table.number(number, row, "fundamental_dbv"), max(lower, upper))
    for state, rows in states.items():
        if len(rows) < 2:
            raise DataError(f"{table.path}: state {state} needs at least two input powers")

    # Extrapolate at 1:1 and 3:1 from the power nearest the bench's lower one
    figure, axis = new_figure(height=4.4)
    anchors = set()
    for state, colour in (("off", "0.45"), ("on", "C0")):
        powers = np.array(sorted(states[state]))
        fundamental = np.array([states[state][power][0] for power in powers])
        im3 = np.array([states[state][power][1] for power in powers])
        anchor = int(np.argmin(np.abs(powers - ANCHOR_DBM)))
        anchors.add(f"{powers[anchor]:g}")
        intercept = powers[anchor] + (fundamental[anchor] - im3[anchor]) / 2
        output = fundamental[anchor] + intercept - powers[anchor]
        print(f"iip3_sweep: compensator {state}: intercept {intercept:+.2f} dBm from {powers[anchor]:g} dBm")

        axis.plot(powers, fundamental, "o-", color=colour, markersize=4, label=f"fundamental, {state}")
        axis.plot(powers, im3, "s-", color=colour, markersize=4, markerfacecolor="none",
                  label=f"worse IM3, {state}")
        reach = np.array([powers[0], intercept])
        axis.plot(reach, output + (reach - intercept), "--", color=colour, linewidth=0.8)
        axis.plot(reach, output + 3 * (reach - intercept), "--", color=colour, linewidth=0.8)
        axis.plot(intercept, output, "*", color=colour, markersize=11,
                  label=f"intercept, {state}, {intercept:+.1f} dBm")
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("V(OUT), peak (dBV)")
    axis.set_title(f"Intercept at tt, model, extrapolated from {' and '.join(sorted(anchors))} dBm")
    axis.legend(fontsize="x-small", loc="upper left")
    figure.tight_layout()
    save(figure, options.images, "iip3_intercept.png")


def plot_mismatch(options):
    # Read the samples and hold them to the format
    table = read_optional(options.tables / "mismatch_iip3.csv", MISMATCH_COLUMNS, "mismatch_iip3.png")
    if table is None:
        return
    samples = {}
    for number, row in table.rows:
        sample = row["sample"]
        if not sample.isdigit():
            table.fail(number, f"sample is not a whole number ({sample!r})")
        if sample in samples:
            table.fail(number, f"second row for sample {sample}")
        by_code = [table.number(number, row, f"code{code}", missing_ok=True) for code in CODES]
        best = table.code(number, row, "best_code")
        if not math.isfinite(by_code[best]):
            table.fail(number, f"best code {best} has no IIP3")
        samples[sample] = (table.number(number, row, "iip3_trim_dbm"), best,
                           table.number(number, row, "best_iip3_dbm"))
    at_trim = np.array([value[0] for value in samples.values()])
    best_codes = np.bincount([value[1] for value in samples.values()], minlength=len(CODES))
    code = chosen_code()
    print(f"mismatch_iip3: {len(samples)} samples at code {code}: least {at_trim.min():+.2f} dBm, "
          f"mean {at_trim.mean():+.2f} dBm, sigma {at_trim.std(ddof=1):.2f} dB")
    print("mismatch_iip3: best code by sample: "
          + ", ".join(f"code {index} {count}" for index, count in enumerate(best_codes) if count))

    # Draw the spread at the chosen code beside each sample's best code
    figure, (left, right) = new_figure(2)
    left.hist(at_trim, bins=min(12, max(4, len(samples) // 3)), color="C0")
    left.set_xlabel(f"IIP3 at code {code} (dBm)")
    left.set_ylabel("samples")
    left.set_title(f"{len(samples)} samples, least {at_trim.min():+.2f} dBm", fontsize="medium")
    colours = ["C1" if index == code else "C0" for index in CODES]
    right.bar(list(CODES), best_codes, color=colours)
    right.set_xticks(list(CODES))
    right.set_xlabel("best code of the sample")
    right.set_ylabel("samples")
    right.set_title(f"chosen code {code} in orange", fontsize="medium")
    figure.suptitle("Mismatch carried to IIP3 at tt, model", fontsize="medium")
    figure.tight_layout()
    save(figure, options.images, "mismatch_iip3.png")


PLOTS = {
    "sparameters": plot_sparameters,
    "noise": plot_noise,
    "spectrum": plot_spectrum,
    "trim": plot_trim,
    "map": plot_map,
    "intercept": plot_intercept,
    "mismatch": plot_mismatch,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots into doc/img.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=root / "build" / "signoff" / "lna" / "spec",
                        help="the spec folder of a signoff run or sim (default: the last make test)")
    parser.add_argument("--tables", type=Path, default=root / "doc",
                        help="folder of trim_search.csv, iip3_map.csv, iip3_sweep.csv and mismatch_iip3.csv")
    parser.add_argument("--images", type=Path, default=root / "doc" / "img")
    options = parser.parse_args()
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    options.images.mkdir(parents=True, exist_ok=True)

    for name in options.plots or PLOTS:
        print(f"plot {name}")
        try:
            PLOTS[name](options)
        except (DataError, MeasurementError, OSError, ValueError) as error:
            print(f"plot_datasheet: error: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
