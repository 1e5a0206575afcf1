# Model helper tests

import numpy as np
import pytest

from lna_measure import MeasurementError, model
from synthetic import CASES, load_case

NETLIST = (CASES / "extracted_cells.spice").read_text()
CELLS = ["lna_core", "lna_buf"]
WORST = load_case("model_worst.toml")

# Fingers of each device in the extracted cells, by cell, model, gate, bulk and channel nets
DEVICES = {
    ("lna_core", "sg13_lv_nmos", "xamp_gate", "vss", frozenset({"xamp_casc", "s"})): ["X14", "X15", "X16"],
    ("lna_core", "sg13_lv_nmos", "vb1", "vss", frozenset({"out", "xamp_casc"})): ["X17", "X18"],
    ("lna_core", "sg13_lv_nmos", "vg2", "vss", frozenset({"out", "xcomp_tail"})): ["X20"],
    ("lna_core", "sg13_lv_nmos", "vb3", "vss", frozenset({"xcomp_tail", "vss"})): ["X21"],
    ("lna_core", "sg13_lv_pmos", "xbias_mirror", "vdd", frozenset({"xbias_mirror", "vdd"})): ["X22", "X23"],
    ("lna_buf", "sg13_lv_nmos", "out", "vss", frozenset({"vdd", "rfout"})): ["X0"],
    ("lna_buf", "sg13_lv_nmos", "vbuf", "vss", frozenset({"rfout", "vss"})): ["X1"],
}


def device_key(device):
    return (device.cell, device.model, device.gate, device.bulk, frozenset({device.drain, device.source}))


def input_device(found):
    device, = [device for device in found if device.gate == "xamp_gate"]
    return device


# Netlist grouping

def test_subcircuits_read_ports_and_joined_lines():
    subckts = model.subcircuits(NETLIST)
    assert sorted(subckts) == ["lna_buf", "lna_core", "lna_spare"]
    ports, _ = subckts["lna_buf"]
    assert ports == ["OUT", "RFOUT", "VBUF", "VDD", "VSS"]
    finger, = [line for line in subckts["lna_core"][1] if line.startswith("X16 ")]
    assert finger.split()[-3:] == ["w=5u", "l=0.13u", "pre_layout=0"]


def test_devices_group_fingers():
    found = model.devices(NETLIST, CELLS)
    for device in found:
        print(f"{device.name}: {device.model} gate {device.gate}, {len(device.fingers)} fingers")
    grouped = {device_key(device): sorted(words[0] for words in device.fingers) for device in found}
    assert grouped == DEVICES
    assert len({device.name for device in found}) == len(found)


def test_no_finger_is_split_or_dropped():
    found = model.devices(NETLIST, CELLS)
    fingers = [(device.cell, words[0]) for device in found for words in device.fingers]
    assert len(fingers) == len(set(fingers))
    expected = [(cell, words.split()[0]) for cell in CELLS for words in model.subcircuits(NETLIST)[cell][1]
                if model.is_mosfet(words.split()) and len(set(words.lower().split()[1:5])) > 1]
    assert sorted(fingers) == sorted(expected)


def test_dummies_resistors_and_other_cells_are_left_out():
    found = model.devices(NETLIST, CELLS)
    names = {(device.cell, words[0]) for device in found for words in device.fingers}
    assert ("lna_core", "X19") not in names
    assert ("lna_buf", "X2") not in names
    assert not any(cell == "lna_spare" for cell, _ in names)
    assert not model.is_mosfet("XR1 xbias_r1 VSS VSS rppd w=0.5u l=2u".split())
    assert not model.is_mosfet("R0 xamp_gate G 12.5".split())


def test_missing_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit lna_comp"):
        model.devices(NETLIST, ["lna_core", "lna_comp"])


def test_cells_without_mosfets_fail():
    with pytest.raises(MeasurementError, match="no MOSFET"):
        model.devices(".subckt lna_rc A B\nR1 A B 1k\n.ends\n", ["lna_rc"])


# Finger copies

def test_finger_drawn_source_first_is_turned_round():
    device = input_device(model.devices(NETLIST, CELLS))
    assert (device.drain, device.source) == ("xamp_casc", "s")
    lines = model.finger_lines(device, {"d": "d0", "g": "g0", "s": "0", "b": "b0"}, "0_")
    print("\n".join(lines))
    # Keep each channel terminal on the node of its own net, so X15's first pin goes to the source
    assert [line.split()[:5] for line in lines] == [
        ["x0_14", "d0", "g0", "0", "b0"], ["x0_15", "0", "g0", "d0", "b0"], ["x0_16", "d0", "g0", "0", "b0"]]
    assert all(line.split()[5:] == words[5:] for line, words in zip(lines, device.fingers))


