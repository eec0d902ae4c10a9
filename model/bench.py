"""Model bench: block runs at the signoff corner and at 70 C, the model's parameters, its figures and curves."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import receiver  # noqa: E402
import sims  # noqa: E402
from receiver import ModelError  # noqa: E402
from sims import SimulationError  # noqa: E402

HOT = 70
CODE = 0x8769
NOISE_BAND = (1e3, 2e6)
TARGET_BER = 1e-3
PEAKS_NA = np.arange(16, 41, 1.0)
CHUNK_BITS = 2**17 - receiver.LEAD_BITS
DARK_CHUNKS = 8
BACKGROUND_SHARES = [0, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0]
SEEDS = {"bits": 1, "noise": 2, "dark": 3}


def noise_model(run, kelvin):
    """The model's noise terms, every parameter from the block runs."""
    devices = run["devices"]

    def gm(role):
        return sum(row[2] for row in devices[role])

    # each group's fingers add their noise; it is referred to the input pair's gm, one side's
    def group(roles, transconductance):
        rows = np.array([row for role in roles for row in devices[role]])
        return receiver.DeviceNoise(rows[:, 0].sum(), rows[:, 1].sum(), transconductance)

    pair_gm = 0.5 * (gm("tia_pair_in") + gm("tia_pair_ref"))
    pair = group(["tia_pair_in", "tia_pair_ref"], pair_gm)

    # gate gain |1/R_F + s C_in|^2, from the reference gate's transfer over the light's
    frequency = run["frequency"]
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    gate = np.abs(run["probe"][band] / run["z_chain"][band]) ** 2
    omega = 2 * np.pi * frequency[band]
    low, slope = np.linalg.lstsq(np.column_stack([np.ones_like(omega), omega**2]) / gate[:, None],
                                 np.ones_like(omega), rcond=None)[0]
    if low <= 0 or slope <= 0:
        raise ModelError("the reference gate's transfer gives no input capacitance")

    # reference filters, from the noise at vref against the noise at each filtered node
    band = run["vref_frequency"] <= 1e6
    upstream = (run["vref_frequency"][band], run["vref_up_density"][band])
    corner_tia = receiver.fit_corner(upstream[0], run["vref_density"][band], upstream[1], run["r_vref_tia"], kelvin)
    corner_pa = receiver.fit_corner(upstream[0], run["vref_pa_density"][band], upstream[1], run["r_vref_pa"], kelvin)
    return receiver.NoiseModel(
        kelvin=kelvin, r_f=run["r_f"], c_in=np.sqrt(slope),
        pair=pair, sources=group(["tia_source"], pair_gm), mirror=group(["tia_mirror"], pair_gm),
        postamp=group(["pa_pair_in", "pa_pair_ref", "pa_load", "pa_bleed"], gm("pa_pair_in")),
        r_vref_tia=run["r_vref_tia"], r_vref_pa=run["r_vref_pa"], corner_tia=corner_tia, corner_pa=corner_pa,
        upstream_frequency=run["vref_frequency"], upstream_density=run["vref_up_density"],
        tia=tia_fit(run)), 1 / np.sqrt(low)


def tia_fit(run):
    frequency = run["frequency"]
    band = frequency <= 10e6
    return receiver.fit_two_pole(frequency[band], run["z_tia"][band])


