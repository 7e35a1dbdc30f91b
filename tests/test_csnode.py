import math

import numpy as np
import pytest

from luar_quad import csnode
from luar_quad.csnode import CsNodeError

FREQUENCY = 2.43e9
OMEGA = 2 * np.pi * FREQUENCY


# FOURIER FIT

def test_fit_recovers_dc_and_harmonics_on_uneven_steps(signals):
    time = signals.uneven_time(30e-9, mean_step=5e-12)
    settling = 0.5 * np.exp(-time / 2e-9)
    signal = (0.9 + settling + 0.3 * np.sin(OMEGA * time) + 0.06 * np.cos(2 * OMEGA * time - math.radians(35))
              + 0.02 * np.cos(3 * OMEGA * time))
    found = csnode.fit(time, signal, FREQUENCY, time[-1] - 10e-9, time[-1])
    assert found.cycles == 24
    assert found.dc == pytest.approx(0.9, abs=1e-5)
    assert abs(found[2]) == pytest.approx(0.06, rel=1e-3)
    assert math.degrees(np.angle(found[2])) == pytest.approx(-35.0, abs=0.1)
    # sin(w t) is the phasor -j
    assert found[1] == pytest.approx(-0.3j, abs=1e-4)
    assert abs(found[3]) == pytest.approx(0.02, rel=1e-2)


@pytest.mark.parametrize("start, stop, problem", [
    (28.5e-9, 30e-9, "fewer than four cycles"),
    (20e-9, 31e-9, "not the window"),
])
def test_fit_refuses_a_short_or_uncovered_window(signals, start, stop, problem):
    time = signals.uneven_time(30e-9, mean_step=5e-12)
    with pytest.raises(CsNodeError, match=problem):
        csnode.fit(time, np.sin(OMEGA * time), FREQUENCY, start, stop)


def test_fit_refuses_a_value_that_is_not_a_number(signals):
    time = signals.uneven_time(30e-9, mean_step=5e-12)
    signal = np.sin(OMEGA * time)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(CsNodeError, match="finite"):
        csnode.fit(time, signal, FREQUENCY, time[-1] - 10e-9, time[-1])


# REFERENCE

@pytest.mark.parametrize("lag_deg", [0.0, 30.0, -50.0])
def test_cs_node_of_an_ideal_pair_reads_zero_and_a_delay_reads_negative(signals, lag_deg):
    time = signals.uneven_time(20e-9, mean_step=4e-12)
    tank = np.sin(OMEGA * time - math.radians(lag_deg))
    follower = np.abs(tank)
    delay = 10e-12
    late = np.abs(np.sin(OMEGA * (time - delay) - math.radians(lag_deg)))
    crossing = np.abs(np.cos(OMEGA * time - math.radians(lag_deg)))
    start, stop = time[-1] - 10e-9, time[-1]
    reference = csnode.reference(csnode.fit(time, tank, FREQUENCY, start, stop)[1])
    phase = {name: csnode.phase_deg(csnode.fit(time, value, FREQUENCY, start, stop)[2], reference)
             for name, value in (("follower", follower), ("late", late), ("crossing", crossing))}
    assert phase["follower"] == pytest.approx(0.0, abs=0.3)
    assert phase["late"] == pytest.approx(-math.degrees(2 * OMEGA * delay), abs=0.3)
    assert abs(phase["crossing"]) == pytest.approx(180.0, abs=0.3)


def test_reference_refuses_a_silent_tank():
    with pytest.raises(CsNodeError):
        csnode.reference(0j)


# DRIVEN SETS

def _set_columns(time, amplitude, number, cs_mv, couple_ua, couple_deg, drift=0.0):
    tank = amplitude * np.sin(OMEGA * time)
    # 2f0 phasor against the square of the tank: the reference of sin is -1
    grow = 1 + drift * time / time[-1]
    cs = 0.98 - 1e-3 * cs_mv * grow * np.cos(2 * OMEGA * time)
    couple = 1.94e-3 - 1e-6 * couple_ua * np.cos(2 * OMEGA * time + math.radians(couple_deg))
    tails = 1.99e-3 + 30e-6 * np.sin(2 * OMEGA * time)
    return {f"tank_i_{number}": tank, f"cs_i_{number}": cs, f"couple_{number}": couple, f"tails_{number}": tails}


def _write_sets(path, signals, drift=0.0, drop=None):
    time = signals.uneven_time(25e-9, mean_step=5e-12)
    columns = {"time": time}
    columns.update(_set_columns(time, 0.6, 1, 60.0, 800.0, -25.0, drift))
    columns.update(_set_columns(time, 1.3, 2, 20.0, 270.0, 40.0, drift))
    if drop:
        del columns[drop]
    return signals.write_wrdata(path, columns)


