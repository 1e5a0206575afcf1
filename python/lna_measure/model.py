# Verilog-A model of the LNA, fitted to the transistors at one corner, grid point and code

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lna_measure import MeasurementError
from lna_measure import fit
from lna_measure.iip3 import POWERS_DBM, check_rules, figures, file_amplitudes, state_result

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench"

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
TONES_HZ = (2.30e9, 2.35e9, 2.40e9)
FIT_HZ = 2.35e9

# Box of each fit: the two-tone peak at -24 dBm from the AC run, with room for the products
SWING_MARGIN = 1.3
# Below this nominal current a device is off and keeps its fitted current factor
MISMATCH_CURRENT_FLOOR_A = 1e-9
FIT_POWER_DBM = max(POWERS_DBM)

# The model's gain at OUT must match the transistors' this closely before IIP3 is compared
GAIN_TOLERANCE_DB = 0.1
PHASE_TOLERANCE_DEG = 2.0


def log(message):
    print(message, file=sys.stderr, flush=True)


def tone_volts(power_dbm):
    """Peak EMF of one tone from 50 ohm at the available power, as bench/two_tone.spice sets it."""
    return 2 * np.sqrt(2 * 50 * 10 ** ((power_dbm - 30) / 10))


# Netlist

@dataclass
class Device:
    """One transistor of a cell: every finger that shares its gate, bulk and channel nets."""
    cell: str
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: list = field(default_factory=list)

    @property
    def nets(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


def join_lines(text):
    return re.sub(r"\n\+", " ", text)


def subcircuits(text):
    """Return {name: (ports, body lines)} of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", join_lines(text)):
        found[match[1].lower()] = (match[2].split(), match[3].splitlines())
    return found


def is_mosfet(words):
    return len(words) > 5 and words[0][:1].lower() == "x" and words[5].lower() in MOSFETS


def devices(text, cells):
    """Group the MOSFET fingers of the cells into devices, leaving out dummies tied on every pin."""
    subckts = subcircuits(text)
    grouped = {}
    for cell in cells:
        if cell not in subckts:
            raise MeasurementError(f"no subcircuit {cell} in the cell netlist")
        for line in subckts[cell][1]:
            words = line.split()
            if not is_mosfet(words):
                continue
            drain, gate, source, bulk = (word.lower() for word in words[1:5])
            if len({drain, gate, source, bulk}) == 1:
                continue
            key = (cell, words[5].lower(), gate, bulk, frozenset((drain, source)))
            if key not in grouped:
                grouped[key] = Device(cell, f"{cell.removeprefix('lna_')}{len(grouped)}", words[5].lower(),
                                      drain, gate, source, bulk)
            grouped[key].fingers.append(words)
    if not grouped:
        raise MeasurementError("the cell netlist holds no MOSFET")
    return list(grouped.values())


def kit_resistors(text, cells):
    """The kit resistors of the cells as (cell, instance words)."""
    subckts = subcircuits(text)
    instances = [(cell, line.split()) for cell in cells for line in subckts[cell][1]]
    return [(cell, words) for cell, words in instances
            if len(words) > 4 and words[0][:1].lower() == "x" and words[4].lower() in RESISTORS]


def hierarchy():
    """Map each cell net to its node in the benches, from lna_top and the fixture."""
    top = subcircuits((ROOT / "netlist" / "lna_top.spice").read_text())["lna_top"]
    fixture = (BENCH / "fixture.spice").read_text()
    bench_line = re.search(r"(?im)^xtop\s+(.*)\s+lna_top\s*$", fixture)
    if not bench_line:
        raise MeasurementError("bench/fixture.spice has no xtop line")
    top_ports = dict(zip((port.lower() for port in top[0]), bench_line[1].lower().split()))

    # Take each cell's instance in lna_top
    maps = {}
    for line in top[1]:
        words = line.lower().split()
        if words and words[0] in ("xcore", "xbuf"):
            cell = words[-1]
            maps[cell] = (words[0], words[1:-1])
    return top_ports, maps


def node_name(cell, net, ports, top_ports, maps):
    """Node of a cell net in the benches ('0' for ground)."""
    instance, connections = maps[cell]
    ports = [port.lower() for port in ports]
    if net in ports:
        outer = connections[ports.index(net)]
        if outer in top_ports:
            node = top_ports[outer]
            return node
        return f"xtop.{outer}"
    return f"xtop.{instance}.{net}"


# Simulation

def run_ngspice(folder, deck_name):
    folder = Path(folder)
    with open(folder / (Path(deck_name).stem + ".log"), "w") as output:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / (Path(deck_name).stem + ".log")).read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|aborted", line, re.I)]
    if done.returncode or failed:
        reason = failed[0].strip() if failed else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {folder / deck_name}: {reason}")


def write_header(folder, header, vdd=None, temp=None, nominal=False):
    """Copy the corner's header, moved to another supply or temperature, or without mismatch."""
    text = Path(header).read_text()
    if vdd is not None:
        text, count = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise MeasurementError(f"{header}: no single .param vdd line")
    if temp is not None:
        text, count = re.subn(r"(?im)^\.temp\s+.*$", f".temp {temp:g}", text)
        if count != 1:
            raise MeasurementError(f"{header}: no single .temp line")
    if nominal:
        text = re.sub(r"(?im)^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text)
    path = Path(folder) / ("header_nominal.spice" if nominal else "header.spice")
    path.write_text(text)
    return path


def circuit_deck(folder, header, cells, state, nodes, name, nodeset=None, probes=(), power_dbm=FIT_POWER_DBM):
    """Operating point and AC at the tones of the whole LNA, transistors or model."""
    lines = [f"* {name}",
             f".include {header}",
             f".include {cells}",
             f".include {BENCH / 'model_ac.spice'}",
             f".param code={state['code']} en={state['en']}",
             f".param tone_volts={tone_volts(power_dbm):.9g}"]
    if nodeset:
        lines += [f".nodeset v({node})={value:.9g}" for node, value in nodeset.items() if node != "0"]
    vectors = " ".join(f"v({node})" for node in nodes if node != "0")
    lines += [".control",
              "set wr_vecnames",
              "set wr_singlescale",
              "op",
              f"wrdata op.txt {vectors}"]
    if probes:
        lines += [f"wrdata op_fingers.txt {' '.join(probes)}"]
    lines += [f"ac lin 3 {TONES_HZ[0]:g} {TONES_HZ[-1]:g}",
              f"wrdata ac.txt {vectors}",
              ".endc", ".end"]
    (Path(folder) / name).write_text("\n".join(lines) + "\n")
    run_ngspice(folder, name)


def read_circuit(folder, nodes):
    nodes = [node for node in nodes if node != "0"]
    operating = fit.read_table(Path(folder) / "op.txt", [f"v({node})" for node in nodes], rows=1)
    phasors = read_complex(Path(folder) / "ac.txt", [f"v({node})" for node in nodes], rows=len(TONES_HZ))
    voltage = {node: float(operating[f"v({node})"][0]) for node in nodes}
    phasor = {node: phasors[f"v({node})"] for node in nodes}
    voltage["0"] = 0.0
    phasor["0"] = np.zeros(len(TONES_HZ), dtype=complex)
    return voltage, phasor


def read_complex(path, columns, rows):
    """Read complex AC vectors, each written by wrdata as a real and an imaginary column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != rows + 1:
        raise MeasurementError(f"{path}: {len(lines) - 1} rows where {rows} were expected")
    header = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a row is not numbers") from None
    if table.shape[1] != len(header):
        raise MeasurementError(f"{path}: {table.shape[1]} numbers for {len(header)} columns")
    if not np.isfinite(table).all():
        raise MeasurementError(f"{path}: a number is not finite")
    result = {}
    for name in columns:
        index = header.index(name.lower()) if name.lower() in header else -1
        if index < 0 or header[index + 1:index + 2] != [name.lower()]:
            raise MeasurementError(f"{path}: no column {name} as a pair of real and imaginary columns")
        result[name] = table[:, index] + 1j * table[:, index + 1]
    return result


# Fit

@dataclass
class Operating:
    vgs: float
    vds: float
    vbs: float
    half_widths: np.ndarray
    active: tuple
    vth_shift: float = 0.0
    current_scale: float = 1.0


def operating_points(found, node_of, voltage, phasor):
    """Bias and box of each device from the circuit's operating point and AC run."""
    points = {}
    tones = [TONES_HZ.index(TONES_HZ[0]), TONES_HZ.index(TONES_HZ[-1])]
    for device in found:
        nodes = {pin: node_of(device, net) for pin, net in device.nets.items()}
        bias = {pin: voltage[node] for pin, node in nodes.items()}

        # Take the drain as the channel end away from the bulk's side, as the device conducts
        if (bias["d"] < bias["s"]) == device.model.endswith("nmos") and bias["d"] != bias["s"]:
            device.drain, device.source = device.source, device.drain
            nodes["d"], nodes["s"] = nodes["s"], nodes["d"]
            bias["d"], bias["s"] = bias["s"], bias["d"]
        swing = []
        for pin in "gdb":
            difference = phasor[nodes[pin]] - phasor[nodes["s"]]
            swing.append(float(np.abs(difference[tones]).sum()))
        swing = np.array(swing)

        # A pin tied to the source adds no variable
        active = tuple(net != device.source for net in (device.gate, device.drain, device.bulk))
        points[device.name] = Operating(
            vgs=bias["g"] - bias["s"], vds=bias["d"] - bias["s"], vbs=bias["b"] - bias["s"],
            half_widths=np.maximum(SWING_MARGIN * swing, fit.BOX_MIN_V),
            active=active)
    return points


def sweep_deck(folder, header, found, points):
    """DC sweep of every device alone over its box, one file per bulk step."""
    lines = ["* model fit: DC sweep of each device",
             f".include {header}",
             "vx x 0 0", "vy y 0 0", "vz z 0 0"]
    currents = []
    for index, device in enumerate(found):
        point = points[device.name]
        gate_width, drain_width, bulk_width = point.half_widths
        lines += [f"* {device.name}",
                  f"bg{index} g{index} 0 v={point.vgs - point.vth_shift:.9g}+{gate_width:.9g}*v(x)",
                  f"bd{index} dx{index} 0 v={point.vds:.9g}+{drain_width:.9g}*v(y)",
                  f"vd{index} dx{index} d{index} 0",
                  f"bb{index} b{index} 0 v={point.vbs:.9g}+{bulk_width:.9g}*v(z)"]
        gate, drain, bulk = (f"{pin}{index}" if used else "0" for pin, used in zip("gdb", point.active))
        lines += finger_lines(device, {"d": drain, "g": gate, "s": "0", "b": bulk}, f"{index}_")
        currents.append(f"i(vd{index})")

    lines += [".options reltol=1e-6", ".control", "set wr_vecnames", "set wr_singlescale"]
    step = fit.GRID[1] - fit.GRID[0]
    for number, bulk in enumerate(fit.BULK_GRID):
        lines += [f"alter vz dc={bulk:.6g}",
                  f"dc vx {fit.GRID[0]:g} {fit.GRID[-1]:g} {step:.6g} vy {fit.GRID[0]:g} {fit.GRID[-1]:g} {step:.6g}",
                  f"wrdata sweep{number}.txt v(x) v(y) {' '.join(currents)}"]
    lines += [".endc", ".end"]
    (Path(folder) / "sweep.sp").write_text("\n".join(lines) + "\n")
    run_ngspice(folder, "sweep.sp")


def finger_lines(device, nodes, prefix):
    """Copy the device's fingers onto bench nodes, pin by pin, so that tied pins can be driven apart.

    nodes maps the pins "d", "g", "s" and "b" to nodes; a finger drawn source first is turned round.
    """
    lines = []
    for words in device.fingers:
        drain, source = words[1].lower(), words[3].lower()
        normal = drain == device.drain and source == device.source
        pins = [nodes["d"] if normal else nodes["s"], nodes["g"],
                nodes["s"] if normal else nodes["d"], nodes["b"]]
        lines.append(" ".join([f"x{prefix}{words[0][1:]}", *pins, *words[5:]]))
    return lines


def capacitance_deck(folder, header, found, points):
    """AC at the fit frequency of each device at its bias, driving gate, drain and source in turn."""
    lines = ["* model fit: capacitances of each device", f".include {header}"]
    probes = []
    for index, device in enumerate(found):
        point = points[device.name]
        bias = {"g": point.vgs - point.vbs - point.vth_shift, "d": point.vds - point.vbs, "s": -point.vbs}
        for driven in "gds":
            tag = f"{index}{driven}"
            for pin in "gds":
                lines.append(f"v{pin}{tag} {pin}{tag} 0 dc {bias[pin]:.9g} ac {1 if pin == driven else 0}")
            lines += finger_lines(device, {"d": f"d{tag}", "g": f"g{tag}", "s": f"s{tag}", "b": "0"}, f"{tag}_")
            probes += [f"i(v{pin}{tag})" for pin in "gds"]
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              f"ac lin 1 {FIT_HZ:g} {FIT_HZ:g}",
              f"wrdata capacitance.txt {' '.join(probes)}",
              ".endc", ".end"]
    (Path(folder) / "capacitance.sp").write_text("\n".join(lines) + "\n")
    run_ngspice(folder, "capacitance.sp")


def fit_devices(folder, found, points):
    """Coefficients of every device from the sweep and capacitance files."""
    folder = Path(folder)
    rows = fit.GRID.size ** 2
    tables = [fit.read_table(folder / f"sweep{number}.txt",
                             ["v(x)", "v(y)"] + [f"i(vd{index})" for index in range(len(found))], rows=rows)
              for number in range(fit.BULK_GRID.size)]
    admittance_columns = [f"i(v{pin}{index}{driven})" for index in range(len(found))
                          for driven in "gds" for pin in "gds"]
    admittance = read_complex(folder / "capacitance.txt", admittance_columns, rows=1)

    cards, worst = {}, (0.0, "")
    for index, device in enumerate(found):
        point = points[device.name]
        offsets, current = [], []
        for bulk, table in zip(fit.BULK_GRID, tables):
            offsets.append(np.column_stack([table["v(x)"], table["v(y)"], np.full(rows, bulk)]))
            current.append(table[f"i(vd{index})"])
        offsets = np.vstack(offsets) * point.half_widths
        try:
            coefficients, residual = fit.fit_series(offsets, np.concatenate(current), point.half_widths,
                                                    active=point.active)
        except MeasurementError as error:
            raise MeasurementError(f"{device.name} ({device.cell}, gate {device.gate}): {error}") from None
        worst = max(worst, (residual, device.name))

        # Take the current into each pin against each driven pin
        matrix = np.array([[-admittance[f"i(v{pin}{index}{driven})"][0] for driven in "gds"] for pin in "gds"])
        card = {"vgs0": point.vgs, "vds0": point.vds, "vbs0": point.vbs}
        card.update({name: value * point.current_scale for name, value in coefficients.items()})
        card.update(fit.capacitances(matrix, FIT_HZ))
        cards[device.name] = card
    log(f"model: fitted {len(found)} devices, worst residual {worst[0]:.2e} of the span ({worst[1]})")
    return cards


def model_cells(path, text, found, cards, cells, resistor_scale=None):
    """Write the cell netlist with each device's fingers replaced by one power-series device.

    resistor_scale maps (cell, instance) of a kit resistor to a multiplier of its m, which carries a
    drawn mismatch into a nominal run.
    """
    resistor_scale = resistor_scale or {}
    by_finger = {}
    for device in found:
        for words in device.fingers:
            by_finger[(device.cell, words[0].lower())] = device

    lines = [f"* model of {', '.join(cells)}: power-series devices in the extracted network"]
    for device in found:
        card = " ".join(f"{name}={value:.9g}" for name, value in cards[device.name].items())
        lines.append(f".model fet_{device.name} lna_fet {card}")

    subckts = subcircuits(text)
    for cell, (ports, body) in subckts.items():
        lines.append(f".subckt {cell} {' '.join(ports)}")
        placed = set()
        for line in body:
            words = line.split()
            if is_mosfet(words):
                device = by_finger.get((cell, words[0].lower()))
                if device and device.name not in placed:
                    placed.add(device.name)
                    lines.append(f"n{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                                 f"fet_{device.name}")
                continue
            scale = resistor_scale.get((cell, words[0].lower()))
            if scale is not None:
                multiplier = next((float(word[2:]) for word in words if word.lower().startswith("m=")), 1.0)
                words = [word for word in words if not word.lower().startswith("m=")]
                line = " ".join(words + [f"m={multiplier * scale:.9g}"])
            lines.append(line)
        lines.append(f".ends {cell}")
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class State:
    """What one fit stands for: a code and an enable state at the header's corner."""
    code: int
    en: int
    vdd: float = None
    temp: float = None

    @property
    def tag(self):
        parts = [f"code{self.code}", "on" if self.en else "off"]
        if self.vdd is not None:
            parts.insert(0, f"{self.vdd:g}V_{self.temp:g}C")
        return "_".join(parts)

    def params(self):
        return {"code": self.code, "en": self.en}


def fit_state(folder, header, netlist, cells, state, power_dbm=FIT_POWER_DBM):
    """Fit the model at one state over the swing at power_dbm per tone.

    Returns the model's cell file, and the transistors' node voltages, node phasors and node names.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder, header, state.vdd, state.temp)
    mismatch = bool(re.search(r"(?im)^\.lib\s+\S+\s+\S+_mismatch\s*$", header.read_text()))
    text = Path(netlist).read_text(errors="replace")
    found = devices(text, cells)
    ports = {cell: subcircuits(text)[cell][0] for cell in cells}
    top_ports, maps = hierarchy()

    def node_of_net(cell, net):
        return node_name(cell, net, ports[cell], top_ports, maps)

    def node_of(device, net):
        return node_of_net(device.cell, net)

    resistors = kit_resistors(text, cells)
    nodes = sorted({node_of(device, net) for device in found for net in device.nets.values()}
                   | {node_of_net(cell, net.lower()) for cell, words in resistors for net in words[1:4]} | {"out"})

    # Run the transistors, reading each finger's threshold and current where mismatch is drawn
    probes = []
    if mismatch:
        probes = [probe for quantity in ("vth", "ids")
                  for group in mismatch_probes(found, maps, quantity) for probe in group]
        probes += [probe for cell, words in resistors for probe in resistor_probes(cell, words, maps)]
    log(f"model: {state.tag}: transistor operating point and AC")
    circuit_deck(folder, header, netlist, state.params(), nodes, "transistors.sp", probes=probes,
                 power_dbm=power_dbm)
    voltage, phasor = read_circuit(folder, nodes)
    points = operating_points(found, node_of, voltage, phasor)

    # Fit mismatched devices as the nominal device moved by its threshold shift and scaled by its current factor
    fit_header = header
    resistor_scale = {}
    if mismatch:
        fit_header = write_header(folder, header, nominal=True)
        drawn = fit.read_table(folder / "op_fingers.txt", probes, rows=1)
        apply_mismatch(folder, fit_header, found, points, maps, drawn)
        resistor_scale = resistor_mismatch(folder, fit_header, resistors, maps, voltage, node_of_net, drawn)

    log(f"model: {state.tag}: DC sweep and capacitances of {len(found)} devices")
    sweep_deck(folder, fit_header, found, points)
    capacitance_deck(folder, fit_header, found, points)
    cards = fit_devices(folder, found, points)
    cells_path = folder / "model_cells.spice"
    model_cells(cells_path, text, found, cards, cells, resistor_scale)
    return cells_path, voltage, phasor, nodes


def finger_path(device, words, maps):
    instance, _ = maps[device.cell]
    return f"xtop.{instance}.{words[0].lower()}"


def finger_op(folder, header, found, points, name, quantity, shifted=False):
    """Each finger's operating quantity (vth or ids) alone at its device's bias, the gate moved by
    the device's threshold shift if shifted."""
    lines = [f"* model fit: {quantity} of each finger at its bias", f".include {header}"]
    probes = []
    for index, device in enumerate(found):
        point = points[device.name]
        gate = point.vgs - (point.vth_shift if shifted else 0.0)
        bias = {"g": gate - point.vbs, "d": point.vds - point.vbs, "s": -point.vbs}
        for pin in "gds":
            lines.append(f"v{pin}{index} {pin}{index} 0 {bias[pin]:.9g}")
        lines += finger_lines(device, {"d": f"d{index}", "g": f"g{index}", "s": f"s{index}", "b": "0"}, f"{index}_")
        probes.append([f"@n.x{index}_{words[0][1:].lower()}.n{device.model}[{quantity}]"
                       for words in device.fingers])
    flat = [probe for group in probes for probe in group]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "op",
              f"wrdata {name}.txt {' '.join(flat)}", ".endc", ".end"]
    (Path(folder) / f"{name}.sp").write_text("\n".join(lines) + "\n")
    run_ngspice(folder, f"{name}.sp")
    table = fit.read_table(Path(folder) / f"{name}.txt", flat, rows=1)
    return [[float(table[probe][0]) for probe in group] for group in probes]


def mismatch_probes(found, maps, quantity):
    """The circuit's finger probes of one operating quantity, grouped by device."""
    return [[f"@n.{finger_path(device, words, maps)}.n{device.model}[{quantity}]" for words in device.fingers]
            for device in found]


def apply_mismatch(folder, header, found, points, maps, drawn):
    """Carry each device's drawn mismatch into its fit as a threshold shift and a current factor.

    The shift is the mean finger threshold in the circuit less that of the nominal device at the same
    bias. The current factor is the circuit's current over the nominal device's with its gate moved
    by the shift, which takes up the mismatch of the current factor that the threshold leaves out.
    drawn holds the circuit's finger probes from its operating point.
    """
    groups = {quantity: mismatch_probes(found, maps, quantity) for quantity in ("vth", "ids")}
    nominal_vth = finger_op(folder, header, found, points, "vth_nominal", "vth")
    for device, probes, nominal in zip(found, groups["vth"], nominal_vth):
        points[device.name].vth_shift = float(np.mean([drawn[probe][0] for probe in probes]) - np.mean(nominal))
    nominal_ids = finger_op(folder, header, found, points, "ids_nominal", "ids", shifted=True)
    for device, probes, nominal in zip(found, groups["ids"], nominal_ids):
        drawn_current = sum(abs(drawn[probe][0]) for probe in probes)
        nominal_current = sum(abs(value) for value in nominal)
        # A device that carries no current keeps its fitted scale
        if nominal_current > MISMATCH_CURRENT_FLOOR_A:
            points[device.name].current_scale = drawn_current / nominal_current


def resistor_probes(cell, words, maps):
    instance, _ = maps[cell]
    path = f"n.xtop.{instance}.{words[0].lower()}.nr1"
    return [f"@{path}[v]", f"@{path}[ibody]"]


def resistor_mismatch(folder, header, resistors, maps, voltage, node_of_net, drawn):
    """Multiplier of each kit resistor's m that gives the nominal resistor the circuit's resistance.

    Each resistor is run alone on the nominal models at the circuit's voltages on its pins, and its
    resistance there (voltage over body current) is held against the circuit's. A resistor that
    carries no current keeps its nominal value, since its mismatch moves no bias. drawn holds the
    circuit's resistor probes from its operating point.
    """
    if not resistors:
        return {}
    folder = Path(folder)
    circuit_probes = [resistor_probes(cell, words, maps) for cell, words in resistors]
    lines = ["* model fit: each kit resistor alone at its circuit voltages", f".include {header}"]
    nominal_probes = []
    for index, (cell, words) in enumerate(resistors):
        for pin, net in zip("abn", words[1:4]):
            lines.append(f"v{pin}{index} r{pin}{index} 0 {voltage[node_of_net(cell, net.lower())]:.9g}")
        lines.append(" ".join([f"xr{index}", f"ra{index}", f"rb{index}", f"rn{index}", *words[4:]]))
        nominal_probes.append([f"@n.xr{index}.nr1[v]", f"@n.xr{index}.nr1[ibody]"])
    flat = [probe for pair in nominal_probes for probe in pair]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "op",
              f"wrdata r_nominal.txt {' '.join(flat)}", ".endc", ".end"]
    (folder / "r_nominal.sp").write_text("\n".join(lines) + "\n")
    run_ngspice(folder, "r_nominal.sp")
    nominal = fit.read_table(folder / "r_nominal.txt", flat, rows=1)
    scale = {}
    for (cell, words), (v_drawn, i_drawn), (v_nominal, i_nominal) in zip(resistors, circuit_probes, nominal_probes):
        current, current_nominal = drawn[i_drawn][0], nominal[i_nominal][0]
        if min(abs(current), abs(current_nominal)) < MISMATCH_CURRENT_FLOOR_A:
            continue
        scale[(cell, words[0].lower())] = float((nominal[v_nominal][0] / current_nominal) /
                                                (drawn[v_drawn][0] / current))
    return scale


