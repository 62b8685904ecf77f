import os

import pytest

from measure import comparator_decision, comparator_devices, offset_sensitivity

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCHEMATIC = os.path.join(ROOT, "build", "xschem", "comparator.spice")

# renumbered devices, the pair and the loads split into fingers, one finger with drain and
# source swapped, continuation lines and a dummy finger with its gate on vss
EXTRACTED = """* extracted comparator
.subckt comparator VDD VSS INP INN OUTP OUTN RESET_B AMPLIFY AMPLIFY_B TAIL_GATE
X0 core_n inp tail VSS sg13_lv_nmos w=6u l=0.42u
X1 tail inn core_p VSS sg13_lv_nmos w=6u l=0.42u
X2 core_p inn tail VSS sg13_lv_nmos
+ w=6u l=0.42u
X3 tail inp core_n VSS sg13_lv_nmos w=6u l=0.42u
X4 tail VSS tail VSS sg13_lv_nmos w=6u l=0.42u
X5 core_n load_gate_n VDD VDD sg13_lv_pmos w=3u l=0.35u
X6 VDD load_gate_n core_n VDD sg13_lv_pmos w=3u l=0.35u
X7 core_p load_gate_p VDD VDD sg13_lv_pmos w=3u l=0.35u
X8 core_p load_gate_p VDD VDD sg13_lv_pmos w=3u l=0.35u
X9 load_gate_n amplify core_n VSS sg13_lv_nmos w=2u l=0.13u
C10 core_p VSS 1.2f
.ends
"""


def test_roles_match_every_schematic_device_once():
    with open(SCHEMATIC) as handle:
        devices = comparator_devices.mos_devices(handle.read())
    claimed = []
    for name in comparator_devices.ROLES:
        matched = comparator_devices.role(devices, name)
        assert [device["name"] for device in matched] == [f"x{name}"]
        claimed += matched
    assert len({device["name"] for device in claimed}) == len(claimed)


def test_fingers_are_found_in_either_channel_order():
    devices = comparator_devices.mos_devices(EXTRACTED)
    assert [device["name"] for device in comparator_devices.role(devices, "m1")] == ["x0", "x3"]
    assert [device["name"] for device in comparator_devices.role(devices, "m2")] == ["x1", "x2"]
    assert [device["name"] for device in comparator_devices.role(devices, "m7")] == ["x5", "x6"]


def test_area_is_summed_over_fingers():
    devices = comparator_devices.mos_devices(EXTRACTED)
    assert comparator_devices.area(comparator_devices.role(devices, "m1")) == pytest.approx(2 * 6 * 0.42)


def test_dummy_finger_is_left_out():
    devices = comparator_devices.mos_devices(EXTRACTED)
    assert all(device["name"] != "x4" for name in ("m1", "m2") for device in comparator_devices.role(devices, name))


def test_missing_role_fails():
    devices = comparator_devices.mos_devices(EXTRACTED)
    with pytest.raises(comparator_devices.DeviceError):
        comparator_devices.role(devices, "m5")


def test_netlist_without_comparator_fails():
    with pytest.raises(comparator_devices.DeviceError):
        comparator_devices.mos_devices(".subckt other a b\nXM1 a b a b sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_threshold_step_moves_every_finger():
    devices = comparator_devices.mos_devices(EXTRACTED)
    alters = offset_sensitivity.step_alters(comparator_devices.role(devices, "m1"), "delvto", 0.004)
    assert alters == ["alter @n.xdut.x0.nsg13_lv_nmos[delvto] = 0.004",
                      "alter @n.xdut.x3.nsg13_lv_nmos[delvto] = 0.004"]


def test_decision_deck_sums_the_load_fingers():
    template = "title\n.control\nsave v(q)\ntran 20p 202n\nwrdata out.txt v(q)\n.endc\n.end\n"
    text = comparator_decision.deck(template, "header.spice", "cells.spice", EXTRACTED)
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "let load_n_current = @n.xdut.x5.nsg13_lv_pmos[ids] + @n.xdut.x6.nsg13_lv_pmos[ids]" in text
    assert "@n.xdut.x7.nsg13_lv_pmos[ids] @n.xdut.x8.nsg13_lv_pmos[ids]" in text.split("save v(q)")[1].split("\n")[0]
    assert text.index("let load_p_current") < text.index("wrdata out.txt v(q) load_n_current load_p_current")


def test_threshold_step_deck_spreads_the_alter_and_keeps_the_header_parameters():
    from measure import comparator_threshold_step

    template = ("adc_codes: title\n.include ../spice/sar_adc.spice\n.param m1_threshold_shift=0\n"
                ".param period=14n\n.control\nif m1_threshold_shift ne 0\n"
                "  alter @n.xadc.xcomp.xm1.nsg13_lv_nmos[delvto] = m1_threshold_shift\nend\n.endc\n.end\n")
    header = ".param vdd=1.2\n.param m1_threshold_shift=0.002\n"
    text = comparator_threshold_step.deck(template, "h.spice", "n.spice", header, EXTRACTED)
    assert "  alter @n.xadc.xcomp.x0.nsg13_lv_nmos[delvto] = m1_threshold_shift" in text
    assert "  alter @n.xadc.xcomp.x3.nsg13_lv_nmos[delvto] = m1_threshold_shift" in text
    assert "xm1" not in text
    assert ".param m1_threshold_shift=0\n" not in text and ".param period=14n" in text
    assert os.path.normpath(os.path.join(ROOT, "spice", "sar_adc.spice")) in text


def test_threshold_step_adds_the_kit_cells_that_the_logic_uses():
    from measure import comparator_threshold_step
    kit = ".subckt sg13g2_inv_1 Y A VDD VSS\nXP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n" \
          ".subckt sg13g2_nand3b_1 Y A_N B C VDD VSS\nXN0 Y A_N VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    logic = "xcell18 n50 n43 cycle_2 n37 vdd_logic 0 sg13g2_nand3b_1\nxcell2 a b vdd 0 sg13g2_inv_1\n"
    netlist = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    cells = comparator_threshold_step.kit_cells([logic, netlist], kit)
    assert "sg13g2_nand3b_1" in cells and "sg13g2_inv_1" not in cells


def test_threshold_step_fails_on_a_cell_the_kit_lacks():
    from measure import comparator_threshold_step
    from measure.waveforms import MeasureError
    with pytest.raises(MeasureError):
        comparator_threshold_step.kit_cells(["x1 a b vdd 0 sg13g2_nokit_1\n"], "")
