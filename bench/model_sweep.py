# Model output tones and IM3 against input power, compensator on and off

import csv
import os
import sys
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import MeasurementError, model
from lna_measure.iip3 import LOWER_IM3, LOWER_TONE, UPPER_IM3, UPPER_TONE, file_amplitudes

CELLS = ["lna_core", "lna_buf"]
POWERS_DBM = np.arange(-40.0, -9.0, 2.0)
folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"])
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def decibels(value):
    return float(20 * np.log10(value))


# Fit each state over the swing at each power from the bench's -24 dBm upwards, so that no power runs
# the series outside the box that it was fitted on
rows = []
for en, name in ((1, "on"), (0, "off")):
    state = model.State(model.trim_code(), en)
    for fit_power in sorted({max(power, -24.0) for power in POWERS_DBM}):
        powers = [power for power in POWERS_DBM if max(power, -24.0) == fit_power]
        run = folder / f"{name}_fit_m{-fit_power:.0f}"
        try:
            cells_path, voltage, phasor, nodes = model.fit_state(run, header, netlist, CELLS, state, fit_power)
            model.two_tone(run, model.model_header(run), cells_path, state, voltage, powers=powers)
        except MeasurementError as error:
            model.log(f"model_sweep: {name}, fit at {fit_power:g} dBm: {error}")
            rows += [{"state": name, "pin_dbm": power, "status": f"no figure: {error}"} for power in powers]
            continue
        for power in powers:
            amplitudes = file_amplitudes(run / f"{name}_m{-power:.0f}.txt")
            rows.append({"state": name, "pin_dbm": power,
                         "fundamental_dbv": decibels(min(amplitudes[LOWER_TONE], amplitudes[UPPER_TONE])),
                         "im3_lower_dbv": decibels(amplitudes[LOWER_IM3]),
                         "im3_upper_dbv": decibels(amplitudes[UPPER_IM3]), "status": "ok"})
            model.log(f"model_sweep: {name}, {power:g} dBm: fundamental {rows[-1]['fundamental_dbv']:.2f} dBV, "
                      f"IM3 {rows[-1]['im3_lower_dbv']:.2f} and {rows[-1]['im3_upper_dbv']:.2f} dBV")

# Write the rows for scripts/collect_records.py
fields = ["state", "pin_dbm", "fundamental_dbv", "im3_lower_dbv", "im3_upper_dbv", "status"]
with open(folder / "record.csv", "w", newline="") as output:
    writer = csv.DictWriter(output, fieldnames=fields)
    writer.writeheader()
    writer.writerows(rows)
good = sum(row["status"] == "ok" for row in rows)
print(f"sweep_points = {len(rows)}")
print(f"sweep_valid_points = {good}")
if not good:
    sys.exit("model_sweep: no power gave a figure")