def test_driven_sets_read_each_set(tmp_path, signals):
    path = _write_sets(tmp_path / "cs_node.dat", signals)
    first, second = csnode.driven_sets(path, amplitudes=(0.6, 1.3))
    row = first.row()
    assert row["tank_v"] == pytest.approx(0.6, rel=1e-3)
    assert row["cs_mv"] == pytest.approx(60.0, rel=1e-3)
    assert row["cs_deg"] == pytest.approx(0.0, abs=0.2)
    assert row["couple_ua"] == pytest.approx(800.0, rel=1e-3)
    assert row["couple_psi_deg"] == pytest.approx(-25.0, abs=0.2)
    assert row["tails_psi_deg"] == pytest.approx(90.0, abs=0.2)
    assert row["core_dc_ma"] == pytest.approx(3.93, rel=1e-4)
    assert row["couple_i2_over_i0"] == pytest.approx(0.8 / 3.93, rel=1e-3)
    assert second.row()["couple_psi_deg"] == pytest.approx(40.0, abs=0.2)
    assert second.row()["cs_mv"] == pytest.approx(20.0, rel=1e-3)


def test_driven_sets_refuse_an_unsettled_run(tmp_path, signals):
    path = _write_sets(tmp_path / "cs_node.dat", signals, drift=0.2)
    with pytest.raises(CsNodeError, match="not settled"):
        csnode.driven_sets(path, amplitudes=(0.6, 1.3))


def test_driven_sets_refuse_a_missing_column(tmp_path, signals):
    path = _write_sets(tmp_path / "cs_node.dat", signals, drop="couple_2")
    with pytest.raises(CsNodeError, match="couple_2"):
        csnode.driven_sets(path, amplitudes=(0.6, 1.3))


# WIRING CAPACITORS

PAIR = """* lq_pair, extracted by Magic
.subckt lq_pair tank_p tank_n cs vdd vss
Cw0 cs tank_n 3.9e-14
Cw1 tank_p cs 3.8e-14
Cw2 cs vdd 4.7e-14
Cw3 tank_n tank_p 1.0e-14
Cw4 cs vss 2e-15
X0 cs tank_p tank_n cs sky130_fd_pr__nfet_01v8 ad=23.2 pd=171.6 as=20 ps=150 w=80 l=0.15
X1 tank_p tank_n cs cs sky130_fd_pr__nfet_01v8 ad=21 pd=160 as=22 ps=170 w=80 l=0.15
.ends lq_pair
"""

COUPLE = """.subckt lq_couple cs_i cs_q bias_c bias_v vdd vss
X69 cs_i gate_i sky130_fd_pr__cap_mim_m3_1 l=17 w=17
Cw16 cs_i gate_i 2.8e-14
Cw18 cs_i mid_i 8.5e-15
Cw20 vss cs_i 5.3e-15
Cw23 cs_q gate_q 2.8e-14
X6 cs_i cascode_gate mid_i mid_i sky130_fd_pr__nfet_01v8 ad=17.95 pd=117.18 as=16.5 ps=106.6 w=100 l=0.15
X7 cs_q cascode_gate mid_q mid_q sky130_fd_pr__nfet_01v8 ad=17.95 pd=117.18 as=16.5 ps=106.6 w=100 l=0.15
.ends lq_couple
"""

MACRO = """.subckt luar_quad vdd vss
cw_cs_i cs_i vss 15f
cw_cs_q cs_q vss 15f
.ends luar_quad
"""


def test_wiring_groups_and_sums():
    wires = csnode.cs_wires(PAIR, "lq_pair") + csnode.cs_wires(COUPLE, "lq_couple") + csnode.cs_wires(MACRO, "luar_quad")
    rows = dict(csnode.wiring_rows(wires))
    assert rows["pair, drain-to-cs strips"] == pytest.approx(77e-15)
    assert rows["pair, p-well to deep n-well"] == pytest.approx(47e-15)
    assert rows["pair, other wiring"] == pytest.approx(2e-15)
    assert rows["coupling pair, MIM plate fringe"] == pytest.approx(28e-15)
    assert rows["coupling pair, cascode drain wiring"] == pytest.approx(13.8e-15)
    assert rows["macro, wire load"] == pytest.approx(15e-15)
    assert len(rows) == 6


def test_table_shares_and_total():
    rows = [("a", 30e-15), ("b", 10e-15)]
    lines = csnode.table(rows, 40e-15, ([1e-3, 2e-3], 3e-3))
    assert lines[1].split()[-3:] == ["30.00", "75.0%", "1.000"]
    assert lines[-1].split() == ["total", "40.00", "100.0%", "3.000"]
    with pytest.raises(CsNodeError):
        csnode.table(rows, 0.0)


@pytest.mark.parametrize("rows", [[("a", 3e-15), ("b", 7e-15)], [("b", 7e-15), ("a", 3e-15)]])
def test_largest_in_either_order(rows):
    assert csnode.largest(rows) == ("b", 7e-15)