def model_header(folder):
    """The header that the model runs on: the nominal one where the fit carried a drawn mismatch."""
    nominal = Path(folder) / "header_nominal.spice"
    return nominal if nominal.is_file() else Path(folder) / "header.spice"


def gain_error(model_phasor, transistor_phasor):
    """Worst gain (dB) and phase (degrees) error of the model at OUT over the tones."""
    ratio = np.asarray(model_phasor) / np.asarray(transistor_phasor)
    return float(np.abs(20 * np.log10(np.abs(ratio))).max()), float(np.abs(np.degrees(np.angle(ratio))).max())


def check_gain(folder, cells_path, state, voltage, phasor, nodes):
    """Run the model's operating point and AC and compare its gain at OUT with the transistors'."""
    folder = Path(folder)
    model_folder = folder / "model_ac"
    model_folder.mkdir(exist_ok=True)
    circuit_deck(model_folder, model_header(folder), cells_path, state.params(), nodes, "model.sp",
                 nodeset=voltage)
    model_voltage, model_phasor = read_circuit(model_folder, nodes)
    drift = max(abs(model_voltage[node] - voltage[node]) for node in nodes)
    gain_db, phase_deg = gain_error(model_phasor["out"], phasor["out"])
    log(f"model: {state.tag}: operating point within {drift * 1e3:.3f} mV, gain at OUT within "
        f"{gain_db:.3f} dB and {phase_deg:.2f} deg of the transistors")
    if gain_db > GAIN_TOLERANCE_DB or phase_deg > PHASE_TOLERANCE_DEG:
        raise MeasurementError(
            f"{state.tag}: the model's gain at OUT is {gain_db:.3f} dB and {phase_deg:.2f} deg off the "
            f"transistors', more than {GAIN_TOLERANCE_DB} dB or {PHASE_TOLERANCE_DEG} deg")
    return gain_db, phase_deg


