# ---------------------------------------------------------------------------
# test_core_fixture.py : fixture cells of the core bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import core  # noqa: E402
import runcache  # noqa: E402

EXTRACTED = """* pd_core, extracted by Magic
.subckt pd_core data_p data_n vcc vss
X0 vcc data_p vss rppd l=1.68u w=1u b=0
.ends pd_core
"""


def fixture_folder(tmp_path, names=core.FIXTURE):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n")
    return folder


def test_drawn_core_alone_gets_every_fixture_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    cells, added = core.bench_cells(netlist, tmp_path / "run", fixture_folder(tmp_path))
    assert added == core.FIXTURE
    defined = runcache.subcircuits(pathlib.Path(cells).read_text())
    assert set(defined) == {"pd_core", *core.FIXTURE}
    assert "X0 vcc data_p" in defined["pd_core"]


def test_cells_already_given_are_not_replaced(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED + ".subckt clk_buf a b\nR9 a b 5k\n.ends clk_buf\n")
    cells, added = core.bench_cells(netlist, tmp_path / "run", fixture_folder(tmp_path))
    assert "clk_buf" not in added and len(added) == len(core.FIXTURE) - 1
    text = pathlib.Path(cells).read_text()
    assert "R9 a b 5k" in text and text.count(".subckt clk_buf") == 1


def test_full_netlist_is_used_as_it_is(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED + "".join(f".subckt {name} a\n.ends {name}\n" for name in core.FIXTURE))
    cells, added = core.bench_cells(netlist, tmp_path / "run", tmp_path / "nowhere")
    assert cells == netlist and added == []


def test_missing_fixture_schematic_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(core.BenchError, match="vtoi"):
        core.bench_cells(netlist, tmp_path / "run", fixture_folder(tmp_path, [n for n in core.FIXTURE if n != "vtoi"]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        core.bench_cells(tmp_path / "absent.spice", tmp_path / "run", fixture_folder(tmp_path))
