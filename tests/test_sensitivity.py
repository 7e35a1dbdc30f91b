import math

import pytest

from luar_quad import sensitivity
from luar_quad.sensitivity import SensitivityError

CELL = """** sch_path: lq_demo.sch
.subckt lq_demo a b c vss
XM1 a b c vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 b a c vss sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 mult=1 m=1
XMU a b a vss sky130_fd_pr__nfet_01v8 L=unit_l W=unit_w nf=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 m=1
.param unit_w=0.42 unit_l=0.22
.ends
"""


def _lines(copy):
    return copy.split("\n")


def test_nfet_gate_offset():
    copy, sigma = sensitivity.offset_copy(CELL, "lq_demo", "XM1")
    assert copy.startswith(".subckt lq_demo_offset a b c vss")
    assert sigma == f"{3.36 / math.sqrt(30 * 0.15):.3f} mV"
    lines = _lines(copy)
    assert lines[1].startswith("XM1 a b_offset c vss sky130_fd_pr__nfet_01v8")
    assert "pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1" in lines[1]
    assert lines[2] == f"VXM1_offset b_offset b dc {3.36e-3 / math.sqrt(4.5):.6g}"
    # the other devices are untouched
    assert "XM2 b a c vss" in copy and "XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29" in copy


def test_pfet_uses_its_own_coefficient():
    _, sigma = sensitivity.offset_copy(CELL, "lq_demo", "XM2")
    assert sigma == f"{5.86 / math.sqrt(8 * 0.5):.3f} mV"


def test_sizes_through_subcircuit_parameters():
    _, sigma = sensitivity.offset_copy(CELL, "lq_demo", "XMU")
    assert sigma == f"{3.36 / math.sqrt(0.42 * 0.22):.3f} mV"


def test_mim_widened_by_its_sigma():
    copy, sigma = sensitivity.offset_copy(CELL, "lq_demo", "XC1")
    relative = 0.0047 / 29
    assert sigma == f"{relative * 100:.4f} %"
    assert f"XC1 a vss sky130_fd_pr__cap_mim_m3_1 W={29 * (1 + relative):.9g} L=29" in copy


@pytest.mark.parametrize("cell, device, problem", [
    ("lq_other", "XM1", "no .subckt lq_other"),
    ("lq_demo", "XM9", "no device XM9"),
])
def test_missing_cell_or_device(cell, device, problem):
    with pytest.raises(SensitivityError, match=problem):
        sensitivity.offset_copy(CELL, cell, device)


def test_unknown_parameter_fails():
    with pytest.raises(SensitivityError, match="no .param unit_w"):
        sensitivity.offset_copy(CELL.replace(".param unit_w=0.42 unit_l=0.22", ""), "lq_demo", "XMU")


def test_retarget_one_instance():
    macro = "xpair_i tank_ip tank_in cs_i vss lq_pair\nxpair_q tank_qp tank_qn cs_q vss lq_pair\n"
    moved = sensitivity.retarget(macro, "xpair_i", "lq_pair")
    assert moved == "xpair_i tank_ip tank_in cs_i vss lq_pair_offset\nxpair_q tank_qp tank_qn cs_q vss lq_pair\n"
    with pytest.raises(SensitivityError, match="no instance xpair_x"):
        sensitivity.retarget(macro, "xpair_x", "lq_pair")


def test_table_scales_by_count():
    group = sensitivity.Group("demo", "lq_demo", "lq_demo", "xdemo", "XM1", 4)
    nominal = {"tank_error_deg": 0.1, "output_error_deg": 0.2, "imbalance_db": 0.001}
    moved = {"tank_error_deg": -0.2, "output_error_deg": 0.6, "imbalance_db": 0.011}
    (row,) = sensitivity.table([(group, ("1 mV", moved))], nominal)
    assert row[2:] == pytest.approx((-0.3, 0.4, 0.01, 0.6, 0.8, 0.02))
