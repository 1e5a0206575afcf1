# Trim search over the 8 codes at one corner

import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import MeasurementError, netlist_source
from lna_measure.iip3 import POWERS_DBM, file_phasors, im3_phase_shift_deg, state_result

SLOPE_WINDOW = (2.7, 3.3)
PHASE_TURN_MAX_DEG = 30.0
CODES = range(8)
MAP = root / "doc" / "iip3_map.csv"
folder = Path(os.environ["SIGNOFF_DIR"])
corner = os.environ["SIGNOFF_CORNER"]


def simulate(code):
    """Run the iip3 deck at one code in a folder of its own; return that folder."""
    run = folder / f"code{code}"
    run.mkdir(exist_ok=True)
    deck = run / "trim.spice"
    deck.write_text(f"* trim search, code {code}\n"
                    f".include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n"
                    f".include {root / 'bench' / 'iip3.spice'}\n"
                    f".param code={code}\n"
                    ".end\n")
    with open(run / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "ngspice.log").read_text(errors="replace")
    if done.returncode or "Error" in text or "aborted" in text:
        raise SystemExit(f"trim_search: ngspice failed at code {code}; see {run / 'ngspice.log'}")
    return run


def evaluate(run):
    """IIP3, slopes and the turn of the IM3 phase with the compensator on at one code."""
    on = {power: file_phasors(run / f"on_m{-power:.0f}.txt") for power in POWERS_DBM}
    return state_result({power: abs(value) for power, value in on.items()}), im3_phase_shift_deg(on)


def map_misses():
    """Codes that break the slope rule somewhere on the model's supply and temperature grid here."""
    if not MAP.is_file():
        raise SystemExit(f"trim_search: {MAP} is missing; run make map first")
    with open(MAP, newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["corner"] == corner]
    if {int(row["code"]) for row in rows} != set(CODES):
        raise SystemExit(f"trim_search: {MAP} does not map every code at {corner}")
    return {int(row["code"]) for row in rows if row["status"] != "ok"}


# Read the grid before the long runs
misses = map_misses()
print(f"trim_search: codes that break the slope rule on the model's grid: {sorted(misses) or 'none'}",
      file=sys.stderr)

# Run two codes at a time by default, one ngspice thread each, since the machine is shared
workers = int(os.environ.get("TRIM_WORKERS", "2"))
print(f"trim_search: simulating {len(CODES)} codes on {workers} workers", file=sys.stderr)
with concurrent.futures.ThreadPoolExecutor(workers) as pool:
    runs = list(pool.map(simulate, CODES))

# Judge each code by the slope rule, the phase turn and the grid, then by IIP3
# A turn of the IM3 phase between the two powers means a higher order has taken over near a null,
# where the code that cancels at one power misses at the other. A code that meets a product's null
# somewhere on the grid gives no IIP3 there, though it may be the best at typical.
rows = []
for code, run in zip(CODES, runs):
    try:
        result, turn = evaluate(run)
    except MeasurementError as error:
        raise SystemExit(f"trim_search: code {code}: {error}")
    slopes = (result.slope, *result.product_slopes)
    clear = code not in misses
    accepted = (all(SLOPE_WINDOW[0] <= slope <= SLOPE_WINDOW[1] for slope in slopes)
                and turn <= PHASE_TURN_MAX_DEG and clear)
    rows.append((code, result.iip3_dbm, *result.product_slopes, turn, clear, accepted))
    print(f"code {code}: IIP3 {result.iip3_dbm:.2f} dBm, slopes {slopes[1]:.2f} {slopes[2]:.2f}, "
          f"phase turn {turn:.1f} deg, {'clear' if clear else 'not clear'} of the grid's nulls, "
          f"{'accepted' if accepted else 'rejected'}", file=sys.stderr)

candidates = [row for row in rows if row[-1]]
if not candidates:
    raise SystemExit("trim_search: no code keeps both IM3 slopes within 2.7 to 3.3, its IM3 phase "
                     f"within {PHASE_TURN_MAX_DEG:g} degrees and the slope rule over the model's grid")
chosen = max(candidates, key=lambda row: row[1])[0]

# Write the table and the chosen code
source = netlist_source(os.environ["SIGNOFF_NETLIST"])
lines = [f"# written by bench/trim_search.py (make trim) at {corner}, compensator on, from the {source}",
         "code,iip3_dbm,slope_lower,slope_upper,phase_turn_deg,grid_clear,accepted"]
lines += [f"{code},{iip3:.3f},{lower:.3f},{upper:.3f},{turn:.1f},{'yes' if clear else 'no'},{'yes' if accepted else 'no'}"
          for code, iip3, lower, upper, turn, clear, accepted in rows]
(root / "doc" / "trim_search.csv").write_text("\n".join(lines) + "\n")
(root / "netlist" / "trim_code.spice").write_text(
    "* Trim code chosen at typical\n\n"
    f"* Written by bench/trim_search.py (make trim) from the search at {corner}.\n"
    f".param trim_code={chosen}\n")

print(f"trim_code = {chosen}")
print(f"trim_iip3_dbm = {dict((row[0], row[1]) for row in rows)[chosen]:.4f}")
