import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import converter_post  # noqa: E402
import measure  # noqa: E402
from waves import WaveError, at, falling_crossings, read_run, read_vcd, rising_crossings, run_file  # noqa: E402

PROBE_FILE = "converter_probe.txt"
PROBE_COLUMNS = ("time", "phi2", "r1", "p2e", "d1h", "d1l", "ref_p", "ref_n", "ref_z")
SLOPE_STEP = 0.2e-9


def arguments(argv):
    return converter_post.arguments(argv, "SNDR of the converter sine run against an ideal quantiser.",
                                    "--start-ns")


def first_after(events, instants, within):
    """The first event after each instant and no later than within after it."""
    index = np.searchsorted(events, instants, side="right")
    if np.any(index >= len(events)):
        raise WaveError(f"no edge follows the sample at {instants[np.argmax(index >= len(events))] * 1e9:.3f} ns")
    found = events[index]
    if late := np.nonzero(found - instants > within)[0].tolist():
        raise WaveError(f"no edge within {within * 1e9:g} ns of the sample at {instants[late[0]] * 1e9:.3f} ns")
    return found


def stage1_errors(wave, probe, samples, vd):
    """Stage 1's residue at stage 2's sampling instant against a fit of the input at stage 1's.

    The fit holds a gain, one reference step for each decision and a delay, which a sine loses
    nothing to, so what is left is the error that moves with the signal. Returns that error's
    rms in the residue, the delay and the latest start of an amplification after PHI2."""
    time = probe["time"]
    half = float(np.median(wave["vdd"])) / 2
    reads = first_after(falling_crossings(time, probe["p2e"], half), samples, 30e-9)
    residue = at(probe, "r1", reads)
    high = at(probe, "d1h", reads) > half
    low = at(probe, "d1l", reads) > half
    difference = wave["vinp"] - wave["vinn"]
    slope = (np.interp(samples + SLOPE_STEP, wave["time"], difference)
             - np.interp(samples - SLOPE_STEP, wave["time"], difference)) / (2 * SLOPE_STEP)
    decisions = [high & low, ~high & low, ~high & ~low]
    used = [column for column in decisions if column.any()]
    terms = np.column_stack([vd, slope, *used]).astype(float)
    if len(samples) < terms.shape[1] + 4:
        raise WaveError(f"{len(samples)} samples are too few for the stage-1 fit")
    fitted, *_ = np.linalg.lstsq(terms, residue, rcond=None)
    left = residue - terms @ fitted

    amplify = first_after(rising_crossings(time, probe["phi2"], half), samples, 20e-9)
    closing = np.sort(np.concatenate([rising_crossings(time, probe[name], half)
                                      for name in ("ref_p", "ref_n", "ref_z")]))
    starts = first_after(closing, amplify, 15e-9) - amplify
    return {
        "residue_error_mv": float(np.sqrt(np.mean(left ** 2))) * 1e3,
        "sampling_delay_ps": float(-fitted[1] / fitted[0]) * 1e12,
        "amplify_start_max_ns": float(starts.max()) * 1e9,
    }


def main(argv=None):
    args = arguments(argv)
    try:
        wave = read_run(converter_post.WAVE_FILE, converter_post.COLUMNS)
        events = read_vcd(run_file(converter_post.EVENT_FILE), (converter_post.EVENT_CLOCK, *converter_post.OUTPUTS))
        result = converter_post.evaluate(wave, events, args)
        signal_bin = measure.signal_bin(result["vd"])
        converter = measure.spectrum(result["output"], signal_bin)
        ideal = measure.spectrum(result["ideal"], signal_bin)
        stage1 = stage1_errors(wave, read_run(PROBE_FILE, PROBE_COLUMNS), result["samples"], result["vd"])

        # A short record's ideal SNDR moves with the phase of its samples, so the quantiser is
        # also taken at the instants that stage 1 samples in effect, its delay earlier
        delayed = result["samples"] - stage1["sampling_delay_ps"] * 1e-12
        aligned = converter_post.ideal_codes(at(wave, "vinp", delayed) - at(wave, "vinn", delayed),
                                             args.full_scale, args.bits)
        aligned_ideal = measure.spectrum(aligned, signal_bin)
    except (WaveError, measure.MeasureError) as error:
        print(f"converter_sine_post: {error}", file=sys.stderr)
        return 1
    np.savetxt(run_file("sine_samples.txt"),
               np.column_stack([result["samples"] * 1e9, result["vd"], result["ideal"], result["output"]]),
               header="t_ns vd_v ideal output", fmt=["%.4f", "%.6f", "%d", "%d"])
    print(f"signal_bin = {signal_bin}")
    print(f"sndr_db = {converter['sndr_db']:.4f}")
    print(f"ideal_sndr_db = {ideal['sndr_db']:.4f}")
    print(f"sndr_loss_db = {ideal['sndr_db'] - converter['sndr_db']:.4f}")
    print(f"aligned_loss_db = {aligned_ideal['sndr_db'] - converter['sndr_db']:.4f}")
    print(f"codes_seen = {result['codes_seen']}")
    print(f"max_error_lsb = {result['max_error_lsb']}")
    print(f"residue_error_mv = {stage1['residue_error_mv']:.4f}")
    print(f"sampling_delay_ps = {stage1['sampling_delay_ps']:.2f}")
    print(f"amplify_start_max_ns = {stage1['amplify_start_max_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
