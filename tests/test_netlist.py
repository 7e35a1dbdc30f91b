import os
import re
import shutil
import subprocess

import pytest

from luar_quad import netlist
from luar_quad.netlist import NetlistError

# Every test writes its input files under pytest's tmp_path.

JUNCTIONS = """+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"""

HIERARCHY = f"""** sch_path: cell_pair.sch
.subckt cell_pair tank_p tank_n tail vss
*.PININFO tank_p:B tank_n:B tail:B vss:B
XM1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
{JUNCTIONS}
XM2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
{JUNCTIONS}
* lifted drain
XM3 node tank_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
{JUNCTIONS}
vlift node tank_p 1.5
.ends

.subckt cell_top vdd vss en out_p out_n
xinner out_p out_n tail vss cell_pair $ core
XMtail tail en 0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
{JUNCTIONS}
XMp out_p en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
{JUNCTIONS}
xcap out_p vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
.ends cell_top
"""

INSTANCE = "xdut vdd 0 en op on cell_top"

DEVICES = [
    ("xdut.xinner.xm1", "sky130_fd_pr__nfet_01v8", ["op", "on", "xdut.tail", "0"]),
    ("xdut.xinner.xm2", "sky130_fd_pr__nfet_01v8", ["on", "op", "xdut.tail", "0"]),
    ("xdut.xinner.xm3", "sky130_fd_pr__nfet_01v8", ["xdut.xinner.node", "op", "0", "0"]),
    ("xdut.xmtail", "sky130_fd_pr__nfet_01v8", ["xdut.tail", "en", "0", "0"]),
    ("xdut.xmp", "sky130_fd_pr__pfet_01v8", ["op", "en", "vdd", "vdd"]),
]

PAIRS = {frozenset(pair) for pair in [
    ("op", "on"), ("op", "xdut.tail"), ("op", "0"), ("on", "xdut.tail"), ("on", "0"), ("xdut.tail", "0"),
    ("xdut.xinner.node", "op"), ("xdut.xinner.node", "0"), ("xdut.tail", "en"), ("en", "0"),
    ("op", "en"), ("op", "vdd"), ("en", "vdd"),
]}


def _library(text=HIERARCHY):
    return netlist.subcircuits([text])


# CARDS AND SUBCIRCUITS

def test_cards_join_continuations_and_close_up_expressions():
    cards = netlist.cards(HIERARCHY)
    assert not any(card.startswith(("*", "+")) for card in cards)
    first = next(card for card in cards if card.startswith("xm1 "))
    assert first.startswith("xm1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ")
    assert "ad='int((nf+1)/2)*w/nf*0.29'" in first.split()
    assert "ps='2*int((nf+2)/2)*(w/nf+0.29)'" in first.split()
    assert first.endswith("mult=1 m=1")
    assert "xinner out_p out_n tail vss cell_pair" in cards


def test_continuation_cannot_open_the_text():
    with pytest.raises(NetlistError, match="continuation line opens the text"):
        netlist.cards("+ w=1\nr1 a b 1k\n")


def test_subcircuit_ports():
    library = _library()
    assert sorted(library) == ["cell_pair", "cell_top"]
    assert library["cell_pair"][0] == ["tank_p", "tank_n", "tail", "vss"]
    assert library["cell_top"][0] == ["vdd", "vss", "en", "out_p", "out_n"]
    assert len(library["cell_top"][1]) == 4


# FLATTENING

def test_flattened_devices():
    assert netlist.mosfets(INSTANCE, _library()) == DEVICES


def test_port_mapping():
    devices = {name: nodes for name, _, nodes in netlist.mosfets(INSTANCE, _library())}

    # out_p reaches cell_pair's tank_p through two levels, vss reaches ground.
    assert devices["xdut.xinner.xm1"][0] == "op"
    assert devices["xdut.xinner.xm1"][3] == "0"

    # Internal nets take the path of the instance that owns them.
    assert devices["xdut.xinner.xm1"][2] == devices["xdut.xmtail"][0] == "xdut.tail"
    assert devices["xdut.xinner.xm3"][0] == "xdut.xinner.node"


