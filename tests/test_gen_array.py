from pathlib import Path

import pytest

from scripts.gen_array import netlist, stored_pattern

ROOT = Path(__file__).parent.parent
BITCELL = (ROOT / "cells/gibkeysram_bitcell.spice").read_text()


def test_every_cell_is_typed_out_with_the_extracted_node_names():
    lines = netlist(BITCELL).splitlines()
    cells = [line for line in lines if line.startswith("xbit_")]
    assert len(cells) == 16 * 16 * 6
    assert "xbit_3_12_pgr BLB12 WL3 xbit_3_12_qb VSS sg13_lv_nmos w=0.15u l=0.13u" in cells
    assert "xbit_15_0_pul xbit_15_0_q xbit_15_0_qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u" in cells


def test_dummy_devices_take_the_cell_sizes():
    wide = BITCELL.replace("XPDL Q QB VSS VSS sg13_lv_nmos w=0.22u", "XPDL Q QB VSS VSS sg13_lv_nmos w=0.44u")
    lines = netlist(wide).splitlines()
    assert "xdummy_below_0_pdl VSS VDDA VSS VSS sg13_lv_nmos w=0.44u l=0.13u" in lines


def test_stored_pattern_is_a_checkerboard():
    lines = stored_pattern("xarray").splitlines()
    assert ".ic v(xarray.xbit_0_0_q)={vdd*stored} v(xarray.xbit_0_0_qb)={vdd*(1-stored)}" in lines
    assert ".ic v(xarray.xbit_0_1_q)={vdd*(1-stored)} v(xarray.xbit_0_1_qb)={vdd*stored}" in lines


@pytest.mark.parametrize("change, message", [
    (("XPGR BLB WL QB VSS", "XPGR BLB WL QX VSS"), "unknown net QX"),
    ((".subckt gibkeysram_bitcell BL BLB WL VDDA VSS", ".subckt gibkeysram_bitcell BL BLB WL VDDA"), "ports"),
    (("XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u",
      "XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u\nXPGX BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u"),
     "7 devices"),
    (("XPGR BLB WL QB VSS sg13_lv_nmos", "XPGR BLB WL"), "not a device line"),
])
def test_a_garbled_bitcell_fails(change, message):
    garbled = BITCELL.replace(*change)
    assert garbled != BITCELL
    with pytest.raises(ValueError, match=message):
        netlist(garbled)