@pytest.mark.parametrize("line, problem", [
    ("Cw9 cs vdd", "cannot read"),
    ("Cw9 cs vdd 4.7x-14", "cannot read the value"),
])
def test_garbled_capacitor_fails(line, problem):
    with pytest.raises(CsNodeError, match=problem):
        csnode.cs_wires(PAIR.replace("Cw2 cs vdd 4.7e-14", line), "lq_pair")


def test_missing_cell_or_wiring_fails():
    with pytest.raises(CsNodeError, match="no .subckt"):
        csnode.cs_wires(PAIR, "lq_couple")
    with pytest.raises(CsNodeError, match="no capacitor"):
        csnode.cs_wires(MACRO.replace("cw_cs_i cs_i", "cw_cs_x cs_x"), "luar_quad")


def test_spice_numbers():
    assert csnode.spice_number("15f") == pytest.approx(15e-15)
    assert csnode.spice_number("3.90555e-14") == pytest.approx(3.90555e-14)
    assert csnode.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(CsNodeError):
        csnode.spice_number("f15")


# SCRATCH EDITS

def _card(lines, name):
    return [line for line in lines if line.startswith(f"{name} ")][0]


def test_junctions_follow_the_terminal_on_cs():
    lines = csnode.subcircuit(PAIR, "lq_pair")
    near = csnode.zero_junctions(lines, "cs", near=True)
    far = csnode.zero_junctions(lines, "cs", near=False)
    # X0 has cs as its drain, X1 as its source
    assert "ad=0 pd=0 as=20 ps=150" in _card(near, "X0")
    assert "ad=21 pd=160 as=0 ps=0" in _card(near, "X1")
    assert "ad=23.2 pd=171.6 as=0 ps=0" in _card(far, "X0")
    assert "ad=0 pd=0 as=22 ps=170" in _card(far, "X1")


def test_probe_and_decoupling_touch_only_cs_i():
    lines = csnode.add_probe(csnode.subcircuit(COUPLE, "lq_couple"), "cs_i")
    assert _card(lines, "X6").startswith("X6 probe_cs_i cascode_gate mid_i mid_i ")
    assert _card(lines, "X7").startswith("X7 cs_q ")
    assert "vprobe_cs_i cs_i probe_cs_i 0" in lines and lines[-1] == ".ends lq_couple"
    free = csnode.decouple(lines, "probe_cs_i")
    assert _card(free, "X6").startswith("X6 free_probe_cs_i ")
    assert "lfree_probe_cs_i probe_cs_i free_probe_cs_i 1k" in free
    kept = csnode.remove_mim(lines, "cs_i")
    assert not any(line.startswith("X69 ") for line in kept)
    wired = csnode.remove_wiring(lines, "lq_couple", "cascode drain wiring")
    assert [line.split()[0] for line in wired if line.startswith("Cw")] == ["Cw16", "Cw23"]


def test_edits_without_a_target_fail():
    lines = csnode.subcircuit(COUPLE, "lq_couple")
    with pytest.raises(CsNodeError, match="no MOSFET"):
        csnode.add_probe(lines, "bias_v")
    with pytest.raises(CsNodeError, match="no MIM"):
        csnode.remove_mim(lines, "cs_q_missing")
    with pytest.raises(CsNodeError, match="no p-well"):
        csnode.remove_wiring(lines, "lq_pair", "p-well to deep n-well")


# TERMS OF THE ADMITTANCE

def test_terms_split_devices_from_junctions_and_close_each_block():
    wires = (csnode.cs_wires(PAIR, "lq_pair") + csnode.cs_wires(COUPLE, "lq_couple")
             + [csnode.Wire("lq_tails", "Cw11", "tail_i", 18e-15, "cascode drain wiring")])
    plan = csnode.runs(wires)
    full = 10 + 100j
    change = {key: 0j for key in plan}
    change.update({"lq_pair_wiring0": 7j, "lq_pair_near": 1j, "lq_pair_far": 5j, "lq_pair_device": 2 + 20j,
                   "lq_pair_all": 2 + 40j, "lq_couple_mim": 3j, "lq_couple_all": 10j, "lq_tails_all": 4j,
                   "luar_quad_wire": 1.5j})
    rows, blocks = csnode.terms(full, {key: full - value for key, value in change.items()}, plan)
    rows = dict(rows)
    assert rows["pair, gate-source and channel"] == pytest.approx(2 + 14j)
    assert rows["pair, interaction of its terms"] == pytest.approx(40j - 7j - 1j - 5j - (2 + 14j) + 2)
    assert rows["coupling pair, interaction of its terms"] == pytest.approx(7j)
    assert rows["between the blocks"] == pytest.approx(full - (2 + 40j) - 10j - 4j - 1.5j)
    assert sum(value for name, value in blocks) == pytest.approx(full)
    del change["lq_tails_all"]
    with pytest.raises(CsNodeError, match="lq_tails_all"):
        csnode.terms(full, {key: full - value for key, value in change.items()}, plan)
