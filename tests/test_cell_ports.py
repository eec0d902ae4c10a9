import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import cell_ports  # noqa: E402
import klayout.db as db  # noqa: E402


def write_cell(path, name, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal1_label = layout.layer(8, 25)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    for index, text in enumerate(texts):
        cell.shapes(metal1_label).insert(db.Text(text, db.Trans(100 * index, 100)))
    layout.write(str(path))


def write_netlist(path, line):
    path.write_text(f"* cell\n{line}\nm1 a b c d nmos\n.ends\n")


def test_every_port_labelled_passes(tmp_path):
    write_cell(tmp_path / "amp.gds", "amp", ["in", "OUT", "vdd", "vss"])
    write_netlist(tmp_path / "amp.sp", ".subckt amp in out\n+ vdd vss w=1")
    assert cell_ports.check(tmp_path / "amp.gds", None, tmp_path / "amp.sp") == ["in", "out", "vdd", "vss"]


def test_missing_label_fails(tmp_path):
    write_cell(tmp_path / "amp.gds", "amp", ["in", "vdd", "vss"])
    write_netlist(tmp_path / "amp.sp", ".subckt amp in out vdd vss")
    with pytest.raises(cell_ports.PortError, match="no label for port out"):
        cell_ports.check(tmp_path / "amp.gds", "amp", tmp_path / "amp.sp")


def test_other_cell_fails(tmp_path):
    write_cell(tmp_path / "amp.gds", "amp", ["in", "out"])
    write_netlist(tmp_path / "amp.sp", ".subckt buffer in out")
    with pytest.raises(cell_ports.PortError, match="no subcircuit amp"):
        cell_ports.check(tmp_path / "amp.gds", "amp", tmp_path / "amp.sp")


def test_missing_netlist_fails(tmp_path):
    write_cell(tmp_path / "amp.gds", "amp", ["in"])
    with pytest.raises(cell_ports.PortError, match="missing"):
        cell_ports.check(tmp_path / "amp.gds", "amp", tmp_path / "gone.sp")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "amp.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    write_netlist(tmp_path / "amp.sp", ".subckt amp in")
    with pytest.raises(cell_ports.PortError):
        cell_ports.check(tmp_path / "amp.gds", "amp", tmp_path / "amp.sp")
