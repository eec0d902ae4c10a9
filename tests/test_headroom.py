import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import headroom  # noqa: E402

# a chain of two cells, one drawn flat with renamed fingers, with a diode, a dummy and a rail device
NETLIST = """\
.subckt amp vdd vss in out bias
X0 out in tail vss sg13_lv_nmos w=2u l=1u
X1 tail in out vss sg13_lv_nmos
+ w=2u l=1u
X2 vss vss vss vss sg13_lv_nmos w=1u l=1u
xsink tail bias vss vss sg13_lv_nmos w=2u l=4u ; tail
.ends amp
.subckt comparator vdd vss inp out pb
xload_diode first first vss vss sg13_lv_nmos w=1u l=1u
xinput_p first inp source vdd sg13_lv_pmos w=4u l=1u
xinv_n out first vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends comparator
.subckt chain vdd vss in out bias
xcore vdd vss in mid bias amp
xcmp vdd vss mid out bias comparator
.ends chain
"""


def found():
    return headroom.devices(headroom.read_subcircuits(NETLIST), "chain")


def test_walk_names_every_device_with_its_nets():
    devices = {name: rest for name, *rest in found()}
    assert devices["xcore.x0"] == ["sg13_lv_nmos", "mid", "in", "xcore.tail"]
    assert devices["xcore.x1"] == ["sg13_lv_nmos", "xcore.tail", "in", "mid"]
    assert devices["xcmp.xinput_p"] == ["sg13_lv_pmos", "xcmp.first", "mid", "xcmp.source"]
    assert len(devices) == 7


def test_held_leaves_out_diodes_dummies_and_rail_devices():
    assert [name for name, _ in headroom.held(found())] == ["xcore.x0", "xcore.x1", "xcore.xsink", "xcmp.xinput_p"]


def test_deck_reads_each_held_device_dark_and_lit(tmp_path):
    text = headroom.deck(tmp_path / "header.spice", tmp_path / "cells.spice", found())
    assert "let vds = @n.xdut.xchain.xcore.x1.nsg13_lv_nmos[vds]" in text
    assert "let vdss = @n.xdut.xchain.xcmp.xinput_p.nsg13_lv_pmos[vdss]" in text
    assert text.count('echo "dark:') == 4
    assert text.count('echo "lit:') == 3
    assert "alter ilight dc=2.5e-08" in text


def test_missing_subcircuit_fails():
    with pytest.raises(headroom.HeadroomError, match="no subcircuit amp"):
        headroom.devices(headroom.read_subcircuits(NETLIST.replace(".subckt amp", ".subckt other")), "chain")


def margins(values):
    return headroom.margins(0.1, values)


def test_margin_known_answer():
    # 4 UT floor on the tail, Vdsat on the PMOS source (negative signs), 50 mV guard on both
    result = margins({"dark:tail": [0.2, 0.05], "dark:source": [-0.3, -0.18], "lit:tail": [0.26, 0.05]})
    assert result["dark"][0] == pytest.approx(0.05)
    assert result["dark"][1] == "tail"
    assert result["lit"][0] == pytest.approx(0.11)


def test_margin_takes_the_worst_in_either_order():
    first = margins({"dark:a": [0.40, 0.1], "dark:b": [0.18, 0.1], "lit:a": [0.3, 0.1]})
    second = margins({"dark:a": [0.18, 0.1], "dark:b": [0.40, 0.1], "lit:a": [0.3, 0.1]})
    assert first["dark"][0] == pytest.approx(0.03)
    assert second["dark"][0] == pytest.approx(0.03)
    assert (first["dark"][1], second["dark"][1]) == ("b", "a")


def test_triode_is_negative():
    assert margins({"dark:cascode": [0.05, 0.12], "lit:cascode": [0.05, 0.12]})["dark"][0] == pytest.approx(-0.12)


def test_missing_lit_run_fails():
    with pytest.raises(headroom.HeadroomError, match="no lit device"):
        margins({"dark:a": [0.3, 0.1]})


def test_read_results(tmp_path):
    (tmp_path / "headroom.dat").write_text("four_ut 0.1049\ndark:xcore.x3 0.2 0.1\nlit:xcmp.xtail_p -0.3 -0.1\n")
    four_ut, values = headroom.read_headroom(tmp_path / "headroom.dat")
    assert four_ut == pytest.approx(0.1049)
    assert values["lit:xcmp.xtail_p"] == [-0.3, -0.1]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("dark:xcore.x3 0.2 0.1\n", "4 UT"),
    ("four_ut 0.1049\n", "no device"),
    ("four_ut 0.1049\ndark:xcore.x3 0.2\n", "cannot read"),
    ("four_ut 0.1049\ndark:xcore.x3 0.2 oops\n", "not a number"),
    ("four_ut 1.04\ndark:xcore.x3 0.2 0.1\n", "4 UT"),
])
def test_garbled_results_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "headroom.dat").write_text(text)
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.read_headroom(tmp_path / "headroom.dat")


def test_script_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/headroom.py")], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