def two_tone(folder, header, cells_path, state, nodeset, floor=False, powers=POWERS_DBM):
    """Two-tone runs of the model at each power, and the one-tone floor at the lowest if asked."""
    folder = Path(folder)
    name = "on" if state.en else "off"
    lines = [f"* model two-tone, {state.tag}",
             f".include {header}",
             f".include {cells_path}",
             f".include {BENCH / 'two_tone.spice'}",
             f".param code={state.code} en={state.en}"]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in nodeset.items() if node != "0"]
    lines += [".control", "save v(out)"]
    for power in powers:
        lines += [f"alterparam pin_dbm={power:g}", "reset", "tran 1p 15n 0 1p",
                  f"wrdata {name}_m{-power:.0f}.txt v(out)"]
    if floor:
        lines += [f"alterparam pin_dbm={min(powers):g}", "alterparam tone_b=0", "reset",
                  "tran 1p 15n 0 1p", f"wrdata floor_m{-min(powers):.0f}.txt v(out)"]
    lines += [".endc", ".end"]
    deck = f"tone_{name}.sp"
    (folder / deck).write_text("\n".join(lines) + "\n")
    run_ngspice(folder, deck)


def model_iip3(on_run, off_run):
    """IIP3 figures of the model from its runs with the compensator on (with the floor) and off."""
    on = {power: file_amplitudes(Path(on_run) / f"on_m{-power:.0f}.txt") for power in POWERS_DBM}
    off = {power: file_amplitudes(Path(off_run) / f"off_m{-power:.0f}.txt") for power in POWERS_DBM}
    floor = file_amplitudes(Path(on_run) / f"floor_m{-min(POWERS_DBM):.0f}.txt")
    return figures(on, off, floor)


