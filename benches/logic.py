#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/eldra_model_pkg.sv", "model/eldra_stage.sv", "model/eldra_adc.sv",
           "rtl/eldra_correction.sv"]
SAMPLES = 1500
SEED = 1

# This bench judges the correction logic, so the model runs on one fixed parameter set
# rather than on a corner's extraction. Ideal amplifiers, with comparator offsets kept
# inside the +-Vref/4 redundancy so that the stage digits differ from the ideal ones
# while the codes stay exact.
PARAMETERS = {
    "vref": 0.5, "s1_c1": 1, "s2_c1": 1, "s3_c1": 1, "s4_c1": 1, "cx": 0,
    "ota_p0": 0, "ota_p1": -1e9, "ota_p2": 0, "ota_p3": 0, "ota_vsat": 10,
    "injection_offset": 0, "injection_gain": 0,
    "slew_rate": 1e15, "loop_wt": 1e13, "settle_wn": 1e13, "settle_zeta": 0.7, "tail_gain": 0, "tail_tau": 1e-9, "memory": 0,
    "start_delay_ns": 0.3, "track_points": 2, "track_step": 1.0, "track_delay_0": 0, "track_delay_1": 0,
    "s1_offset_high": 0.06, "s1_offset_low": -0.09,
    "s2_offset_high": -0.08, "s2_offset_low": 0.05,
    "s3_offset_high": 0.09, "s3_offset_low": 0.07,
    "s4_offset_high": -0.05, "s4_offset_low": -0.06,
    "flash_offset0": 0, "flash_offset1": 0, "flash_offset2": 0,
    "comparator_delay_ns": 0.5, "early_delay_ns": 0.4, "clkd_delay_ns": 0.5,
    "noise_rms": 0, "seed": 1, "period_ns": 40, "nonoverlap_ns": 1.5,
}

CHECK_FIGURES = ["errors", "checks", "bubble_checks", "over_range_checks", "transfer_checks",
                 "reset_checks", "resets", "valid_before_release"]
RESET_FIGURES = ["reset_unknowns", "reset_observations"]


class BenchError(Exception):
    pass


def parse(text, names):
    """Each name on exactly one 'name = integer' line."""
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise BenchError(f"{len(lines)} lines for {name}")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"garbled line: {lines[0].strip()}")
        figures[name] = int(match[1])
    return figures


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "logic_params.txt"
    params.write_text("".join(f"{name} {value}\n" for name, value in PARAMETERS.items()))

    # BUILD
    sources = [str(ROOT / source) for source in SOURCES]
    builds = {}
    for top in ["tb_logic", "tb_logic_reset"]:
        builds[top] = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(builds[top]),
             *sources, str(ROOT / "benches" / "logic" / f"{top}.sv")], folder / f"{top}_build.log")

    # RUNS
    common = [f"+params={params}", f"+seed={SEED}"]
    text = run(["vvp", "-n", str(builds["tb_logic"]), *common, f"+samples={SAMPLES}"],
               folder / "tb_logic.log")
    figures = parse(text, CHECK_FIGURES)
    if figures["resets"] != 2:
        raise BenchError(f"{figures['resets']} resets in the run, 2 expected")

    text = run(["vvp", "-n", str(builds["tb_logic_reset"]), *common], folder / "tb_logic_reset.log")
    figures.update(parse(text, RESET_FIGURES))

    # The same test without a reset must find unknown bits, or its count is broken.
    text = run(["vvp", "-n", str(builds["tb_logic_reset"]), *common, "+no_reset"],
               folder / "tb_logic_no_reset.log")
    unknowns = parse(text, ["reset_unknowns"])["reset_unknowns"]
    if unknowns == 0:
        raise BenchError("the reset test counts no unknown bits without a reset")
    figures["unknowns_without_reset"] = unknowns

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 2)
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")