def test_fingers_follow_a_swapped_channel():
    # Swap the channel ends, as operating_points does for a device that conducts the other way
    device = input_device(model.devices(NETLIST, CELLS))
    device.drain, device.source = device.source, device.drain
    lines = model.finger_lines(device, {"d": "d0", "g": "g0", "s": "s0", "b": "b0"}, "0_")
    for line, words in zip(lines, device.fingers):
        pins = dict(zip(line.split()[1:5], words[1:5]))
        assert pins["s0"].lower() == "xamp_casc", line
        assert pins["d0"].lower() == "s", line


# Hierarchy

@pytest.mark.parametrize("cell, net, node", [
    ("lna_core", "vss", "0"),
    ("lna_core", "out", "out"),
    ("lna_core", "g", "xtop.g"),
    ("lna_core", "xamp_gate", "xtop.xcore.xamp_gate"),
    ("lna_buf", "vbuf", "xtop.vbuf"),
    ("lna_buf", "rfout", "rfout"),
    ("lna_buf", "vdd", "vdd"),
])
def test_node_names_in_the_benches(cell, net, node):
    top_ports, maps = model.hierarchy()
    ports = model.subcircuits(NETLIST)[cell][0]
    assert model.node_name(cell, net, ports, top_ports, maps) == node


# AC files

def test_complex_columns_are_paired():
    phasors = model.read_complex(CASES / "ac_phasors.txt", ["v(a)", "v(b)"], rows=3)
    np.testing.assert_array_equal(phasors["v(a)"], [0.125 - 0.05j, 0.130 - 0.0625j, 0.1375 - 0.075j])
    np.testing.assert_array_equal(phasors["v(b)"], [0.657 - 0.475j, 0.647 - 0.478j, 0.638 - 0.481j])


@pytest.mark.parametrize("rows", [2, 4])
def test_complex_file_with_other_row_count_fails(rows):
    with pytest.raises(MeasurementError, match=f"ac_phasors.txt: 3 rows where {rows} were expected"):
        model.read_complex(CASES / "ac_phasors.txt", ["v(a)"], rows=rows)


def test_complex_file_without_the_column_fails():
    with pytest.raises(MeasurementError, match=r"ac_phasors.txt: no column v\(c\)"):
        model.read_complex(CASES / "ac_phasors.txt", ["v(a)", "v(c)"], rows=3)


def test_missing_complex_file_fails():
    with pytest.raises(MeasurementError, match="ac_missing.txt: file is missing"):
        model.read_complex(CASES / "ac_missing.txt", ["v(a)"], rows=3)


# Gain check

@pytest.mark.parametrize("sign", [1, -1], ids=["model above", "model below"])
def test_gain_error_reads_back_a_known_ratio(sign):
    transistor = np.array([0.8 - 2.1j, -1.9 + 0.4j, -0.3 - 2.2j])
    scale = np.array([0.25, 1.0, 0.5])
    ratio = 10 ** (sign * 0.1 * scale / 20) * np.exp(1j * np.radians(sign * 1.0 * scale[::-1]))
    gain_db, phase_deg = model.gain_error(transistor * ratio, transistor)
    assert gain_db == pytest.approx(0.1, rel=1e-9)
    assert phase_deg == pytest.approx(1.0, rel=1e-9)


# Worst-case picking

def swap_states(figures):
    return {"iip3_dbm": figures["iip3_off_dbm"], "iip3_off_dbm": figures["iip3_dbm"]}


@pytest.mark.parametrize("case", WORST["iip3"], ids=lambda case: case["name"])
def test_iip3_error_takes_the_larger_size(case):
    errors = model.iip3_error(case["predicted"], case["measured"])
    assert errors["iip3_err_on_db"] == pytest.approx(case["error_on_db"], abs=1e-9)
    assert errors["iip3_err_off_db"] == pytest.approx(case["error_off_db"], abs=1e-9)
    assert errors["iip3_err_db"] == pytest.approx(case["worst_db"], abs=1e-9)

    # Feed the states the other way round
    swapped = model.iip3_error(swap_states(case["predicted"]), swap_states(case["measured"]))
    assert swapped["iip3_err_db"] == pytest.approx(case["worst_db"], abs=1e-9)
    assert swapped["iip3_err_on_db"] == pytest.approx(case["error_off_db"], abs=1e-9)


def grid_results(order):
    return {(vdd, temp): iip3 for vdd, temp, iip3 in order(WORST["grid"]["points"])}


@pytest.mark.parametrize("order", [
    list,
    lambda points: points[::-1],
    lambda points: sorted(points, key=lambda point: point[2]),
], ids=["as listed", "reversed", "least first"])
def test_grid_minimum_ignores_insertion_order(order):
    grid = WORST["grid"]
    least, point = model.grid_minimum(grid_results(order))
    assert least == grid["least_dbm"]
    assert point == (grid["least_vdd"], grid["least_temp"])


def test_empty_grid_fails():
    with pytest.raises(MeasurementError, match="no grid point"):
        model.grid_minimum({})


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_grid_point_fails(value):
    results = grid_results(list)
    results[(1.32, 105)] = value
    with pytest.raises(MeasurementError, match=r"IIP3 at \(1.32, 105\) is not finite"):
        model.grid_minimum(results)
