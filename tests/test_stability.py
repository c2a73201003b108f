import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import stability  # noqa: E402


def capacitors_of(path):
    return stability.capacitors(stability.subcircuits(path), path)


PORTS = "vdd vss pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off"

SCHEMATIC = """* blocks
.subckt pixel_sink d g s w=1u
Xn1 d g n1 s sg13_lv_nmos w={w} l=0.13u
Xn2 n1 g s s sg13_lv_nmos w={w} l=0.13u
.ends pixel_sink

.subckt photoreceptor_amp vdd vss pd vp vb_pr
Xn1 vp pd n1 vss sg13_lv_nmos w=0.15u l=0.13u
Xn2 n1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends photoreceptor_amp

.subckt diff_amp vdd vss vr vd vb_d vb_on
Xin vd vr vdd vdd sg13_lv_pmos w=0.15u l=10u
Xcas vd vb_on x vss sg13_lv_nmos w=4u l=2u
Xsink x vb_d vss pixel_sink w=6u
.ends diff_amp

.subckt comparator_on vdd vss vd cmp_on vb_on
Xin cmp_on vd vdd vdd sg13_lv_pmos
+ w=0.15u l=10u
Xsink cmp_on vb_on vss pixel_sink
.ends comparator_on

.subckt request_logic vdd vss cmp_on rst_n
Xn rst_n cmp_on vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends request_logic

.subckt pixel_core {PORTS}
Xpr vdd vss pd vp vb_pr photoreceptor_amp
Xamp vdd vss vr vd vb_d vb_on diff_amp
Xcon vdd vss vd cmp_on vb_on comparator_on
Xlogic vdd vss cmp_on rst_n request_logic
.ends pixel_core
""".replace("{PORTS}", PORTS)

LOOPS = {
    "photoreceptor": {"instances": {"xpr": "xp_amp", "xamp": "xp_amp2"},
                      "nets": {"pd": "p_pd", "vp": "p_vp", "vr": "p_vr", "vd": "p_vd"}},
    "amplifier": {"instances": {"xpr": "xd_pr", "xamp": "xd_amp", "xcon": "xd_on"},
                  "nets": {"pd": "d_pd", "vp": "d_vp", "vr": "d_vr", "vd": "d_vd", "cmp_on": "d_con"}},
}

# vd against vdd and vr against vr_b are nets whose names are prefixes of others
EXTRACTED = f"""* pixel_core, extracted
.subckt pixel_core {PORTS}
X0 vd vr vdd vdd sg13_lv_pmos w=0.15u l=10u
X1 xamp_x vb_d xamp_xsink_n1 vss sg13_lv_nmos w=6u l=0.13u
Cw0 vd vdd 2f
Cw1 vd vss 3e-15
Cw2 cmp_on vd 0.5f
Cw3 vr vss 4f
Cw4 vr_b vss 100f
Cw5 vdd vr_b 50f
Cw6 xamp_x vss 1.5f
Cw7 xamp_xsink_n1 xamp_x 0.25f
Cw8 pd vp 600a
Cw9 vp xlogic_rst_n 1f
Cw10 xlogic_rst_n vss 7f
.ends pixel_core
"""


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def loops(tmp_path):
    schematic = stability.subcircuits(write(tmp_path, SCHEMATIC, "pixel_core.sp"))
    return {name: stability.loop_nodes(schematic, loop) for name, loop in LOOPS.items()}


def femto(lumped):
    return {pair: round(value * 1e15, 6) for pair, value in lumped.items()}


def test_inner_nets_take_the_extracted_names(tmp_path):
    nodes = loops(tmp_path)
    assert nodes["amplifier"]["xamp_xsink_n1"] == "xd_amp.xsink.n1"
    assert nodes["amplifier"]["xamp_x"] == "xd_amp.x"
    assert nodes["amplifier"]["xcon_xsink_n1"] == "xd_on.xsink.n1"
    assert nodes["photoreceptor"]["xpr_n1"] == "xp_amp.n1"
    assert "xcon_xsink_n1" not in nodes["photoreceptor"]
    assert not any(net.startswith("xlogic") for net in nodes["amplifier"])


def test_extracted_capacitance_known_answer(tmp_path):
    nodes = loops(tmp_path)
    found = capacitors_of(write(tmp_path, EXTRACTED))
    assert femto(stability.loop_capacitors(found, nodes["amplifier"])) == {
        ("0", "d_vd"): 5.0, ("d_con", "d_vd"): 0.5, ("0", "d_vr"): 4.0, ("0", "xd_amp.x"): 1.5,
        ("xd_amp.x", "xd_amp.xsink.n1"): 0.25, ("d_pd", "d_vp"): 0.6, ("0", "d_vp"): 1.0}
    assert femto(stability.loop_capacitors(found, nodes["photoreceptor"])) == {
        ("0", "p_vd"): 5.5, ("0", "p_vr"): 4.0, ("0", "xp_amp2.x"): 1.5,
        ("xp_amp2.x", "xp_amp2.xsink.n1"): 0.25, ("p_pd", "p_vp"): 0.6, ("0", "p_vp"): 1.0}
    totals = stability.net_totals(found, ["vd", "vr", "vp", "pd", "cmp_on", "xamp_x"])
    assert {net: round(value * 1e15, 6) for net, value in totals.items()} == {
        "vd": 5.5, "vr": 4.0, "vp": 1.6, "pd": 0.6, "cmp_on": 0.5, "xamp_x": 1.75}


