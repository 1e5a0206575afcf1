# Gather the model records of a signoff run into one CSV under doc

import argparse
import csv
import sys
from pathlib import Path

RECORDS = {
    "map": ("model_map", "doc/iip3_map.csv", "make map", "IIP3 against trim code over the grid, compensator on", 5),
    "mismatch": ("model_mismatch", "doc/mismatch_iip3.csv", "make mismatch-iip3",
                 "IIP3 of each mismatch sample at every code, compensator on", 30),
    "sweep": ("model_sweep", "doc/iip3_sweep.csv", "make sweep", "tones and IM3 at OUT against input power", 1),
}

parser = argparse.ArgumentParser(description="Collect the record.csv files of one record's runs.")
parser.add_argument("record", choices=sorted(RECORDS))
parser.add_argument("run", type=Path, help="the signoff sim output folder (holding spec/BENCH)")
arguments = parser.parse_args()
bench, output, target, what, runs = RECORDS[arguments.record]

# Read every run's rows, in corner and sample order
files = sorted((arguments.run / "spec" / bench).glob("*/record.csv"))
if len(files) != runs:
    sys.exit(f"collect_records: {len(files)} {bench} records under {arguments.run}, where {runs} were expected")
rows, fields = [], None
for path in files:
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if fields is None:
            fields = reader.fieldnames
        elif reader.fieldnames != fields:
            sys.exit(f"collect_records: {path} has other columns than {files[0]}")
        rows += list(reader)
    print(f"collect_records: read {path}", file=sys.stderr)
if arguments.record == "mismatch":
    rows.sort(key=lambda row: int(row["sample"]))

# Write the record with the run that made it
with open(output, "w", newline="") as handle:
    handle.write(f"# written by scripts/collect_records.py ({target}) from bench/{bench}.py: {what}; "
                 "the Verilog-A model fitted to the extracted core at each point\n")
    writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
print(f"collect_records: wrote {len(rows)} rows to {output}")
