# Least model IIP3 at the chosen code over the supply and temperature grid

import os
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import run_command
from lna_measure import model

CELLS = ["lna_core", "lna_buf"]
SUPPLIES_V = (1.08, 1.2, 1.32)
TEMPERATURES_C = (-40, 27, 105)
folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"])
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def measure():
    code = model.trim_code()
    results = {}
    for vdd in SUPPLIES_V:
        for temp in TEMPERATURES_C:
            state = model.State(code, 1, vdd, temp)
            results[(vdd, temp)] = model.fit_and_run(folder / state.tag, header, netlist, CELLS, state)
            model.log(f"model_grid: {vdd:g} V, {temp:g} C: IIP3 {results[(vdd, temp)]:.2f} dBm")
    least, (vdd, temp) = model.grid_minimum(results)
    return {"iip3_grid_min_dbm": least, "grid_min_vdd": vdd, "grid_min_temp": temp}


sys.exit(run_command("model_grid", measure))