def iip3_error(predicted, measured):
    """Model less transistor IIP3 with the compensator on and off, and the worse of the two in size."""
    errors = {"iip3_err_on_db": predicted["iip3_dbm"] - measured["iip3_dbm"],
              "iip3_err_off_db": predicted["iip3_off_dbm"] - measured["iip3_off_dbm"]}
    for name, value in errors.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return {"iip3_err_db": max(abs(value) for value in errors.values()), **errors}


def grid_minimum(results):
    """Least IIP3 over {(vdd, temp): iip3_dbm}, and the point where it falls."""
    if not results:
        raise MeasurementError("no grid point was measured")
    for point, value in results.items():
        if not np.isfinite(value):
            raise MeasurementError(f"IIP3 at {point} is not finite")
    point = min(results, key=results.get)
    return results[point], point


def state_iip3(folder, state):
    """IIP3 of one model state from its two-tone runs, held to the slope and floor rules."""
    name = "on" if state.en else "off"
    result = state_result({power: file_amplitudes(Path(folder) / f"{name}_m{-power:.0f}.txt")
                           for power in POWERS_DBM})
    check_rules({f"{state.tag}": result}, file_amplitudes(Path(folder) / f"floor_m{-min(POWERS_DBM):.0f}.txt"))
    return result


def fit_and_run(folder, header, netlist, cells, state):
    """Fit one state, check its gain, run its two tones and return its IIP3 (dBm)."""
    cells_path, voltage, phasor, nodes = fit_state(folder, header, netlist, cells, state)
    check_gain(folder, cells_path, state, voltage, phasor, nodes)
    two_tone(folder, model_header(folder), cells_path, state, voltage, floor=True)
    return state_iip3(folder, state).iip3_dbm


