import argparse
import sys

import numpy as np

from waves import WaveError, at, falling_crossings, read_run

WAVE_FILE = "residue_wave.txt"
COLUMNS = ("time", "vinp", "vinn", "sample", "read", "r1p", "r1n", "d1h", "d1l", "vdd", "vrefp", "vrefn")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Stage-1 residue error against 2 Vin - K Vref.")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--vref", type=float, required=True, help="nominal VREFP - VREFN in V")
    args = parser.parse_args(argv)
    if args.conversions < 1 or args.period_ns <= 0 or args.vref <= 0:
        parser.error("conversions, period and reference must be positive")
    return args


def evaluate(wave, args):
    period = args.period_ns * 1e-9
    start = args.start_ns * 1e-9
    stop = start + args.conversions * period
    time = wave["time"]
    half_supply = wave["vdd"] / 2
    if time[0] > start or time[-1] < stop + period / 2:
        raise WaveError(f"the run covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                        f"not the conversions from {start * 1e9:g} to {stop * 1e9:g} ns and their reads")

    # SAMPLE AND READ INSTANTS
    falls = falling_crossings(time, wave["sample"], half_supply)
    samples = falls[(falls >= start) & (falls < stop)]
    if len(samples) != args.conversions:
        raise WaveError(f"the sampling phase falls {len(samples)} times in the window, not {args.conversions}")
    read_falls = falling_crossings(time, wave["read"], half_supply)
    following = np.searchsorted(read_falls, samples, side="right")
    if np.any(following >= len(read_falls)):
        raise WaveError("the read phase does not fall after the last sample")
    reads = read_falls[following]
    if late := np.nonzero(reads - samples > period)[0].tolist():
        raise WaveError(f"conversion {late[0]} has no read within a period of its sample")

    # DECISION AND IDEAL RESIDUE
    vin = at(wave, "vinp", samples) - at(wave, "vinn", samples)
    threshold = at(wave, "vdd", reads) / 2
    high = at(wave, "d1h", reads) > threshold
    low = at(wave, "d1l", reads) > threshold
    k = np.where(high, 1, np.where(low, 0, -1))
    ideal = 2 * vin - k * args.vref
    vout = at(wave, "r1p", reads) - at(wave, "r1n", reads)
    error = vout - ideal

    window = (time >= start) & (time <= stop)
    nearest_zero = int(np.argmin(np.abs(vin)))
    return {
        "vin": vin, "k": k, "vout": vout, "error": error,
        "max_error_mv": float(np.max(np.abs(error))) * 1e3,
        "zero_error_mv": float(error[nearest_zero]) * 1e3,
        "vref_v": float(np.mean(wave["vrefp"][window] - wave["vrefn"][window])),
    }


def main(argv=None):
    args = arguments(argv)
    try:
        result = evaluate(read_run(WAVE_FILE, COLUMNS), args)
    except WaveError as error:
        print(f"residue_post: {error}", file=sys.stderr)
        return 1

    print(f"{'vin/mV':>9} {'K':>3} {'vout/mV':>9} {'error/mV':>9}")
    for vin, k, vout, error in zip(result["vin"], result["k"], result["vout"], result["error"]):
        print(f"{vin * 1e3:>9.2f} {k:>3d} {vout * 1e3:>9.2f} {error * 1e3:>9.3f}")

    print(f"max_error_mv = {result['max_error_mv']:.4f}")
    print(f"zero_error_mv = {result['zero_error_mv']:.4f}")
    print(f"vref_v = {result['vref_v']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
