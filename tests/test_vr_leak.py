import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import vr_leak  # noqa: E402

PORTS = "vdd vss pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off"

HIERARCHICAL = f"""* pixel_core
.subckt stack d g s w=1u
Xn1 d g n1 s sg13_lv_nmos w={{w}} l=0.13u
Xn2 n1 g s s sg13_lv_nmos w={{w}} l=0.13u
.ends stack

.subckt amp vdd vss vr vd vb_d
Xin vd vr vdd vdd sg13_lv_pmos w=0.15u l=10u ; input
Xsink vd vb_d vss stack w=6u
.ends amp

.subckt switch vdd vss vr vd rst_n
Xs1 vd rst_n s1 vdd sg13_lv_pmos w=0.15u l=0.13u
Xs2 s1 rst_n vr vdd sg13_lv_pmos
+ w=0.15u l=0.13u
.ends switch

.subckt caps vss vsf vr vd
XC1 vsf vr cap_cmim w=2u l=2u m=48
XC2 vd vr cap_cmim w=2u l=2u m=3
Cw_vr vr vss 2f
.ends caps

.subckt pixel_core {PORTS}
Xcap vss vb_sf vr vd caps
Xamp vdd vss vr vd vb_d amp
Xrst vdd vss vr vd rst_n switch
Xref vr_b vb_on vss stack w=2u
Xtail vref vb_on vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pixel_core
"""

FLAT = f"""* extracted pixel_core
.subckt pixel_core {PORTS}
X0 vd vr vdd vdd sg13_lv_pmos w=1.5e-07 l=1e-05 as=0 ad=0
X1 xrst_s1 rst_n vr vdd sg13_lv_pmos w=1.5e-07 l=1.3e-07
X2 vd rst_n xrst_s1 vdd sg13_lv_pmos w=1.5e-07 l=1.3e-07
X3 vsf vr cap_cmim w=2e-06 l=2e-06 m=48
X4 vr_b vb_on vss vss sg13_lv_nmos w=5e-07 l=1.3e-07
C0 vr vss 3.1f
C1 vr_b vss 0.2f
.ends
"""


