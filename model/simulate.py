import math
import resource
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "eldra_model_pkg.sv", ROOT / "model" / "eldra_stage.sv",
           ROOT / "model" / "eldra_adc.sv", ROOT / "rtl" / "eldra_correction.sv"]

# Parameters of a stage with no error: the settled output is 2 Vin - K Vref at once.
IDEAL = {
    "period_ns": 40.0, "nonoverlap_ns": 1.5, "vref": 0.5, "cx": 0.0,
    "ota_p0": 0.0, "ota_p1": -1e9, "ota_p2": 0.0, "ota_p3": 0.0, "ota_vsat": 10.0,
    "injection_offset": 0.0, "injection_gain": 0.0,
    "slew_rate": 1e15, "loop_wt": 1e13, "settle_wn": 1e13, "settle_zeta": 0.7, "tail_gain": 0.0, "tail_tau": 1e-9, "memory": 0.0,
    "start_delay_ns": 0.5, "early_delay_ns": 0.3, "clkd_delay_ns": 0.3, "comparator_delay_ns": 0.5,
    "track_points": 2, "track_step": 1.0, "track_delay_0": 0.0, "track_delay_1": 0.0,
    "noise_rms": 0.0, "seed": 1,
    "flash_offset0": 0.0, "flash_offset1": 0.0, "flash_offset2": 0.0,
} | {f"s{stage}_{name}": value for stage in range(1, 5)
     for name, value in (("c1", 1.0), ("offset_high", 0.0), ("offset_low", 0.0))}


COMPILED = {}


class ModelError(Exception):
    pass


def write_parameters(path, parameters):
    lines = []
    for name, value in sorted(parameters.items()):
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder, top):
    """Compiles a testbench once a folder and process; later calls reuse the program."""
    folder = Path(folder).resolve()
    if (folder, top) in COMPILED:
        return COMPILED[(folder, top)]
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(program),
                             *map(str, SOURCES), str(ROOT / "model" / f"{top}.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    COMPILED[(folder, top)] = program
    return program


def run_program(program, arguments, folder):
    """Runs a compiled testbench; returns its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"{Path(program).name} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def residues(folder, parameters, levels, name, decisions=None):
    """Stage-1 residues of the model on a table of held levels: (input, K, residue) arrays.

    Given decisions (K, one a level), the stage holds them in place of its comparators'."""
    folder = Path(folder)
    program = compile_model(folder, "tb_residue")
    write_parameters(folder / f"{name}.params", parameters)
    (folder / f"{name}.levels").write_text("".join(f"{level:.9g}\n" for level in levels))
    output = folder / f"{name}.residues"
    arguments = [f"+params={name}.params", f"+levels={name}.levels", f"+out={output.name}",
                 f"+start={2 * parameters['period_ns']:g}"]
    if decisions is not None:
        (folder / f"{name}.decisions").write_text("".join(f"{int(k)}\n" for k in decisions))
        arguments.append(f"+decisions={name}.decisions")
    run_program(program, arguments, folder)
    rows = np.loadtxt(output, ndmin=2)
    if rows.shape != (len(levels), 5):
        raise ModelError(f"{output.name} holds {rows.shape[0]} residues, not {len(levels)}")
    high, low = rows[:, 2] > 0.5, rows[:, 3] > 0.5
    return rows[:, 1], np.where(high, 1, np.where(low, 0, -1)), rows[:, 4]


def converter(folder, parameters, name, mode, samples, amplitude, signal_bin=None, inputs=False):
    """Codes of the converter model; returns the codes file and the CPU seconds.

    With inputs, stage 1's sampled inputs go to NAME.inputs beside the codes."""
    folder = Path(folder)
    program = compile_model(folder, "tb_converter")
    write_parameters(folder / f"{name}.params", parameters)
    output = folder / f"{name}.codes"
    arguments = [f"+params={name}.params", f"+mode={mode}", f"+samples={samples}",
                 f"+amplitude={amplitude:.9g}", f"+out={output.name}"]
    if signal_bin is not None:
        arguments.append(f"+bin={signal_bin}")
    if inputs:
        arguments.append(f"+inputs={name}.inputs")
    seconds = run_program(program, arguments, folder)
    return output, seconds


def sine_loss(folder, parameters, name, samples, amplitude, signal_bin, bits=6):
    """SNDR of the model on a coherent sine and its loss against an ideal quantiser, in dB.

    The quantiser takes the input at stage 1's sampling instants, and again at the instants
    that stage 1 samples in effect (aligned), its constant part of the tracking delay earlier,
    as the transistor sine bench does."""
    codes_file, _ = converter(folder, parameters, name, "sine", samples, amplitude, signal_bin, inputs=True)
    codes = measure.read_codes(codes_file, bits)
    rows = np.loadtxt(Path(folder) / f"{name}.inputs", ndmin=2)
    if rows.shape != (samples, 3):
        raise ModelError(f"{name}.inputs holds {rows.shape[0]} rows of {rows.shape[1]}, not {samples} of 3")
    inputs, slopes, sampled = rows.T
    # First order in the delay, as the stage samples
    delay = float(slopes @ (inputs - sampled) / (slopes @ slopes))
    delayed = inputs - delay * slopes

    def quantised(levels):
        return np.clip(np.floor(2 ** bits * (levels / (2 * parameters["vref"]) + 0.5)), 0, 2 ** bits - 1)

    sndr = measure.spectrum(codes, signal_bin)["sndr_db"]
    ideal_sndr = measure.spectrum(quantised(inputs), signal_bin)["sndr_db"]
    aligned_sndr = measure.spectrum(quantised(delayed), signal_bin)["sndr_db"]
    return {"sndr_db": sndr, "ideal_sndr_db": ideal_sndr, "loss_db": ideal_sndr - sndr,
            "aligned_loss_db": aligned_sndr - sndr, "delay_s": delay}
