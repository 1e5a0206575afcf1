# Model against transistors: gain at OUT, then IIP3 with the compensator on and off

import os
import subprocess
import sys
import time
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "python"))

from lna_measure import MeasurementError, run_command
from lna_measure import iip3, model

CELLS = ["lna_core", "lna_buf"]
folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"])
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def start_transistors():
    """Start the iip3 deck on the transistors in a folder of its own, beside the model's work."""
    run = folder / "transistors"
    run.mkdir(exist_ok=True)
    (run / "iip3.sp").write_text(f"* iip3 on the transistors\n.include {header}\n.include {netlist}\n"
                                 f".include {root / 'bench' / 'iip3.spice'}\n.end\n")
    log = open(run / "iip3.log", "w")
    return run, subprocess.Popen(["ngspice", "-b", "iip3.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)


def measure():
    run, process = start_transistors()
    try:
        return compare(run, process)
    finally:
        # End the transistor run when the model's side failed first
        if process.poll() is None:
            process.kill()
            process.wait()


def compare(run, process):
    code = model.trim_code()
    started = time.monotonic()
    model.log(f"model: transistor two-tone runs started in {run}")

    # Fit, check and run the model in each state
    gains = []
    runs = {}
    for state in (model.State(code, 1), model.State(code, 0)):
        state_started = time.monotonic()
        fit_folder = folder / state.tag
        cells_path, voltage, phasor, nodes = model.fit_state(fit_folder, header, netlist, CELLS, state)
        gains.append(model.check_gain(fit_folder, cells_path, state, voltage, phasor, nodes))
        model.log(f"model: {state.tag}: two-tone runs")
        model.two_tone(fit_folder, model.model_header(fit_folder), cells_path, state, voltage, floor=bool(state.en))
        runs[state.en] = fit_folder
        model.log(f"model: {state.tag}: fit, check and two-tone runs took {time.monotonic() - state_started:.1f} s")
    predicted = model.model_iip3(runs[1], runs[0])

    # Compare with the transistors
    if process.wait():
        raise MeasurementError(f"ngspice failed on the transistors; see {run / 'iip3.log'}")
    model.log(f"model: the transistors' five two-tone runs took {time.monotonic() - started:.1f} s")
    measured = iip3.measure_folder(run)
    errors = model.iip3_error(predicted, measured)
    model.log(f"model: IIP3 on {predicted['iip3_dbm']:.2f} dBm against {measured['iip3_dbm']:.2f}, "
              f"off {predicted['iip3_off_dbm']:.2f} against {measured['iip3_off_dbm']:.2f}")
    return {
        **errors,
        "model_iip3_dbm": predicted["iip3_dbm"],
        "model_iip3_off_dbm": predicted["iip3_off_dbm"],
        "transistor_iip3_dbm": measured["iip3_dbm"],
        "transistor_iip3_off_dbm": measured["iip3_off_dbm"],
        "gain_err_db": max(gain for gain, _ in gains),
        "phase_err_deg": max(phase for _, phase in gains),
    }


sys.exit(run_command("model", measure))