def chain_model(run, noise, vdd):
    """The chain in time: poles, large-signal curve, the comparator's trip points and the supply ripple."""
    frequency = run["frequency"]
    band = frequency <= 30e6
    gain, pole = receiver.fit_one_pole(frequency[band], run["z_chain"][band] / run["z_tia"][band])

    # trip points at the comparator's input, from the light ramp
    time, out, volts = run["ramp_time"], run["ramp_out"], run["ramp_chain"]
    top = int(np.argmax(run["ramp_na"]))
    rise_at = receiver.crossing(time, out, vdd / 2, rising=True)
    fall_at = receiver.crossing(time, out, vdd / 2, rising=False, after=top)
    trips = {
        "rise_volts": np.interp(rise_at, time, volts), "fall_volts": np.interp(fall_at, time, volts),
        "ramp_rise_na": np.interp(rise_at, time, run["ramp_na"]), "ramp_fall_na": np.interp(fall_at, time, run["ramp_na"]),
    }

    supply = np.interp(np.log(10e6), np.log(frequency), np.abs(run["supply"]))
    ripple = 0.025 * 4 / np.pi * supply
    chain = receiver.Chain(tia=noise.tia, postamp_pole=pole, curve_current=run["sweep_current"],
                           curve_volts=run["sweep_chain"], rise=trips["rise_volts"], fall=trips["fall_volts"],
                           ripple=ripple, noise=noise)
    return chain, gain, supply, trips


def thresholds(run, chain):
    """The model's thresholds: the light at which the large-signal curve meets each trip point."""
    current, volts = run["sweep_current"], run["sweep_chain"]
    rise = receiver.crossing(current, volts, chain.rise, rising=True)
    fall = receiver.crossing(current, volts, chain.fall, rising=True)
    slope = np.gradient(run["sweep_pa"], run["sweep_tia"])
    return rise, fall, np.interp(rise, current, slope), slope[0]


def sensitivity(peaks, rates, floor):
    """Peak light at which the bit error rate first falls to TARGET_BER, interpolated in log rate.

    A rate of zero counts as floor (one error in the record, its upper bound), so the figure errs high."""
    for index in range(1, len(peaks)):
        if rates[index] <= TARGET_BER < rates[index - 1]:
            low, high = np.log(max(rates[index - 1], floor)), np.log(max(rates[index], floor))
            return peaks[index - 1] + (np.log(TARGET_BER) - low) / (high - low) * (peaks[index] - peaks[index - 1])
    raise ModelError(f"the bit error rate never falls to {TARGET_BER:g} between {peaks[0]:g} and {peaks[-1]:g} nA")


def write_csv(path, header, rows):
    lines = [header] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def block_runs(header, netlist, folder, temperatures):
    """The model's block runs, one folder and one ngspice each, side by side."""
    folders = {value: folder / f"blocks_{value:g}c" for value in temperatures}
    for value, place in folders.items():
        sims.prepare(place, header.read_text(), netlist, value)
    processes = {value: sims.start(place) for value, place in folders.items()}
    for value, process in processes.items():
        sims.check_run(folders[value], process.wait())
    return {value: sims.read_run(place) for value, place in folders.items()}


