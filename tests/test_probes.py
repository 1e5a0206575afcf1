# Saturation twins against the schematics

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TWINS = {"m1": ("lna_amp", "M1"), "m1c": ("lna_amp", "M1C"), "m2": ("lna_comp", "M2"),
         "m3": ("lna_comp", "M3"), "msink": ("lna_comp", "MSINK"), "m4": ("lna_buf", "M4"),
         "m5": ("lna_buf", "M5")}


def sizes(text):
    return {key: value for key, value in re.findall(r"\b(w|l|ng)=(\S+?)[\s}]", text + " ")}


def sheet_device(sheet, name):
    text = (ROOT / "xschem" / f"{sheet}.sch").read_text()
    found = re.findall(r"^C \{sg13g2_pr/sg13_lv_nmos\.sym\}[^{]*\{name=" + name + r"\s([^}]*)\}", text, re.M)
    assert len(found) == 1, f"{sheet}: expected one NMOS named {name}, found {len(found)}"
    return sizes(found[0])


def twin_lines():
    text = (ROOT / "bench" / "probes.spice").read_text()
    return dict(re.findall(r"^xtwin_(\w+)\s.*twin_nmos\s+(.*)$", text, re.M))


def test_every_twin_is_listed():
    assert sorted(twin_lines()) == sorted(TWINS)


@pytest.mark.parametrize("twin", sorted(TWINS))
def test_twin_matches_its_device(twin):
    sheet, name = TWINS[twin]
    expected = sheet_device(sheet, name)
    found = sizes(twin_lines()[twin])
    print(f"{twin}: twin {found}, {sheet} {name} {expected}")
    assert found == {key: expected[key] for key in ("w", "l", "ng")}
