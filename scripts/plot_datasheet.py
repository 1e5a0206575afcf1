# Datasheet plots from the last sign-off run

import csv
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

from lna_measure import netlist_source
from lna_measure.iip3 import read_wrdata, SAMPLES, STEP_S, WINDOW_START_S

runs = root / "build" / "signoff" / "lna" / "spec"
images = root / "doc" / "img"
images.mkdir(exist_ok=True)
code = int(re.search(r"(?m)^\.param\s+trim_code\s*=\s*(\d)", (root / "netlist" / "trim_code.spice").read_text())[1])

# Name the netlist that the run simulated
source = netlist_source(runs / "iip3" / "tt" / "cells.spice")


def save(figure, name):
    path = images / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def spectrum(path):
    # Resample onto the bench's grid and take the magnitude in dBV
    time, value = read_wrdata(path)
    grid = WINDOW_START_S + STEP_S * np.arange(SAMPLES)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time, value))) * 2 / SAMPLES
    frequency = np.fft.rfftfreq(SAMPLES, STEP_S)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12))


# Plot S21 and S11 at tt over the band and beyond
network = skrf.Network(str(runs / "sparam" / "tt" / f"en1+code{code}.s2p"))
band = (network.f >= 1.5e9) & (network.f <= 3.5e9)
figure, axis = plt.subplots(figsize=(6, 3.6))
axis.plot(network.f[band] / 1e9, network.s_db[band, 1, 0], label="S21")
axis.plot(network.f[band] / 1e9, network.s_db[band, 0, 0], label="S11")
axis.axvspan(2.3, 2.4, color="0.9")
axis.set_xlabel("frequency (GHz)")
axis.set_ylabel("dB")
axis.set_title(f"S-parameters at tt, code {code} ({source})")
axis.grid(True, alpha=0.4)
axis.legend()
figure.tight_layout()
save(figure, "s_parameters.png")

# Plot the two-tone spectra at -24 dBm with the compensator on and off
figure, axis = plt.subplots(figsize=(6, 3.6))
for state, style in (("off", "0.6"), ("on", "C0")):
    frequency, level = spectrum(runs / "iip3" / "tt" / f"{state}_m24.txt")
    keep = (frequency >= 2.0e9) & (frequency <= 2.7e9)
    axis.stem(frequency[keep] / 1e9, level[keep], linefmt=style, markerfmt=" ", basefmt=" ",
              bottom=-140, label=f"compensator {state}")
axis.set_ylim(-140, 0)
axis.set_xlabel("frequency (GHz)")
axis.set_ylabel("V(OUT) (dBV)")
axis.set_title(f"Two tones at -24 dBm each, tt ({source})")
axis.grid(True, alpha=0.4)
axis.legend()
figure.tight_layout()
save(figure, "two_tone_spectrum.png")

# Plot IIP3 against trim code from the trim search
with open(root / "doc" / "trim_search.csv") as stream:
    rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
codes = [int(row["code"]) for row in rows]
figure, axis = plt.subplots(figsize=(6, 3.6))
axis.plot(codes, [float(row["iip3_dbm"]) for row in rows], "o-")
for row in rows:
    if row["accepted"] != "yes":
        axis.plot(int(row["code"]), float(row["iip3_dbm"]), "x", color="C3", markersize=10)
axis.set_xlabel("trim code")
axis.set_ylabel("IIP3, compensator on (dBm)")
axis.set_title("Trim search at tt, crosses fail the 2.7 to 3.3 slope window")
axis.grid(True, alpha=0.4)
figure.tight_layout()
save(figure, "trim_iip3.png")