def devices(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    subckts = vr_leak.parse(str(path))
    everything = vr_leak.flatten(subckts)
    return subckts, everything, vr_leak.devices_on(everything)


def test_hierarchical_netlist_known_answer(tmp_path):
    _, everything, probed = devices(tmp_path, HIERARCHICAL)
    assert {device.path: device.role for device in probed} == {
        "xcap.xc1": "cap", "xcap.xc2": "cap", "xamp.xin": "gate", "xrst.xs2": "channel"}
    assert len(everything) == 10
    sink = next(device for device in everything if device.path == "xamp.xsink.xn1")
    assert sink.nets == ["vd", "vb_d", "xamp.xsink.n1", "vss"]
    assert sink.params["w"] == "{(6u)}"
    switch = next(device for device in probed if device.path == "xrst.xs2")
    assert switch.nets == ["xrst.s1", "rst_n", "vr", "vdd"]
    assert switch.params == {"w": "0.15u", "l": "0.13u"}


def test_flat_netlist_known_answer(tmp_path):
    _, _, probed = devices(tmp_path, FLAT)
    assert [(device.path, device.role) for device in probed] == [("x0", "gate"), ("x1", "channel"), ("x3", "cap")]


def test_net_named_as_a_prefix_is_not_vr(tmp_path):
    _, everything, probed = devices(tmp_path, HIERARCHICAL)
    assert not any(device.path.startswith(("xref", "xtail")) for device in probed)
    assert any(device.nets[0] == "vr_b" for device in everything)
    assert any(device.nets[0] == "vref" for device in everything)


def test_deck_probes_each_device_and_floats_the_switch_node(tmp_path):
    subckts, everything, probed = devices(tmp_path, HIERARCHICAL)
    text = vr_leak.deck(subckts, everything, probed, "header.spice", "cells.spice", "/root")
    lines = text.splitlines()
    assert sum(line.startswith("vprobe_") for line in lines) == len(probed) + 1
    assert "xcopy_3 float_0 vdd probe_3 vdd sg13_lv_pmos w=0.15u l=0.13u" in lines
    assert "xcopy_4 bal vdd float_0 vdd sg13_lv_pmos w=0.15u l=0.13u" in lines
    assert "xcopy_2 bal probe_2 vdd vdd sg13_lv_pmos w=0.15u l=10u" in lines
    assert "efollow_0 follow_0 0 xpix.vb_sf 0 1" not in lines
    assert "xpix vdd 0 pd 0 vdd vdd vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core" in lines
    assert "  let input_fa = device_2" in lines
    assert "  let switch_fa = device_3" in lines


def test_flat_deck_follows_inner_nets(tmp_path):
    subckts, everything, probed = devices(tmp_path, FLAT)
    text = vr_leak.deck(subckts, everything, probed, "header.spice", "cells.spice", "/root")
    assert "efollow_0 follow_0 0 xpix.vsf 0 1" in text.splitlines()
    assert "xcopy_3 bal vdd float_0 vdd sg13_lv_pmos w=1.5e-07 l=1.3e-07" in text.splitlines()


def test_nmos_switch_on_rst_is_copied_off(tmp_path):
    """A switch device on vd gated by rst, high in reset, sits with its gate low in the armed copy."""
    flat = FLAT.replace("X2 vd rst_n xrst_s1 vdd sg13_lv_pmos", "X2 vd rst xrst_s1 vss sg13_lv_nmos")
    subckts, everything, probed = devices(tmp_path, flat)
    lines = vr_leak.deck(subckts, everything, probed, "header.spice", "cells.spice", "/root").splitlines()
    assert "xcopy_3 bal 0 float_0 0 sg13_lv_nmos w=1.5e-07 l=1.3e-07" in lines
    assert not any("xpix.rst" in line for line in lines)


def test_missing_file_fails(tmp_path):
    with pytest.raises(vr_leak.NetlistError, match="no such file"):
        vr_leak.parse(str(tmp_path / "cells.spice"))


def test_netlist_without_pixel_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HIERARCHICAL.replace("pixel_core", "pixel_top"))
    with pytest.raises(vr_leak.NetlistError, match="no .subckt pixel_core"):
        vr_leak.flatten(vr_leak.parse(str(path)))


def test_netlist_without_vr_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace(" vr ", " vx "))
    with pytest.raises(vr_leak.NetlistError):
        vr_leak.devices_on(vr_leak.flatten(vr_leak.parse(str(path))))


@pytest.mark.parametrize("line", ["R0 vr vss 1meg", "X9 vr vss unknown_cell"])
def test_unreadable_element_on_vr_fails(tmp_path, line):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace("C0 vr vss 3.1f", line))
    with pytest.raises(vr_leak.NetlistError):
        vr_leak.flatten(vr_leak.parse(str(path)))


def test_unclosed_subckt_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace(".ends\n", ""))
    with pytest.raises(vr_leak.NetlistError, match="never closed"):
        vr_leak.parse(str(path))


def test_figures_must_all_be_printed_and_finite():
    names = ["vr_input_0c_fa", "vsg_balance_0c_mv"]
    assert vr_leak.figures("vr_input_0c_fa = 1.5e+02\nvsg_balance_0c_mv = 364\n", names) == {
        "vr_input_0c_fa": 150.0, "vsg_balance_0c_mv": 364.0}
    for output in ("vr_input_0c_fa = 150\n", "vr_input_0c_fa = nan\nvsg_balance_0c_mv = 364\n",
                   "vr_input_0c_fa = 1.2.3\nvsg_balance_0c_mv = 364\n"):
        with pytest.raises(vr_leak.NetlistError):
            vr_leak.figures(output, names)
