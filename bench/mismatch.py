# Mismatch sample of the compensator current and M2's threshold

import os
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
folder = Path(os.environ["SIGNOFF_DIR"])
netlist = Path(os.environ["SIGNOFF_NETLIST"])


def subcircuit(text, name):
    """Return the instance lines of one subcircuit, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text)
    if not found:
        raise SystemExit(f"mismatch: no subcircuit {name} in {netlist}")
    return [line.split() for line in found[1].splitlines() if line[:1] in ("x", "X")]


def m2_fingers(text):
    """Return the probe paths of M2, as drawn: one device on the sheet, or its extracted fingers."""
    for words in subcircuit(text, "lna_comp") if re.search(r"(?im)^\.subckt\s+lna_comp\b", text) else []:
        if words[0].lower() == "xm2":
            return ["xtop.xcore.xcomp.xm2"]

    # Find the extracted fingers by their nets, since extraction renumbers the devices
    fingers = []
    for words in subcircuit(text, "lna_core"):
        if len(words) < 6:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == "xcomp_gate2" and {drain, source} == {"xcomp_drain2", "xcomp_source2"}:
            fingers.append(f"xtop.xcore.{words[0].lower()}")
    if not fingers:
        raise SystemExit(f"mismatch: M2 not found in {netlist}")
    return fingers


fingers = m2_fingers(netlist.read_text(errors="replace"))
print(f"mismatch: M2 probed as {', '.join(fingers)}", file=sys.stderr)
vth = [f"@n.{path}.nsg13_lv_nmos[vth]" for path in fingers]

# Write the deck: the compensator on, then off, in one sample
deck = folder / "mismatch.sp"
deck.write_text(f"""* mismatch sample
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
.include {root / 'bench' / 'mismatch.spice'}
.control
save i(vdd) {' '.join(vth)}
op
let supply_on = -i(vdd)
let vth_m2_mv = 1000*({' + '.join(vth)})/{len(vth)}
alterparam en=0
reset
op
let supply_off = -i(vdd)

* Take the compensator current as the supply step that EN makes. It holds M2, M3 and the
* trimmed VG2 replica with its feed, and needs no device name.
let icomp_ua = 1e6*(op1.supply_on - supply_off)
let vth_m2_mv = op1.vth_m2_mv
print icomp_ua vth_m2_mv
.endc
.end
""")

# Run it and pass its figures on
done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
(folder / "ngspice.log").write_text(done.stdout + done.stderr)
figures = dict(re.findall(r"(?m)^(icomp_ua|vth_m2_mv)\s*=\s*(\S+)$", done.stdout))
if done.returncode or "error" in done.stdout.lower() or len(figures) != 2:
    raise SystemExit(f"mismatch: ngspice failed or printed no figures; see {folder / 'ngspice.log'}")
for name in ("icomp_ua", "vth_m2_mv"):
    print(f"{name} = {float(figures[name]):.6g}")
