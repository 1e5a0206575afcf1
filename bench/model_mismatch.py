# Model IIP3 of one mismatch sample at every trim code, and the sample's best code

import csv
import os
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import model

CELLS = ["lna_core", "lna_buf"]
CODES = range(8)
folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"])
netlist = Path(os.environ["SIGNOFF_NETLIST"])
sample = os.environ.get("SIGNOFF_SEED", "")

# Fit the sample at each code; the fitter moves each device by its drawn threshold shift
chosen = model.trim_code()
rows = {}
for code in CODES:
    state = model.State(code, 1)
    rows[code] = model.record(folder / state.tag, header, netlist, CELLS, state)
    model.log(f"model_mismatch: sample {sample}, code {code}: IIP3 {rows[code]['iip3_dbm']:.2f} dBm, "
              f"{rows[code]['status']}")

# Take the best code among those that keep the slope rule
valid = {code: row["iip3_dbm"] for code, row in rows.items() if row["status"] == "ok"}
best = max(valid, key=valid.get) if valid else None
record = {"sample": sample, "iip3_trim_dbm": rows[chosen]["iip3_dbm"],
          "best_code": "" if best is None else best, "best_iip3_dbm": valid.get(best, float("nan"))}
record.update({f"code{code}": rows[code]["iip3_dbm"] for code in CODES})
record.update({f"status{code}": rows[code]["status"] for code in CODES})
with open(folder / "record.csv", "w", newline="") as output:
    writer = csv.DictWriter(output, fieldnames=list(record))
    writer.writeheader()
    writer.writerow(record)

if rows[chosen]["status"] != "ok" or best is None:
    sys.exit(f"model_mismatch: sample {sample}: the chosen code gave {rows[chosen]['status']}")
print(f"iip3_trim_dbm = {rows[chosen]['iip3_dbm']:.4f}")
print(f"best_code = {best}")
print(f"best_iip3_dbm = {valid[best]:.4f}")