def test_port_count_mismatch():
    with pytest.raises(NetlistError, match="xdut gives 4 nodes to cell_top, which has 5 ports"):
        netlist.mosfets("xdut vdd 0 en op cell_top", _library())

    short = HIERARCHY.replace("xinner out_p out_n tail vss cell_pair", "xinner out_p out_n tail cell_pair")
    with pytest.raises(NetlistError, match="xdut.xinner gives 3 nodes to cell_pair, which has 4 ports"):
        netlist.mosfets(INSTANCE, _library(short))


def test_mosfet_needs_four_nodes():
    text = ".subckt cell a b c\nXM1 a b c sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"
    with pytest.raises(NetlistError, match="xdut.xm1 has 3 nodes, not four"):
        netlist.mosfets("xdut x y z cell", _library(text))


# STRESS CARDS

def test_stress_script():
    saves, control = netlist.stress_script(DEVICES)
    saved = [word for line in saves for word in line.split()[1:]]
    assert all(line.startswith(".save ") and len(line.split()) <= 9 for line in saves)
    assert sorted(saved) == ["v(en)", "v(on)", "v(op)", "v(vdd)", "v(xdut.tail)", "v(xdut.xinner.node)"]

    compared = [re.fullmatch(r"let pair_v = vecmax\(abs\((\S+) - (\S+)\)\)", line) for line in control]
    pairs = [frozenset(re.sub(r"^v\((.*)\)$", r"\1", vector) for vector in match.groups())
             for match in compared if match]
    assert len(pairs) == len(PAIRS)
    assert set(pairs) == PAIRS
    assert control[0] == "let peak_device_v = 0"
    assert control[-2] == 'echo "peak_device_v = $&peak_device_v"'


FAKE_DEVICES = """.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rd d s 1meg
rg g s 1meg
rb b s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rd d s 1meg
rg g s 1meg
rb b s 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
c1 c0 c1 1f
.ends
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_stress_script_in_ngspice(tmp_path):
    # Resistors stand in for the kit devices, so the run needs no models. The lifted
    # drain of xm3 sits 1.5 V above op, which peaks at 2.4 V, so xm3 sees 3.9 V to ground.
    (tmp_path / "cells.spice").write_text(HIERARCHY)
    saves, control = tmp_path / "cells.save", tmp_path / "cells.ctl"
    assert netlist.main([INSTANCE, str(tmp_path / "cells.spice"), "--saves", str(saves), "--control", str(control)]) == 0
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    (tmp_path / "deck.sp").write_text(f"""stress cards on a two-level hierarchy
{FAKE_DEVICES}.include cells.spice
.include cells.save
vdd vdd 0 1.8
ven en 0 pwl(0 0 1n 1.2)
vop op 0 sin(1.8 0.6 1g)
von on 0 sin(1.8 0.6 1g 0 0 180)
{INSTANCE}
.control
tran 10p 3n
.include cells.ctl
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*error", log), log
    peak = re.search(r"^peak_device_v = (\S+)$", log, re.M)
    assert peak, log
    assert float(peak[1]) == pytest.approx(3.9, abs=0.01)
    assert "peak device: xdut.xinner.xm3" in log


# COMMAND LINE

def test_main_writes_cards(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(HIERARCHY)
    saves, control = tmp_path / "stress" / "cells.save", tmp_path / "stress" / "cells.ctl"
    assert netlist.main([INSTANCE.upper(), str(cells), "--saves", str(saves), "--control", str(control)]) == 0
    expected_saves, expected_control = netlist.stress_script(DEVICES)
    assert saves.read_text() == "\n".join(expected_saves) + "\n"
    assert control.read_text() == "\n".join(expected_control) + "\n"


@pytest.mark.parametrize("text, instance, problem", [
    (".subckt cell a b\nr1 a b 1k\nxcap a b sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1\n.ends\n", "xdut p 0 cell",
     "no MOSFET under the instance"),
    (HIERARCHY, "xdut vdd 0 en op cell_top", "gives 4 nodes to cell_top"),
])
def test_main_fails(tmp_path, capsys, text, instance, problem):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    saves, control = tmp_path / "cells.save", tmp_path / "cells.ctl"
    assert netlist.main([instance, str(cells), "--saves", str(saves), "--control", str(control)]) != 0
    assert problem in capsys.readouterr().err
    assert not saves.exists() and not control.exists()


def test_main_missing_netlist(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    assert netlist.main([INSTANCE, str(missing), "--saves", str(tmp_path / "s"), "--control", str(tmp_path / "c")]) != 0
    assert "absent.spice" in capsys.readouterr().err