def test_net_named_as_a_prefix_adds_nothing(tmp_path):
    nodes = loops(tmp_path)
    text = EXTRACTED.replace("Cw0 vd vdd 2f", "Cw0 vdd vss 2f").replace("Cw3 vr vss 4f", "Cw3 vr_b vss 4f")
    found = capacitors_of(write(tmp_path, text))
    lumped = femto(stability.loop_capacitors(found, nodes["amplifier"]))
    assert lumped[("0", "d_vd")] == 3.0
    assert ("0", "d_vr") not in lumped
    assert not any("vr_b" in pair or "vdd" in pair for pair in lumped)


def test_schematic_adds_no_capacitance(tmp_path):
    schematic_path = write(tmp_path, SCHEMATIC, "pixel_core.sp")
    nodes = loops(tmp_path)
    found = capacitors_of(schematic_path)
    assert found == []
    assert all(stability.loop_capacitors(found, loop) == {} for loop in nodes.values())


def test_deck_places_capacitors_before_control(tmp_path):
    template = "Pixel loop stability\n.include $ROOT/benches/photodiode.sp\nvdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n"
    lumped = {"amplifier": {("0", "d_vd"): 5e-15, ("d_con", "d_vd"): 5e-16}}
    text = stability.deck(template, "cells.spice", "header.spice", "/root", [[".subckt blk a", ".ends"]], lumped)
    lines = text.splitlines()
    assert lines[:3] == ["Pixel loop stability", ".include header.spice", ".include cells.spice"]
    assert ".include /root/benches/photodiode.sp" in lines
    control = lines.index(".control")
    assert lines.index("cpar_amplifier_0 0 d_vd 5e-15") < control
    assert lines.index("cpar_amplifier_1 d_con d_vd 5e-16") < control
    assert lines.index(".subckt blk a") < lines.index("vdd vdd 0 {vdd}")


def test_deck_without_control_fails():
    with pytest.raises(stability.NetlistError, match="control"):
        stability.deck("Pixel loop stability\nvdd vdd 0 1\n.end\n", "cells.spice", "header.spice", "/root", [], {})


def test_blocks_come_from_the_netlist_where_it_has_them():
    schematic = stability.subcircuits(str(ROOT / stability.SCHEMATIC))
    extracted = {"pixel_core": {}, "bias_gen": {}}
    names = [block[0].split()[1] for block in stability.missing_blocks(schematic, extracted)]
    assert names == ["pixel_sink", "photoreceptor_amp", "photoreceptor_feedback", "follower", "coupling_caps",
                     "diff_amp", "reset_switch", "comparator_on", "comparator_off", "clamp_stack", "power_clamps"]
    assert stability.missing_blocks(schematic, schematic) == []


def test_project_loops_hold_the_named_nets():
    schematic = stability.subcircuits(str(ROOT / stability.SCHEMATIC))
    amplifier = stability.loop_nodes(schematic, stability.LOOPS["amplifier"])
    photoreceptor = stability.loop_nodes(schematic, stability.LOOPS["photoreceptor"])
    assert amplifier["vr"] == "d_vr" and photoreceptor["vp"] == "p_vp"
    assert amplifier["xrst_s1"] == "xd_switch.s1"
    assert amplifier["xpwr_xvp_n1"] == "xd_clamps.xvp.n1"
    assert photoreceptor["xamp_xsink_n3"] == "xp_amp2.xsink.n3"
    assert "cmp_on" not in photoreceptor and "xrst_s1" not in photoreceptor


def test_missing_file_fails(tmp_path):
    with pytest.raises(stability.NetlistError, match="no such file"):
        capacitors_of(str(tmp_path / "cells.spice"))


def test_netlist_without_pixel_core_fails(tmp_path):
    path = write(tmp_path, EXTRACTED.replace("pixel_core", "pixel_top"))
    with pytest.raises(stability.NetlistError, match="no .subckt pixel_core"):
        capacitors_of(path)


@pytest.mark.parametrize("line", ["Cw1 vd vss", "Cw1 vd vss 3ff2", "Cw1 vd vss -3f", "R0 vd vss 1k"])
def test_garbled_element_fails(tmp_path, line):
    path = write(tmp_path, EXTRACTED.replace("Cw1 vd vss 3e-15", line))
    with pytest.raises(stability.NetlistError):
        capacitors_of(path)


def test_unclosed_pixel_fails(tmp_path):
    path = write(tmp_path, EXTRACTED.replace(".ends pixel_core\n", ""))
    with pytest.raises(stability.NetlistError, match="never closed"):
        capacitors_of(path)


def test_figures_must_all_be_printed_as_numbers():
    output = "master_mv = 56.7\npr_phase_margin_deg = 52.7\ndiff_phase_margin_deg = 102.5\n"
    assert stability.figures(output) == {"master_mv": 56.7, "pr_phase_margin_deg": 52.7, "diff_phase_margin_deg": 102.5}
    for broken in (output.replace("52.7", "failed, bad operating point or no unity-gain crossing"),
                   output.replace("102.5", "nan"), output.replace("master_mv = 56.7\n", ""),
                   output + "master_mv = 56.7\n"):
        with pytest.raises(stability.NetlistError):
            stability.figures(broken)