def trim_code():
    """The code chosen at typical, from netlist/trim_code.spice."""
    found = re.search(r"(?m)^\.param\s+trim_code\s*=\s*(\d+)", (ROOT / "netlist" / "trim_code.spice").read_text())
    if not found:
        raise MeasurementError("netlist/trim_code.spice sets no trim_code")
    return int(found[1])


def record(folder, header, netlist, cells, state):
    """Fit and run one state for a record; a state that breaks a rule is kept with its reason."""
    try:
        cells_path, voltage, phasor, nodes = fit_state(folder, header, netlist, cells, state)
        check_gain(folder, cells_path, state, voltage, phasor, nodes)
        two_tone(folder, model_header(folder), cells_path, state, voltage, floor=True)
        name = "on" if state.en else "off"
        result = state_result({power: file_amplitudes(Path(folder) / f"{name}_m{-power:.0f}.txt")
                               for power in POWERS_DBM})
    except MeasurementError as error:
        return {"iip3_dbm": float("nan"), "slope_lower": float("nan"), "slope_upper": float("nan"),
                "status": f"no figure: {error}"}
    try:
        check_rules({state.tag: result}, file_amplitudes(Path(folder) / f"floor_m{-min(POWERS_DBM):.0f}.txt"))
        status = "ok"
    except MeasurementError as error:
        status = str(error).removeprefix(f"{state.tag}: ")
    return {"iip3_dbm": result.iip3_dbm, "slope_lower": result.product_slopes[0],
            "slope_upper": result.product_slopes[1], "status": status}
