import math
import re
from pathlib import Path

import numpy as np
import pytest

from luar_quad import model

FREQUENCY = 2.44e9
ROOT = Path(__file__).resolve().parent.parent


# FUNDAMENTALS

def test_fundamental_of_a_sine_on_uneven_steps():
    rng = np.random.default_rng(5)
    time = np.cumsum(rng.uniform(2e-12, 6e-12, 8000))
    signal = 0.7 * np.cos(2 * np.pi * FREQUENCY * time - 0.4) + 0.1 * np.cos(6 * np.pi * FREQUENCY * time)
    phasor = model.fundamental(time, signal, FREQUENCY, 10.0)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=2e-3)


def test_fundamental_refuses_a_short_run():
    time = np.linspace(0, 1e-9, 500)
    with pytest.raises(model.BenchError, match="holds less than"):
        model.fundamental(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 10.0)


# PASSIVE PARTS

def test_fit_part_recovers_charge_and_loss():
    part = model.Part(1.0e-12, 5e-15, -2e-15, 2e-4, -1e-5)
    omega = 2 * math.pi * FREQUENCY
    points = []
    for amplitude in model.AMPLITUDES:
        conductance = part.g1 + 0.75 * part.g3 * amplitude ** 2
        points.append((amplitude, conductance + 1j * omega * part.capacitance(amplitude)))
    found = model.fit_part(points, FREQUENCY)
    assert found.values() == pytest.approx(part.values(), rel=1e-6)


def test_parts_add_and_scale():
    total = model.Part(1, 2, 3, 4, 5) + model.Part(1, 1, 1, 1, 1).scaled(2)
    assert total.values() == (3, 4, 5, 6, 7)
    assert (total - model.Part(3, 4, 5, 6, 7)).values() == (0, 0, 0, 0, 0)


# PAIR AND COUPLING

def _records(own_truth, coupling_truth, knee):
    """Driven-pair fundamentals that the model's own pair and coupling would draw."""
    omega = 2 * math.pi * FREQUENCY
    found = []
    for amplitude, offset in model.active_sets():
        v_i = amplitude + 0j
        v_q = amplitude * np.exp(-1j * math.radians(90 + offset))
        currents = []
        for own, other in ((v_i, v_q), (v_q, v_i)):
            own_terms, coupling = model._active_columns(own, other, knee)
            own_terms[1:4] = [1j * omega * column for column in own_terms[1:4]]
            currents.append(sum(value * column for value, column in zip(own_truth, own_terms))
                            + sum(value * column for value, column in zip(coupling_truth, coupling)))
        found.append((amplitude, offset, v_i, currents[0], v_q, currents[1]))
    return found


def test_fit_active_recovers_the_pair_and_coupling():
    # limit, pair c1, c3, c5, g1, g3
    own = [2e-3, 1e-13, -5e-14, 4e-14, -5e-4, 2e-4]
    # limit times couple_in at a^0, a^2, a^4, then couple_quad likewise
    coupling = [4e-4, -2e-4, 2e-5, -6e-4, 3e-4, -1e-5]
    found = model.fit_active(_records(own, coupling, 0.15), FREQUENCY, knees=[0.1, 0.15, 0.2])
    assert found.knee == pytest.approx(0.15)
    assert found.limit == pytest.approx(2e-3, rel=1e-6)
    assert found.couple_in == pytest.approx((0.2, -0.1, 0.01), rel=1e-4)
    assert found.couple_quad == pytest.approx((-0.3, 0.15, -0.005), rel=1e-4)
    assert found.pair.c1 == pytest.approx(1e-13, rel=1e-4)


# MODEL CARD

def _parameters():
    part = model.Part(1e-12, 1e-15, 0.0, 1e-4, 0.0)
    active = model.Active(2e-3, 0.1, (0.2, -0.1, 0.0), (-0.3, 0.1, 0.0), model.Part(1e-13), 0.0)
    levels = model.Levels(3e-9, 4.6, 25e-15, {})
    return model.Parameters(FREQUENCY, levels, {tune: part for tune in model.TUNES}, part.scaled(0.05),
                            part.scaled(0.05), part.scaled(0.0003), part.scaled(0.01), active)


def test_card_names_only_parameters_of_the_verilog_a_model():
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", (ROOT / "model" / "luar_quad.va").read_text()))
    names = {entry.split("=")[0] for entry in _parameters().card().split()}
    assert names <= declared
    assert {"band", "trim", "mismatch", "limit", "couple_in", "couple_quad"} <= names


def test_card_adds_the_tank_wire_as_a_differential_load():
    card = dict(entry.split("=") for entry in _parameters().card().split())
    # bank, trim at code 0, buffers, pair and half of each node's 25 fF
    assert float(card["fixed_c1"]) == pytest.approx(1e-12 + 5e-14 + 1e-14 + 1e-13 + 12.5e-15)


def test_describing_frequency_falls_with_band_code():
    parameters = _parameters()
    low, high = parameters.describing_frequency(1.0, band=7), parameters.describing_frequency(1.0, band=0)
    assert low < high


# HAND-WRITTEN LEVELS

def test_levels_read_the_coil_and_wire_loads():
    levels = model.levels()
    assert levels.coil == pytest.approx(3e-9)
    assert levels.coil_r == pytest.approx(4.6)
    assert levels.tank_wire == pytest.approx(25e-15)
    assert "cs_i" in levels.wires


def test_value_reads_spice_suffixes():
    assert model._value("25f") == pytest.approx(25e-15)
    assert model._value("1.5n") == pytest.approx(1.5e-9)
    assert model._value("2meg") == pytest.approx(2e6)
    with pytest.raises(model.BenchError):
        model._value("ten")


# MODEL'S OWN TRIM SEARCH

@pytest.mark.parametrize("offset, expected", [(0.0, 8), (3.2, 4), (-7.0, 15), (9.0, 0)])
def test_search_code_finds_the_smallest_error(offset, expected):
    code, error, _ = model.search_code(lambda code: 0.9 * (code - 8) + offset)
    assert code == expected
    assert abs(error) == min(abs(0.9 * (candidate - 8) + offset) for candidate in range(16))


def test_search_code_runs_few_codes():
    _, _, codes = model.search_code(lambda code: code - 5.4)
    assert len(codes) <= 7


# COMMON-SOURCE RESONATORS

def test_resonators_follow_the_macro_and_take_the_set_tag():
    lines = model.resonators("7")
    coils = [line for line in lines if line.startswith("xcsl_")]
    assert coils == ["xcsl_i7 cs_i7 csb_i7 0 lq_cs_inductor", "xcsl_q7 cs_q7 csb_q7 0 lq_cs_inductor"]
    bypass_i = [line for line in lines if line.startswith("xcsb_i")]
    bypass_q = [line for line in lines if line.startswith("xcsb_q")]
    assert len(bypass_i) == len(bypass_q) > 0
    assert all(line.split()[1:3] == ["csb_i7", "0"] for line in bypass_i)


def test_resonators_fail_without_a_coil(tmp_path, monkeypatch):
    levels = tmp_path / "luar_quad.spice"
    levels.write_text(".subckt luar_quad vdd vss\nxpair_i a b cs_i vdd vss lq_pair\n.ends\n")
    monkeypatch.setattr(model, "LEVELS", levels)
    with pytest.raises(model.BenchError, match="no common-source coil"):
        model.resonators("0")
