"""Writes the datasheet's plots from a run of the model bench (make plots)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

VREF = 0.5
STYLE = {"figure.figsize": (6.0, 3.4), "figure.dpi": 110, "font.size": 9, "axes.grid": True,
         "grid.alpha": 0.3}


def residue_transfer(run, target, corner):
    rows = np.loadtxt(run / "residue_agreement.txt")
    vin, transistor, model = rows[:, 0], rows[:, 2], rows[:, 3]
    line = np.linspace(-0.5, 0.5, 1001)
    k = np.where(line > VREF / 4, 1, np.where(line > -VREF / 4, 0, -1))

    figure, (transfer, difference) = plt.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    transfer.plot(line, 2 * line - k * VREF, color="0.7", linewidth=1, label="2 Vin - K Vref")
    transfer.plot(vin, transistor, "o", markersize=5, markerfacecolor="none", label="transistors")
    transfer.plot(vin, model, "x", markersize=4, label="model")
    transfer.set_xlabel("stage-1 input (V)")
    transfer.set_ylabel("residue (V)")
    transfer.legend(fontsize=7, loc="upper left")
    difference.plot(vin, (model - transistor) * 1e3, "o", markersize=3)
    difference.axhline(3, color="r", linewidth=0.8)
    difference.axhline(-3, color="r", linewidth=0.8)
    difference.set_xlabel("stage-1 input (V)")
    difference.set_ylabel("model - transistors (mV)")
    figure.suptitle(f"Stage-1 residue at {corner}, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def spectrum(run, target, corner, sndr, sfdr):
    power = np.loadtxt(run / "spectrum.txt")
    bins = np.arange(len(power))
    frequency = bins * 25.0 / (2 * (len(power) - 1))
    figure, axis = plt.subplots()
    axis.plot(frequency[1:], power[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB from the signal)")
    axis.set_ylim(-100, 5)
    axis.set_title(f"Model, {corner}: 4096 points, 12.384 MHz at -0.5 dBFS, "
                   f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def linearity(run, target, corner):
    rows = np.loadtxt(run / "linearity.txt")
    figure, axis = plt.subplots()
    axis.step(rows[:, 0], rows[:, 1], where="mid", label="DNL")
    axis.plot(rows[:, 0], rows[:, 2], "o-", markersize=2, linewidth=0.8, label="INL")
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.set_title(f"Model, {corner}: code density of a 2048-sample ramp", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def figure_of(log, name):
    for line in log.read_text().splitlines():
        if line.startswith(name + " = "):
            return float(line.split(" = ")[1])
    raise SystemExit(f"plots: {log} prints no {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args(argv)
    log = args.run / "command.log"
    if not log.exists():
        raise SystemExit(f"plots: {log} is missing")
    plt.rcParams.update(STYLE)
    residue_transfer(args.run, args.out / "residue_transfer.png", args.corner)
    spectrum(args.run, args.out / "model_spectrum.png", args.corner,
             figure_of(log, "sndr_db"), figure_of(log, "sfdr_db"))
    linearity(args.run, args.out / "model_linearity.png", args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