def ber_curve(chain):
    """Bit errors against peak light: 1 nA steps, then 0.1 nA steps below the first point under TARGET_BER."""
    bits = np.random.default_rng(SEEDS["bits"]).integers(0, 2, CHUNK_BITS).astype(bool)
    rng = np.random.default_rng(SEEDS["noise"])
    curve = {peak: receiver.bit_errors(chain, peak * 1e-9, bits, rng, CHUNK_BITS) for peak in PEAKS_NA}
    passing = [peak for peak in PEAKS_NA if curve[peak] <= TARGET_BER * bits.size]
    if not passing or passing[0] == PEAKS_NA[0]:
        raise ModelError(f"the bit error rate does not cross {TARGET_BER:g} between {PEAKS_NA[0]:g} and {PEAKS_NA[-1]:g} nA")
    for peak in np.round(np.arange(passing[0] - 0.9, passing[0] - 0.05, 0.1), 2):
        curve[peak] = receiver.bit_errors(chain, peak * 1e-9, bits, rng, CHUNK_BITS)
    peaks = np.array(sorted(curve))
    errors = np.array([curve[peak] for peak in peaks])
    return peaks, errors, bits.size


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: SIGNOFF_HEADER, _NETLIST, _DIR, _TEMP and _VDD must be set ({error})")

    try:
        runs = block_runs(header, netlist, folder, sorted({temperature, HOT}))
        run = runs[temperature]
        noise, r_gate = noise_model(run, temperature + receiver.KELVIN)

        # transfer and noise against the transistors
        grid = np.geomspace(*NOISE_BAND, 400)
        model_rms = receiver.band_rms(grid, noise.density(grid), *NOISE_BAND)
        spice_rms = run["inoise_total"]
        terms = {name: receiver.band_rms(grid, value, *NOISE_BAND) ** 2 for name, value in noise.terms(grid).items()}
        write_csv(folder / "noise.csv", "frequency_hz,model_a2_per_hz,transistors_a2_per_hz",
                  zip(run["noise_frequency"], noise.density(run["noise_frequency"]), run["inoise_density"]))
        for name, value in terms.items():
            print(f"model noise share {name}: {100 * value / sum(terms.values()):.1f} %")
        print(f"model R_F from the reference gate's transfer: {r_gate / 1e6:.4f} MOhm")
        print(f"rf_mohm = {noise.r_f / 1e6:.6g}")
        print(f"cin_pf = {noise.c_in * 1e12:.6g}")
        print(f"tia_f0_mhz = {noise.tia[1] / 1e6:.6g}")
        print(f"tia_q = {noise.tia[2]:.6g}")
        print(f"model_inoise_na = {model_rms * 1e9:.6g}")
        print(f"spice_inoise_na = {spice_rms * 1e9:.6g}")
        print(f"noise_error_pct = {100 * abs(model_rms - spice_rms) / spice_rms:.6g}")

        # large signal and threshold
        chain, pa_gain, supply, trips = chain_model(run, noise, vdd)
        rise, fall, pa_trip, pa_dark = thresholds(run, chain)
        print(f"model ripple at the comparator: {chain.ripple * 1e3:.3f} mV")
        print(f"postamp_pole_mhz = {chain.postamp_pole / 1e6:.6g}")
        print(f"z_dbohm = {20 * np.log10(abs(noise.tia[0] * pa_gain)):.6g}")
        print(f"pa_gain_dark = {abs(pa_dark):.6g}")
        print(f"pa_gain_trip = {abs(pa_trip):.6g}")
        print(f"rise_na = {rise * 1e9:.6g}")
        print(f"fall_na = {fall * 1e9:.6g}")
        print(f"ramp_rise_na = {trips['ramp_rise_na']:.6g}")
        print(f"psr10m_db = {20 * np.log10(supply):.6g}")

        # bit error rate against peak light, at the corner
        peaks, errors, bits = ber_curve(chain)
        write_csv(folder / "ber.csv", "peak_na,bits,errors,ber",
                  [(peak, bits, count, count / bits) for peak, count in zip(peaks, errors)])
        print(f"sens_na = {sensitivity(peaks, errors / bits, 1 / bits):.6g}")

        # false wakes over long dark records, hot, with ripple
        hot_noise = noise_model(runs[HOT], HOT + receiver.KELVIN)[0]
        hot_chain = chain_model(runs[HOT], hot_noise, vdd)[0]
        hot_rise = thresholds(runs[HOT], hot_chain)[0]
        rng = np.random.default_rng(SEEDS["dark"])
        dark_bits = DARK_CHUNKS * CHUNK_BITS
        seconds = dark_bits / receiver.BIT_RATE
        dark = []
        for share in BACKGROUND_SHARES:
            toggles, wakes = receiver.dark_record(hot_chain, share * hot_rise, dark_bits, rng, CODE, CHUNK_BITS)
            dark.append((share * hot_rise * 1e9, dark_bits, seconds, toggles, wakes, wakes / seconds))
        write_csv(folder / "false_wake.csv", "background_na,bits,seconds,toggles,wakes,wakes_per_s", dark)
        print(f"hot_rise_na = {hot_rise * 1e9:.6g}")
        print(f"hot_dark_toggles = {dark[0][3]}")
        print(f"hot_false_wakes = {sum(row[4] for row in dark)}")
    except (SimulationError, ModelError, OSError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
