# Netlist source naming

from lna_measure import netlist_source


def test_extracted_cell_is_named(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench iip3\n* lna_core, extracted by Magic\n.subckt lna_core G S OUT\n.ends\n")
    assert netlist_source(path) == "extracted core"


def test_sheet_netlist_is_named(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench iip3\n.subckt lna_core G S OUT\n.ends\n")
    assert netlist_source(path) == "schematic"
