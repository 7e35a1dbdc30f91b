import re

import pytest

from luar_quad import bench


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")


def _last(text, name):
    values = re.findall(rf"(?m)^\.param .*\b{name}=(\S+)", text)
    assert values, f"no .param {name}"
    return values[-1]


def test_command_decks_make_one_run(environment):
    text = bench.deck({"band_code": 3, "t_stop": "115n"})
    assert _last(text, "pullin_run") == "0"
    assert _last(text, "band_code") == "3"
    assert _last(text, "vdd") == "1.7"
    assert text.index(".param pullin_run=1") < text.rindex(".param pullin_run=0")


def test_pullin_run_can_be_asked_for(environment):
    assert _last(bench.deck({"pullin_run": 1}), "pullin_run") == "1"


def test_template_pullin_run():
    # the second run starts near in phase, writes its own file and watches device stress
    text = bench.TEMPLATE.read_text()
    assert _last(text, "pullin_run") == "1"
    block = re.search(r"(?ms)^if pullin_run > 0\n(.*?)^end\n\.endc", text)
    assert block, "no pull-in block at the end of the control block"
    body = block[1]
    assert "let draw_qp = draw_ip" in body and "let draw_qn = draw_in" in body
    assert "times + pullin_delay" in body
    assert re.search(r"(?m)^\s*tran 2p \$&t_pullin\b", body)
    assert re.search(r"(?m)^\s*wrdata pullin\.dat tank_ip tank_in tank_qp tank_qn out_ip", body)
    assert "luar_quad.ctl" in body
    assert re.search(r"(?m)^\.param pullin_run=1 t_pullin=300n pullin_delay=11\.4f$", text)
