# Ring-down of OUT after a current kick

import argparse
import sys
from pathlib import Path

import numpy as np

from lna_measure import MeasurementError, run_command
from lna_measure.iip3 import read_wrdata

STEP_S = 1e-12
PERIOD_S = 1 / 2.35e9
FIT_TOP = 0.3
FIT_BOTTOM = 1e-3
SETTLED_FRACTION = 0.01
SETTLE_TOLERANCE_V = 1e-3


def envelope(time, value, kick_end_s):
    """Return a uniform time grid after the kick and the peak deviation within one period ahead."""
    if time[-1] - kick_end_s < 10 * PERIOD_S:
        raise MeasurementError(f"the record ends {1e9 * (time[-1] - kick_end_s):.3g} ns after the kick, too short to fit")

    # Resample after the kick and take the deviation from the final level
    grid = np.arange(kick_end_s, time[-1], STEP_S)
    deviation = np.interp(grid, time, value)
    deviation = np.abs(deviation - deviation[grid > grid[-1] - PERIOD_S].mean())

    # Look one period ahead, so that zero crossings of the ringing drop out
    span = int(round(PERIOD_S / STEP_S))
    padded = np.concatenate([deviation, np.zeros(span)])
    ahead = np.lib.stride_tricks.sliding_window_view(padded, span)[:len(grid)].max(axis=1)
    return grid, ahead


def decay_time(time, value, kick_end_s):
    """Fit the decay time constant of the ringing, in seconds; fail unless it decays and dies away."""
    grid, ahead = envelope(time, value, kick_end_s)
    usable = grid < grid[-1] - 2 * PERIOD_S
    grid, ahead = grid[usable], ahead[usable]
    peak = ahead.max()
    if peak <= 0:
        raise MeasurementError("OUT did not move after the kick")
    if np.argmax(ahead) > len(ahead) // 2:
        raise MeasurementError("the ringing grows: its envelope peaks in the second half of the record")

    # Fit the log envelope from 30 % of the peak down to 0.1 %, after the peak
    after = np.arange(len(grid)) >= np.argmax(ahead)
    window = after & (ahead <= FIT_TOP * peak) & (ahead >= FIT_BOTTOM * peak)
    if window.sum() < 20:
        raise MeasurementError("the envelope never falls through 30 % to 0.1 % of its peak, so no decay can be fitted")
    slope = np.polyfit(grid[window], np.log(ahead[window]), 1)[0]
    if slope >= 0:
        raise MeasurementError(f"the ringing grows (fitted time constant {-1e9 / slope:.3g} ns)")

    # Demand that the ringing has died away by the end of the record
    if ahead[-1] > SETTLED_FRACTION * peak:
        raise MeasurementError(f"the ringing is still {100 * ahead[-1] / peak:.3g} % of its peak at the end of the record")
    return -1 / slope


def settle_time(time, value, edge_s):
    """Time after an edge until the value stays within the tolerance of its final level."""
    final = value[time > time[-1] - 5e-9].mean()
    outside = np.flatnonzero((np.abs(value - final) > SETTLE_TOLERANCE_V) & (time >= edge_s))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1 or time[-1] - time[last] < 5e-9:
        raise MeasurementError("OUT has not settled within the record after the enable edge")
    return time[last + 1] - edge_s


def measure_folder(folder, chosen_only=False):
    folder = Path(folder)
    kick_end_s = 1.02e-9

    # Fit every state, the compensator off first
    taus = {}
    for state in ("off", "code0", "chosen", "code7"):
        time, value = read_wrdata(folder / f"kick_{state}.txt")
        taus[state] = decay_time(time, value, kick_end_s)
        print(f"{state}: tau = {1e12 * taus[state]:.4g} ps", file=sys.stderr)

    worst = max(taus[state] for state in ("code0", "chosen", "code7"))
    time, value = read_wrdata(folder / "enable.txt")
    return {
        "tau_off_ps": 1e12 * taus["off"],
        "tau_on_ps": 1e12 * worst,
        "tau_ratio": worst / taus["off"],
        "en_settle_ns": 1e9 * settle_time(time, value, 1e-9),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lna_measure.ringdown", description=__doc__)
    parser.add_argument("folder", help="folder holding kick_off.txt, kick_code0.txt, kick_chosen.txt, kick_code7.txt and enable.txt")
    arguments = parser.parse_args(argv)
    return run_command("lna_measure.ringdown", lambda: measure_folder(arguments.folder))


if __name__ == "__main__":
    sys.exit(main())
