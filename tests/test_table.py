import json

import pytest

from luar_quad import table
from luar_quad.table import TableError

# Every test writes its files under pytest's tmp_path.

CELL = """** sch_path: /home/designer/luar_quad/xschem/lq_pair.sch
.subckt lq_pair tank_p tank_n cs vss
*.iopin tank_p
XM1 tank_p tank_n cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=10
XM2 tank_n tank_p cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=10
Cw cs vss 5f
.ends
"""

BENCH = """trimmed bench
.include ../build/xschem/lq_pair.spice
* tune steps 0.9, 0.2, 1.6 V
Vtune tune 0 pwl(0 0.9 120n 0.9 121n 0.2 240n 0.2 241n 1.6)
.end
"""


def _files(tmp_path, cell=CELL, bench=BENCH):
    (tmp_path / "lq_pair.spice").write_text(cell)
    (tmp_path / "trimmed.sp").write_text(bench)
    return [tmp_path / "lq_pair.spice", tmp_path / "trimmed.sp"]


def _digest(tmp_path, **texts):
    paths = _files(tmp_path, **texts)
    return table.digest(paths, decks=[paths[1]])


def test_digest_ignores_title_comments_and_spacing(tmp_path):
    reference = _digest(tmp_path)
    renamed = BENCH.replace("trimmed bench", "trimmed bench, search mode")
    assert _digest(tmp_path, bench=renamed) == reference
    assert _digest(tmp_path, bench=BENCH.replace("* tune steps", "*  tune is stepped")) == reference
    moved = CELL.replace("/home/designer/luar_quad", "/builds/clone")
    assert _digest(tmp_path, cell=moved) == reference
    spaced = CELL.replace("Cw cs vss 5f\n", "Cw cs vss 5f   \n\n   * wire load\n")
    assert _digest(tmp_path, cell=spaced) == reference


def test_digest_sees_instance_order_and_values(tmp_path):
    reference = _digest(tmp_path)
    lines = CELL.splitlines(keepends=True)
    swapped = "".join(lines[:3] + [lines[4], lines[3]] + lines[5:])
    assert swapped != CELL
    assert _digest(tmp_path, cell=swapped) != reference
    assert _digest(tmp_path, cell=CELL.replace("5f", "6f")) != reference
    assert _digest(tmp_path, bench=BENCH.replace("121n 0.2", "121n 0.25")) != reference

    paths = _files(tmp_path)
    assert table.digest(paths[::-1], decks=[paths[1]]) != reference


def test_digest_keeps_title_of_a_file_not_named_as_deck(tmp_path):
    paths = _files(tmp_path)
    reference = table.digest(paths)
    _files(tmp_path, bench=BENCH.replace("trimmed bench", "other bench"))
    assert table.digest(paths) != reference


def test_digest_missing_file(tmp_path):
    with pytest.raises(TableError, match="absent.spice: cannot read"):
        table.digest([tmp_path / "absent.spice"])


def test_save_load_lookup(tmp_path):
    path = tmp_path / "codes.json"
    seeds = {2: {"band": 4, "trim": 9, "worst_deg": 0.41}, 1: {"band": 3, "trim": 6, "worst_deg": 0.62}}
    table.save(path, "ab12", seeds)
    stored = json.loads(path.read_text())
    assert "make trim" in stored["comment"]
    assert list(stored["seeds"]) == ["1", "2"]

    loaded = table.load(path)
    assert table.lookup(loaded, 2, "ab12") == {"band": 4, "trim": 9, "worst_deg": 0.41}
    assert table.lookup(path, "1", "ab12")["trim"] == 6


def test_lookup_failures(tmp_path):
    path = tmp_path / "codes.json"
    table.save(path, "ab12", {1: {"band": 3, "trim": 6, "worst_deg": 0.62}})
    with pytest.raises(TableError, match="^stored trim codes were made for another netlist; run make trim$"):
        table.lookup(path, 1, "cd34")
    with pytest.raises(TableError, match="no stored trim code for seed 7; run make trim"):
        table.lookup(path, 7, "ab12")


def test_swapped_instances_fail_the_lookup(tmp_path):
    paths = _files(tmp_path)
    codes = tmp_path / "codes.json"
    table.save(codes, table.digest(paths, decks=[paths[1]]), {1: {"band": 4, "trim": 8, "worst_deg": 0.3}})
    assert table.lookup(codes, 1, table.digest(paths, decks=[paths[1]]))["trim"] == 8

    lines = CELL.splitlines(keepends=True)
    _files(tmp_path, cell="".join(lines[:3] + [lines[4], lines[3]] + lines[5:]))
    with pytest.raises(TableError, match="made for another netlist"):
        table.lookup(codes, 1, table.digest(paths, decks=[paths[1]]))


@pytest.mark.parametrize("text, problem", [
    ("{not json", "cannot read the trim code table"),
    ('{"seeds": {}}', "lacks 'digest' or 'seeds'"),
    ('[1, 2]', "lacks 'digest' or 'seeds'"),
])
def test_load_garbled(tmp_path, text, problem):
    path = tmp_path / "codes.json"
    path.write_text(text)
    with pytest.raises(TableError, match=problem):
        table.load(path)
    with pytest.raises(TableError, match="no stored trim codes; run make trim"):
        table.load(tmp_path / "absent.json")
