"""Tests of the model's equations and of its reading of the block runs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import receiver  # noqa: E402
import sims  # noqa: E402

CASES = ROOT / "tests/cases/model"


# transfer functions

def test_one_pole_fit_recovers_gain_and_pole():
    frequency = np.geomspace(1e3, 1e8, 101)
    gain, pole = receiver.fit_one_pole(frequency, receiver.one_pole(frequency, 2.5, 25e6))
    assert gain == pytest.approx(2.5, rel=1e-6)
    assert pole == pytest.approx(25e6, rel=1e-6)


def test_one_pole_is_down_3_db_at_its_pole():
    assert abs(receiver.one_pole(np.array([1e6]), 1.0, 1e6))[0] == pytest.approx(2**-0.5, rel=1e-9)


def test_two_pole_fit_recovers_natural_frequency_and_q():
    frequency = np.geomspace(1e3, 1e7, 81)
    gain, natural, quality = receiver.fit_two_pole(frequency, receiver.two_pole(frequency, 9e5, 2.5e6, 0.9))
    assert (gain, natural, quality) == pytest.approx((9e5, 2.5e6, 0.9), rel=1e-6)


# noise

def test_white_noise_over_a_known_band():
    frequency = np.geomspace(1e3, 1e7, 50)
    density = np.full_like(frequency, 4e-26)
    assert receiver.band_rms(frequency, density, 1e3, 2e6) == pytest.approx(np.sqrt(4e-26 * (2e6 - 1e3)), rel=1e-6)


def test_flicker_noise_over_a_known_band():
    frequency = np.geomspace(1e3, 1e7, 50)
    assert receiver.band_rms(frequency, 1e-20 / frequency, 1e3, 1e6) == pytest.approx(
        np.sqrt(1e-20 * np.log(1e3)), rel=1e-5)


def test_band_outside_the_points_fails():
    frequency = np.geomspace(1e3, 1e6, 10)
    with pytest.raises(receiver.ModelError):
        receiver.band_rms(frequency, np.ones_like(frequency), 1e3, 2e6)


def test_shaped_noise_has_the_density_asked_for():
    rate = 40e6
    samples = receiver.shaped_noise(np.random.default_rng(5), 2**20, rate, lambda f: np.full_like(f, 1e-26))
    assert samples.var() == pytest.approx(1e-26 * rate / 2, rel=0.02)


def test_resistor_thermal_noise_in_the_model():
    model = receiver.NoiseModel(
        kelvin=300, r_f=1e6, c_in=0.0, pair=receiver.DeviceNoise(0, 0, 1e-4),
        sources=receiver.DeviceNoise(0, 0, 1), mirror=receiver.DeviceNoise(0, 0, 1),
        postamp=receiver.DeviceNoise(0, 0, 1), r_vref_tia=0, r_vref_pa=0, corner_tia=1e4, corner_pa=1e4,
        upstream_frequency=np.array([1.0, 1e9]), upstream_density=np.array([1e-40, 1e-40]),
        tia=(1e6, 1e7, 0.7))
    frequency = np.array([1e3, 1e5])
    assert model.density(frequency) == pytest.approx(4 * receiver.BOLTZMANN * 300 / 1e6, rel=1e-6)


# threshold and comparator

def test_threshold_crossing_on_a_known_ramp():
    time = np.linspace(0, 100e-6, 1001)
    light = np.where(time < 50e-6, time / 50e-6 * 60, (100e-6 - time) / 50e-6 * 60)
    assert receiver.crossing(time, light, 24, rising=True) == pytest.approx(20e-6, rel=1e-9)
    top = int(np.argmax(light))
    assert receiver.crossing(time, light, 18, rising=False, after=top) == pytest.approx(85e-6, rel=1e-9)


def test_crossing_not_found_fails():
    with pytest.raises(receiver.ModelError):
        receiver.crossing(np.arange(5.0), np.arange(5.0), 10)


def test_hysteresis_holds_between_its_trip_points():
    signal = np.array([0, 2, 6, 4, 3, 1, 4, 6, 0])
    output, last = receiver.hysteresis(signal, rise=5, fall=2)
    assert output.tolist() == [False, False, True, True, True, False, False, True, False]
    assert last is False


def test_hysteresis_with_swapped_trip_points_fails():
    with pytest.raises(receiver.ModelError):
        receiver.hysteresis(np.zeros(4), rise=1, fall=2)


def test_correlator_wakes_on_15_of_16_and_not_on_14():
    code = 0x8769
    bits = np.array([(code >> bit) & 1 for bit in range(15, -1, -1)], dtype=bool)
    exact = np.repeat(bits, 4)
    one_off = exact.copy()
    one_off[4 * 3:4 * 4] ^= True
    two_off = one_off.copy()
    two_off[4 * 9:4 * 10] ^= True
    assert receiver.wake_events(exact, code) == 1
    assert receiver.wake_events(one_off, code) == 1
    assert receiver.wake_events(two_off, code) == 0
    assert receiver.wake_events(np.zeros(400, dtype=bool), code) == 0


def test_sensitivity_interpolates_in_log_rate():
    peaks = np.array([20.0, 21.0, 22.0])
    rates = np.array([1e-1, 1e-2, 1e-4])
    assert bench.sensitivity(peaks, rates, 1e-6) == pytest.approx(21.5)


def test_sensitivity_not_reached_fails():
    with pytest.raises(receiver.ModelError):
        bench.sensitivity(np.array([20.0, 21.0]), np.array([0.5, 0.1]), 1e-6)


# reading the block runs

def test_probed_chain_puts_the_source_on_the_reference_gate():
    text = sims.probed_chain((ROOT / "circuits/wakerx.sp").read_text())
    core = [line for line in text.splitlines() if line.startswith("xcore")][0].split()
    assert "vref_gate" in core and "vref_tia" not in core
    assert "vprobe vref_gate vref_tia dc 0 ac 0" in text
    assert text.rstrip().endswith(".ends chain_probe")


def copy_run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for case in (CASES / "run").glob("*.txt"):
        shutil.copy(case, folder / f"{case.stem}.dat")
    return folder


def test_a_complete_run_is_read(tmp_path):
    run = sims.read_run(copy_run(tmp_path))
    assert run["r_f"] == pytest.approx(9.0e5)
    assert run["inoise_total"] == pytest.approx(5.3e-10)
    assert run["z_tia"][0] == pytest.approx(9.0e5 - 4.0e2j)
    assert len(run["devices"]["tia_pair_in"]) == 2


@pytest.mark.parametrize("name", ["ac_probe.dat", "devices.dat", "noise_total.dat", "sweep.dat"])
def test_a_missing_result_fails(tmp_path, name):
    folder = copy_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(sims.SimulationError):
        sims.read_run(folder)


def test_a_garbled_result_fails(tmp_path):
    folder = copy_run(tmp_path)
    shutil.copy(CASES / "garbled_sweep.txt", folder / "sweep.dat")
    with pytest.raises(sims.SimulationError):
        sims.read_run(folder)


def test_a_garbled_device_line_fails(tmp_path):
    folder = copy_run(tmp_path)
    with open(folder / "devices.dat", "a") as devices:
        devices.write("tia_source xcore.x5 2.4e-25 nan 1.1e-05\n")
    with pytest.raises(sims.SimulationError):
        sims.read_run(folder)


def test_the_bench_fails_without_its_run_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model/bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
