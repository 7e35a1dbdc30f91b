import pytest

from luar_quad import merge
from luar_quad.merge import MergeError

EXTRACTED = """* cell, extracted by Magic
.subckt cell tank_p tank_n cs vss
X0 tank_p tank_n cs cs sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.15
X1 cs tank_n tank_p cs sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=10 w=4 l=0.15
X2 tank_n tank_p cs cs sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X4 tank_p vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 tank_p tank_n cs cs sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.3
C0 tank_p vss 1.5e-15
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_parallel_fingers_add_with_drain_and_source_swapped():
    merged = lines(merge.reduce(EXTRACTED))
    first = [line for line in merged if line.startswith("X0 ")][0]
    name, nodes, model, params = merge.parse(first)
    assert sorted([nodes[0], nodes[2]]) == ["cs", "tank_p"] and nodes[1] == "tank_n"
    assert float(params["w"]) == 8
    # X1 has cs as its drain: its source figures join the tank_p side
    by_node = {nodes[0]: (params["ad"], params["pd"]), nodes[2]: (params["as"], params["ps"])}
    assert by_node["tank_p"] == ("6", "14") and by_node["cs"] == ("5", "14")


def test_other_lengths_stay_apart_and_shorted_devices_go():
    merged = lines(merge.reduce(EXTRACTED))
    names = [line.split()[0] for line in merged if line.startswith("X")]
    assert "X6" in names and "X2" in names
    assert "X3" not in names and "X5" not in names and "X4" in names
    assert "C0 tank_p vss 1.5e-15" in merged and merged[-1] == ".ends"


def test_unreadable_number_fails():
    with pytest.raises(MergeError):
        merge.reduce(EXTRACTED.replace("w=4 l=0.3", "w=4 l=abc"))
