import argparse
import sys

import numpy as np

from waves import WaveError, at, falling_crossings, read_run, read_vcd, run_file, state_at

WAVE_FILE = "converter_wave.txt"
COLUMNS = ("time", "vinp", "vinn", "p1e", "clkd", "ivdd", "vdd")
EVENT_FILE = "converter_dout.vcd"
EVENT_CLOCK = "xcor.clkd_d"  # the co-simulation's own copy of CLKD
OUTPUTS = ("dout0", "dout1", "dout2", "dout3", "dout4", "dout5", "dvalid")
SHOWN_CONVERSIONS = 8


def arguments(argv, description="Codes, error and power of the converter ramp run.", start="--ramp-start-ns"):
    """The run's record and format. The sine bench names its record start --start-ns."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(start, dest="ramp_start_ns", type=float, required=True)
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--latency-periods", type=int, required=True)
    parser.add_argument("--full-scale", type=float, required=True, help="differential full scale in V")
    parser.add_argument("--bits", type=int, required=True)
    args = parser.parse_args(argv)
    if args.conversions < 1 or args.period_ns <= 0 or args.latency_periods < 0 \
            or args.full_scale <= 0 or args.bits < 1:
        parser.error("conversions and bits must be positive, period and full scale above zero, latency not negative")
    if args.bits > 6:
        parser.error("the event file holds dout0 to dout5 only")
    return args


def ideal_codes(vd, full_scale, bits):
    return np.clip(np.floor(2 ** bits * (vd / full_scale + 0.5)), 0, 2 ** bits - 1).astype(int)


def mean_power(wave, start, stop):
    time = wave["time"]
    points = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    power = at(wave, "vdd", points) * at(wave, "ivdd", points)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))
    return energy / (stop - start)


def evaluate(wave, events, args):
    period = args.period_ns * 1e-9
    start = args.ramp_start_ns * 1e-9
    stop = start + args.conversions * period
    time = wave["time"]
    half_supply = wave["vdd"] / 2
    if time[0] > start or time[-1] < stop:
        raise WaveError(f"the run covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                        f"not the ramp from {start * 1e9:g} to {stop * 1e9:g} ns")

    # SAMPLING INSTANTS
    falls = falling_crossings(time, wave["p1e"], half_supply)
    samples = falls[(falls >= start) & (falls < stop)]
    if len(samples) != args.conversions:
        raise WaveError(f"p1e falls {len(samples)} times in the ramp window, not {args.conversions}")
    vd = at(wave, "vinp", samples) - at(wave, "vinn", samples)
    ideal = ideal_codes(vd, args.full_scale, args.bits)

    # OUTPUT READ AT THE CLKD FALL
    clock_falls = falling_crossings(time, wave["clkd"], half_supply)
    if len(clock_falls) == 0:
        raise WaveError("clkd never falls")
    targets = samples + args.latency_periods * period
    reads = clock_falls[np.abs(clock_falls[None, :] - targets[:, None]).argmin(axis=1)]
    if late := np.nonzero(np.abs(reads - targets) > period / 4)[0].tolist():
        first = late[0]
        raise WaveError(f"conversion {first} has no clkd fall within a quarter period of "
                        f"{targets[first] * 1e9:.3f} ns ({len(late)} such conversions)")

    # OUTPUT EVENTS AT THE SAME INSTANTS
    if events[EVENT_CLOCK][0][-1] <= reads[-1]:
        raise WaveError(f"the output events end at {events[EVENT_CLOCK][0][-1] * 1e9:.3f} ns, "
                        f"before the last read at {reads[-1] * 1e9:.3f} ns")
    states = {name: state_at(events[name], reads) for name in OUTPUTS}
    for name in OUTPUTS:
        if unknown := np.nonzero(~np.isin(states[name], ["0", "1"]))[0].tolist():
            first = unknown[0]
            raise WaveError(f"{name} is {states[name][first]} at {reads[first] * 1e9:.3f} ns, "
                            f"the read of conversion {first} ({len(unknown)} such conversions)")
    if invalid := np.nonzero(states["dvalid"] == "0")[0].tolist():
        first = invalid[0]
        raise WaveError(f"dvalid is low at {reads[first] * 1e9:.3f} ns, the read of conversion {first} "
                        f"({len(invalid)} such conversions)")
    output = np.zeros(len(reads), dtype=int)
    for bit in range(args.bits):
        output += (states[f"dout{bit}"] == "1").astype(int) << bit

    return {
        "samples": samples, "vd": vd, "ideal": ideal, "output": output,
        "codes_seen": len(set(output.tolist())),
        "max_error_lsb": int(np.max(np.abs(output - ideal))),
        "power_mw": mean_power(wave, start, stop) * 1e3,
    }


def main(argv=None):
    args = arguments(argv)
    try:
        wave = read_run(WAVE_FILE, COLUMNS)
        events = read_vcd(run_file(EVENT_FILE), (EVENT_CLOCK, *OUTPUTS))
        result = evaluate(wave, events, args)
    except WaveError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1

    print(f"{'conversion':>10} {'t_s/ns':>10} {'vd/mV':>9} {'ideal':>6} {'output':>6}")
    for index in range(min(SHOWN_CONVERSIONS, args.conversions)):
        print(f"{index:>10} {result['samples'][index] * 1e9:>10.3f} {result['vd'][index] * 1e3:>9.2f} "
              f"{result['ideal'][index]:>6} {result['output'][index]:>6}")

    # signoff names these figures converter.NAME itself, so they are printed without the bench name.
    print(f"codes_seen = {result['codes_seen']}")
    print(f"max_error_lsb = {result['max_error_lsb']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
