"""The benches' own ngspice measurements, run on ideal stand-in cells with hand-worked answers."""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests/cases/standin_cells.sp"

# stand-in values
GAIN = 1000.0
R_OUT = 100e3
C_OUT = 200e-15
R_F = 1e6
C_PD = 2e-12
A_POST = 2.5
DARK_NA = 0.1
THRESHOLD_V = 0.05
LAG = 5e-6
SERVO_GM = 1e-6
SERVO_C = 1e-9
SERVO_LEAK = 1e9
SERVO_R = 100e3


def run_bench(name, tmp_path, cells=STANDIN, edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    if edit is not None:
        text = edit(text)
    text = re.sub(r"^\.include (\S+)", lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)
    title, rest = text.split("\n", 1)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n.include {cells}\n{rest}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    return {key: float(value) for key, value in figures.items()}, result


def loop_gain(frequency):
    """Return ratio of the stand-in TIA's amplifier, worked by hand."""
    s = 2j * math.pi * frequency
    z_pd = 1 / (s * C_PD)
    to_input = z_pd / (z_pd + R_F)
    z_load = 1 / (s * C_OUT + 1 / (R_F + z_pd))
    return GAIN * to_input * z_load / (R_OUT + z_load)


def transimpedance(frequency, input_load=0.0):
    """Differential output over the photocurrent drawn from in, solved from the two node equations."""
    s = 2j * math.pi * frequency
    # unknowns v_in and v_out, with 1 A drawn out of in
    a11, a12, b1 = -(1 / R_F + s * C_PD + input_load), 1 / R_F, 1.0
    a21, a22, b2 = 1 / R_F - GAIN / R_OUT, -(1 / R_OUT + s * C_OUT + 1 / R_F), 0.0
    determinant = a11 * a22 - a12 * a21
    v_out = (a11 * b2 - a21 * b1) / determinant
    return A_POST * v_out


def crossing(function, target, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) - target) * (function(low) - target) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_loop_known_answer(tmp_path):
    figures, result = run_bench("loop", tmp_path)
    assert "pm_deg" in figures, result.stdout + result.stderr
    ugf = crossing(lambda f: abs(loop_gain(f)), 1.0, 1e3, 1e10)
    margin = 180 + math.degrees(cmath.phase(loop_gain(ugf)))
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["loop_dc_db"] == pytest.approx(20 * math.log10(abs(loop_gain(10e3))), abs=0.1)


def test_ac_known_answer(tmp_path):
    figures, result = run_bench("ac", tmp_path)
    assert "bw_mhz" in figures, result.stdout + result.stderr
    low = abs(transimpedance(10e3))
    bandwidth = crossing(lambda f: abs(transimpedance(f)), low / math.sqrt(2), 10e3, 1e9)
    assert figures["z_dbohm"] == pytest.approx(20 * math.log10(low), abs=0.02)
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.01)


def test_thresh_known_answer(tmp_path):
    figures, result = run_bench("thresh", tmp_path)
    assert "rise_na" in figures, result.stdout + result.stderr
    # The comparator switches where R_F * A_POST * (light + dark) reaches its threshold, and the output's
    # RC lag lets the 1 nA/us ramp run on for LAG * ln 2 before out crosses vdd/2.
    switch = THRESHOLD_V / (R_F * A_POST) * 1e9 - DARK_NA
    lag = LAG * math.log(2) * 1e6
    assert figures["rise_na"] == pytest.approx(switch + lag, abs=0.3)
    assert figures["fall_na"] == pytest.approx(switch - lag, abs=0.3)


def test_supply_known_answer(tmp_path):
    figures, result = run_bench("supply", tmp_path)
    assert "idd_ua" in figures, result.stdout + result.stderr
    # 60 kOhm across the rail behind 5 Ohm, and the 1 uA reference
    assert figures["idd_ua"] == pytest.approx(1.2 / (60e3 + 5) * 1e6 + 1.0, abs=0.01)


def servo_gain(frequency):
    """Return ratio of the stand-in servo: its leaky integrator into R_s, through the TIA with R_s on its input."""
    s = 2j * math.pi * frequency
    integrator = SERVO_GM * SERVO_LEAK / (1 + s * SERVO_LEAK * SERVO_C)
    return integrator * transimpedance(frequency, input_load=1 / SERVO_R) / A_POST / SERVO_R


def test_servo_known_answer(tmp_path):
    figures, result = run_bench("servo", tmp_path)
    assert "servo_pm_deg" in figures, result.stdout + result.stderr
    crossover = crossing(lambda f: abs(servo_gain(f)), 1.0, 10, 1e6)
    margin = 180 + math.degrees(cmath.phase(servo_gain(crossover)))
    assert figures["servo_fc_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert figures["servo_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["flicker_db"] == pytest.approx(20 * math.log10(abs(1 + servo_gain(100))), abs=0.1)
    assert abs(figures["servo_null_mv"]) < 0.01


def test_noise_adds_the_lights_shot_noise(tmp_path):
    def lit(ambient):
        return lambda text: text.replace(".param amb_en=0 ambient=0", f".param amb_en=1 ambient={ambient}")

    (tmp_path / "dark").mkdir()
    (tmp_path / "light").mkdir()
    dark, result = run_bench("noise", tmp_path / "dark", edit=lit("0"))
    assert "inoise_na" in dark, result.stdout + result.stderr
    light, result = run_bench("noise", tmp_path / "light", edit=lit("1u"))
    assert "inoise_na" in light, result.stdout + result.stderr
    # 2 q I over 1 kHz to 2 MHz, added in power to the chain's own noise
    shot = math.sqrt(2 * 1.602176634e-19 * 1e-6 * (2e6 - 1e3)) * 1e9
    assert math.sqrt(light["inoise_na"] ** 2 - dark["inoise_na"] ** 2) == pytest.approx(shot, rel=0.02)


def test_missing_cell_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(STANDIN.read_text().replace(".subckt follower", ".subckt follower_gone"))
    figures, _ = run_bench("ac", tmp_path, cells=broken)
    assert "bw_mhz" not in figures
