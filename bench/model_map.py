# Model IIP3 against every trim code over the supply and temperature grid at one corner

import concurrent.futures
import csv
import os
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import model

CELLS = ["lna_core", "lna_buf"]
CODES = range(8)
SUPPLIES_V = (1.08, 1.2, 1.32)
TEMPERATURES_C = (-40, 27, 105)
folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"])
netlist = Path(os.environ["SIGNOFF_NETLIST"])
corner = os.environ["SIGNOFF_CORNER"]


def run(point):
    vdd, temp, code = point
    state = model.State(code, 1, vdd, temp)
    row = model.record(folder / state.tag, header, netlist, CELLS, state)
    model.log(f"model_map: {corner}, {vdd:g} V, {temp:g} C, code {code}: IIP3 {row['iip3_dbm']:.2f} dBm, "
              f"{row['status']}")
    return {"corner": corner, "vdd": vdd, "temp": temp, "code": code, **row}


# Fit each point in its own folder, MAP_WORKERS at a time
points = [(vdd, temp, code) for vdd in SUPPLIES_V for temp in TEMPERATURES_C for code in CODES]
workers = int(os.environ.get("MAP_WORKERS", "1"))
with concurrent.futures.ThreadPoolExecutor(workers) as pool:
    rows = list(pool.map(run, points))

# Write this corner's rows for scripts/collect_records.py
with open(folder / "record.csv", "w", newline="") as output:
    writer = csv.DictWriter(output, fieldnames=list(rows[0]))
    writer.writeheader()
    writer.writerows(rows)

valid = [row["iip3_dbm"] for row in rows if row["status"] == "ok"]
print(f"map_points = {len(rows)}")
print(f"map_valid_points = {len(valid)}")
if not valid:
    sys.exit("model_map: no point of the map keeps its IM3 slopes within the window")
print(f"map_min_dbm = {min(valid):.4f}")
