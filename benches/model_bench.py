#!/usr/bin/env python3
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

import extract  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
from model import noise  # noqa: E402

NONOVERLAP_NS = 1.5
SAMPLES = 4096
SIGNAL_BIN = 2029
AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)
SHORT_SAMPLES = 128
SHORT_BINS = (63, 5)
RAMP_SAMPLES = 2048
RAMP_AMPLITUDE = 0.52
BITS = 6
COMPARATOR_SIGMA = 0.020
CAP_MISMATCH = 0.01  # cap_cmim area mismatch, relative, for 1 um^2


def capacitor_area_um2():
    words = extract.network_line("XC1P")
    sizes = dict(word.split("=") for word in words if "=" in word)
    return float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))


def drawn_errors(seed):
    """Seeded C1/C2 ratios and comparator offsets for the four stages and the flash.

    Comparator offsets are drawn at the specification's 20 mV sigma, above the comparator
    bench's measured sigma at every corner, because that bench's 40 samples do not fit in
    this one."""
    generator = np.random.default_rng(seed)
    sigma_cap = CAP_MISMATCH / math.sqrt(capacitor_area_um2())
    drawn = {}
    for stage in range(1, 5):
        c1, c2 = 1 + sigma_cap * generator.standard_normal(2)
        drawn[f"s{stage}_c1"] = c1 / c2
        drawn[f"s{stage}_offset_high"] = COMPARATOR_SIGMA * generator.standard_normal()
        drawn[f"s{stage}_offset_low"] = COMPARATOR_SIGMA * generator.standard_normal()
    for index in range(3):
        drawn[f"flash_offset{index}"] = COMPARATOR_SIGMA * generator.standard_normal()
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="The converter model with its parameters extracted at this corner.")
    parser.add_argument("--fast", action="store_true", help="the 40 MS/s mode: FAST high and a 25 ns period")
    args = parser.parse_args(argv)
    period_ns = 25.0 if args.fast else 40.0
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # EXTRACTION AT THIS CORNER
        # The three stage runs are independent, so they run side by side, one ngspice thread
        # each in a folder of its own, while the short runs go on here
        with ThreadPoolExecutor(max_workers=3) as pool:
            timing_run = pool.submit(extract.stage_timing, header, netlist, folder / "stage", NONOVERLAP_NS,
                                     args.fast)
            settling_run = pool.submit(extract.stage_settling, header, netlist, folder / "settling",
                                       NONOVERLAP_NS, period_ns, args.fast)
            table_run = pool.submit(extract.residue_table, header, netlist, folder / "table", NONOVERLAP_NS,
                                    period_ns, args.fast)
            dc = extract.ota_transfer(header, netlist, folder / "ota_dc", args.fast)
            loop = extract.loop_dynamics(header, netlist, folder / "loop", args.fast)
            track = extract.tracking(header, netlist, folder / "tracking", args.fast)
            estimate = noise.estimate(header, netlist, folder / "noise", fast=args.fast)
            timing, settling, table = timing_run.result(), settling_run.result(), table_run.result()

        nominal = dict(simulate.IDEAL)
        nominal.update({name: dc[name] for name in ("ota_p0", "ota_p1", "ota_p2", "ota_p3", "ota_vsat")})
        nominal.update({name: loop[name] for name in ("loop_wt", "settle_wn", "settle_zeta")})
        nominal.update({name: value for name, value in track.items() if name.startswith("track_")})
        nominal.update({name: timing[name] for name in ("early_delay_ns", "clkd_delay_ns", "start_delay_ns",
                                                       "comparator_delay_ns", "vref")})
        nominal["slew_rate"] = timing["slew_max"]
        nominal["cx"] = 1 / loop["beta"] - 2
        nominal["nonoverlap_ns"] = NONOVERLAP_NS
        nominal["period_ns"] = period_ns
        nominal["seed"] = seed

        # CHARGE INJECTION
        # Offset and gain that take the model's settled residues onto the long-period run's.
        # The model is given the inputs that the transistor stage sampled, here and on the
        # residue table, because the source and the comparators' kickback move them by up to
        # 0.2% from the source levels.
        long_period = nominal | {"period_ns": extract.EXTRACTION_PERIOD_NS}
        _, _, settled = simulate.residues(folder / "model", long_period, timing["vin"], "injection",
                                          decisions=timing["k"])
        slope, intercept = np.polyfit(settled, timing["residue"], 1)
        nominal["injection_gain"] = slope - 1
        nominal["injection_offset"] = intercept
        fit_error = timing["residue"] - (slope * settled + intercept)

        # SETTLING AT THE CONVERSION PERIOD
        # The tail from the run at the converter's period, against the settled residues that the
        # model gives for its inputs, with the slew rate of the long run and the start state of this one
        _, _, targets = simulate.residues(folder / "model", nominal | {"period_ns": extract.EXTRACTION_PERIOD_NS},
                                          settling["vin"], "targets", decisions=settling["k"])
        previous = np.concatenate([settling["residue"][:1], settling["residue"][:-1]])
        dynamics = extract.fit_tail(list(zip(previous, targets, settling["window"], settling["residue"])),
                                    timing["slew_max"], settling["memory"], loop["loop_wt"], loop["settle_wn"],
                                    loop["settle_zeta"])
        nominal["memory"] = settling["memory"]
        nominal.update({name: dynamics[name] for name in ("tail_gain", "tail_tau")})

        # AGREEMENT ON THE RESIDUE TABLE
        # The residues are compared at the transistors' decisions. Where the model's comparators,
        # which have no offset here, decide otherwise at a threshold, the count is printed.
        _, k_own, _ = simulate.residues(folder / "model", nominal, table["vin"], "own_decisions")
        _, _, modelled = simulate.residues(folder / "model", nominal, table["vin"], "table",
                                           decisions=table["k"])
        difference = modelled - table["vout"]
        np.savetxt(folder / "residue_agreement.txt",
                   np.column_stack([table["vin"], table["k"], table["vout"], modelled, difference]),
                   header="vin_v k transistor_v model_v difference_v", fmt="%.6f")

        # SHORT SINES AGAINST AN IDEAL QUANTISER
        # The transistor sine bench's records, on the nominal parameters alone as that bench has
        # no mismatch or noise
        short = {signal_bin: simulate.sine_loss(folder / "model", nominal, f"short{signal_bin}", SHORT_SAMPLES,
                                                AMPLITUDE, signal_bin)
                 for signal_bin in SHORT_BINS}

        # CONVERTER RECORDS
        record = nominal | drawn_errors(seed) | {"noise_rms": estimate["input_referred_v"]}
        codes_file, model_seconds = simulate.converter(folder / "model", record, "sine", "sine",
                                                       SAMPLES, AMPLITUDE, SIGNAL_BIN)
        spectrum = measure.spectrum(measure.read_codes(codes_file, BITS), SIGNAL_BIN)
        np.savetxt(folder / "spectrum.txt", spectrum["power_db"], fmt="%.3f",
                   header=f"power in dB from the signal, bins 0 to {SAMPLES // 2}")
        ramp_file, _ = simulate.converter(folder / "model", record, "ramp", "ramp",
                                          RAMP_SAMPLES, RAMP_AMPLITUDE)
        density = measure.code_density(measure.read_codes(ramp_file, BITS), BITS)
        np.savetxt(folder / "linearity.txt",
                   np.column_stack([np.arange(1, 2 ** BITS - 1), density["dnl"], density["inl"]]),
                   header="code dnl_lsb inl_lsb", fmt="%.4f")
    except (extract.ExtractionError, simulate.ModelError, measure.MeasureError,
            noise.NoiseError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Transistor time for the same record, scaled from the residue table run by conversions
    conversions = len(table["levels"]) + 1 + extract.first_conversion_ns(period_ns) / period_ns
    transistor_seconds = table["cpu_s"] / conversions * SAMPLES

    print("All figures below come from the real-number model, with parameters extracted at this "
          "corner; residue_agreement_mv compares it with this bench's own transistor run.")
    figures = {
        "sndr_db": spectrum["sndr_db"],
        "sfdr_db": spectrum["sfdr_db"],
        "dnl_lsb": density["dnl_lsb"],
        "inl_lsb": density["inl_lsb"],
        "missing_codes": density["missing_codes"],
        "ramp_samples_per_code": density["mean_per_code"],
        "short_loss_bin63_db": short[63]["loss_db"],
        "short_loss_bin5_db": short[5]["loss_db"],
        "short_aligned_loss_bin63_db": short[63]["aligned_loss_db"],
        "short_aligned_loss_bin5_db": short[5]["aligned_loss_db"],
        "residue_agreement_mv": float(np.max(np.abs(difference))) * 1e3,
        "decision_differences": int(np.sum(k_own != table["k"])),
        "injection_fit_mv": float(np.max(np.abs(fit_error))) * 1e3,
        "transistor_residue_mv": table["max_error_mv"],
        "track_spread_ps": track["spread_ps"],
        "ota_gain_db": dc["ota_gain_db"],
        "ota_fit_error_mv": dc["ota_fit_error_mv"],
        "settle_zeta": loop["settle_zeta"],
        "settle_fn_mhz": loop["settle_wn"] / 2 / math.pi / 1e6,
        "slew_v_per_us": timing["slew_max"] * 1e-6,
        "tail_gain": dynamics["tail_gain"],
        "tail_ns": dynamics["tail_tau"] * 1e9,
        "settle_fit_mv": dynamics["settle_fit_mv"],
        "memory": settling["memory"],
        "cx_over_c2": nominal["cx"],
        "injection_offset_mv": nominal["injection_offset"] * 1e3,
        "injection_gain_pct": nominal["injection_gain"] * 100,
        "noise_uv": estimate["input_referred_v"] * 1e6,
        "model_record_s": model_seconds,
        "transistor_record_s": transistor_seconds,
        "time_ratio": transistor_seconds / model_seconds,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
