# Ring-down fitter tests

import numpy as np
import pytest

from lna_measure import MeasurementError, ringdown
from synthetic import load_case, time_grid, write_wrdata

CASE = load_case("ringdown.toml")
KICK_END_S = 1.02e-9
FREQUENCY_HZ = 2.35e9


def ringing(amplitude, tau_s):
    # Flat before the kick, then a decaying or growing sine
    time = time_grid(CASE["seed"], CASE["stop_ns"] * 1e-9)
    after = np.clip(time - KICK_END_S, 0, None)
    decay = np.exp(-after / tau_s) if tau_s else np.ones_like(after)
    value = CASE["level_v"] + np.where(time > KICK_END_S, amplitude * decay * np.sin(2 * np.pi * FREQUENCY_HZ * after), 0)
    return time, value


@pytest.mark.parametrize("entry", CASE["decaying"], ids=lambda entry: entry["name"])
def test_known_decay(entry):
    time, value = ringing(entry["amplitude_v"], entry["tau_ps"] * 1e-12)
    fitted = ringdown.decay_time(time, value, KICK_END_S)
    assert fitted == pytest.approx(entry["tau_ps"] * 1e-12, rel=0.03)


def test_ratio_in_both_orders(tmp_path):
    # Write the slower state under each on-state name in turn
    by_name = {entry["name"]: entry for entry in CASE["decaying"]}
    edge_time = np.linspace(0, 40e-9, 40001)
    write_wrdata(tmp_path / "enable.txt", edge_time, np.full_like(edge_time, 1.1))
    for slow in ("code0", "chosen", "code7"):
        for state in ("off", "code0", "chosen", "code7"):
            entry = by_name["on" if state == slow else "off"]
            write_wrdata(tmp_path / f"kick_{state}.txt", *ringing(entry["amplitude_v"], entry["tau_ps"] * 1e-12))
        figures = ringdown.measure_folder(tmp_path)
        assert figures["tau_ratio"] == pytest.approx(by_name["on"]["tau_ps"] / by_name["off"]["tau_ps"], rel=0.03)


@pytest.mark.parametrize("name", ["growing", "sustained", "slow"])
def test_no_decay_fails(name):
    entry = CASE[name]
    time, value = ringing(entry["amplitude_v"], entry.get("tau_ps", 0) * 1e-12)
    with pytest.raises(MeasurementError, match=entry["contains"]):
        ringdown.decay_time(time, value, KICK_END_S)


def test_truncated_record_fails():
    time, value = ringing(0.05, 250e-12)
    keep = time < 3e-9
    with pytest.raises(MeasurementError, match="too short"):
        ringdown.decay_time(time[keep], value[keep], KICK_END_S)


def test_missing_file_fails(tmp_path, capsys):
    assert ringdown.main([str(tmp_path)]) == 1
    assert "kick_off.txt: file is missing" in capsys.readouterr().err


def test_settle_time():
    entry = CASE["enable"]
    time = np.linspace(0, 40e-9, 40001)
    value = 1.1 + np.where(time > 1e-9, entry["step_v"] * np.exp(-(time - 1e-9) / (entry["tau_ns"] * 1e-9)), 0)
    expected = entry["tau_ns"] * 1e-9 * np.log(entry["step_v"] / entry["tolerance_v"])
    assert ringdown.settle_time(time, value, 1e-9) == pytest.approx(expected, rel=0.01)


def test_unsettled_enable_fails():
    time = np.linspace(0, 40e-9, 40001)
    value = 1.1 + 0.01 * np.sin(2 * np.pi * 0.1e9 * time)
    with pytest.raises(MeasurementError, match="not settled"):
        ringdown.settle_time(time, value, 1e-9)
