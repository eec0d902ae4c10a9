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


def test_deck_reads_each_held_device_dark_lit_and_cancelling(tmp_path):
    text = headroom.deck(tmp_path / "header.spice", tmp_path / "cells.spice", found(), 1.08)
    assert "let vds = @n.xdut.xcore.x1.nsg13_lv_nmos[vds]" in text
    assert "let vdss = @n.xdut.xcmp.xinput_p.nsg13_lv_pmos[vdss]" in text
    assert text.count('echo "dark:') == 4
    assert text.count('echo "lit:') == 3
    assert text.count('echo "ambient:') == 4
    assert "alter ilight dc=2.5e-08" in text
    assert "alter ilight dc=1e-06" in text
    assert text.index("alter vamb dc=1.08") > text.index('echo "lit:')


def test_deck_skips_the_idle_canceller_pair(tmp_path):
    netlist = NETLIST.replace(".subckt chain vdd vss in out bias\n", ".subckt chain vdd vss in out bias\n"
                              "xamb vdd vss in out bias canceller\n") + """\
.subckt canceller vdd vss a b bias
xpair_ap a b source vss sg13_lv_nmos w=8u l=8u
xpair_bp a bias source vss sg13_lv_nmos w=1u l=2u
.ends canceller
"""
    devices = headroom.devices(headroom.read_subcircuits(netlist), "chain")
    text = headroom.deck(tmp_path / "header.spice", tmp_path / "cells.spice", devices, 1.2)
    assert 'echo "dark:xamb.xpair_bp' in text and 'echo "ambient:xamb.xpair_ap' in text
    assert 'echo "dark:xamb.xpair_ap' not in text and 'echo "ambient:xamb.xpair_bp' not in text


def test_missing_subcircuit_fails():
    with pytest.raises(headroom.HeadroomError, match="no subcircuit amp"):
        headroom.devices(headroom.read_subcircuits(NETLIST.replace(".subckt amp", ".subckt other")), "chain")


def margins(values):
    return headroom.margins(0.1, values)


def test_margin_known_answer():
    # 4 UT floor on the tail, Vdsat on the PMOS source (negative signs), 50 mV guard on both
    result = margins({"dark:tail": [0.2, 0.05], "dark:source": [-0.3, -0.18], "lit:tail": [0.26, 0.05],
                      "ambient:source": [-0.4, -0.18]})
    assert result["dark"][0] == pytest.approx(0.05)
    assert result["dark"][1] == "tail"
    assert result["lit"][0] == pytest.approx(0.11)
    assert result["ambient"][0] == pytest.approx(0.17)


def test_margin_takes_the_worst_in_either_order():
    first = margins({"dark:a": [0.40, 0.1], "dark:b": [0.18, 0.1], "lit:a": [0.3, 0.1], "ambient:a": [0.3, 0.1]})
    second = margins({"dark:a": [0.18, 0.1], "dark:b": [0.40, 0.1], "lit:a": [0.3, 0.1], "ambient:a": [0.3, 0.1]})
    assert first["dark"][0] == pytest.approx(0.03)
    assert second["dark"][0] == pytest.approx(0.03)
    assert (first["dark"][1], second["dark"][1]) == ("b", "a")


def test_triode_is_negative():
    values = {"dark:cascode": [0.05, 0.12], "lit:cascode": [0.05, 0.12], "ambient:cascode": [0.05, 0.12]}
    assert margins(values)["dark"][0] == pytest.approx(-0.12)


def test_missing_lit_run_fails():
    with pytest.raises(headroom.HeadroomError, match="no lit device"):
        margins({"dark:a": [0.3, 0.1], "ambient:a": [0.3, 0.1]})


def test_canceller_margin_reads_its_own_devices_with_light():
    values = {"dark:xamb.xtail": [0.15, 0.1], "ambient:xamb.xtail": [0.4, 0.1], "ambient:xamb.xsource": [-0.2, -0.14],
              "ambient:xcore.x3": [0.12, 0.1]}
    margin, worst = headroom.canceller_margin(0.1, values)
    assert margin == pytest.approx(0.01)
    assert worst == "xamb.xsource"


def test_canceller_margin_without_its_devices_fails():
    with pytest.raises(headroom.HeadroomError, match="no canceller device"):
        headroom.canceller_margin(0.1, {"ambient:xcore.x3": [0.3, 0.1]})


def test_missing_ambient_run_fails():
    with pytest.raises(headroom.HeadroomError, match="no ambient device"):
        margins({"dark:a": [0.3, 0.1], "lit:a": [0.3, 0.1]})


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


def test_script_with_a_garbled_supply_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2V")
    result = subprocess.run([sys.executable, str(ROOT / "benches/headroom.py")], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not a number" in result.stderr
