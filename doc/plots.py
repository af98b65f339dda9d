import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_hot_rlow", "ss_cold", "ff_cold"]
OUT = os.path.dirname(__file__)


def run_file(runs, bench, corner, name):
    path = os.path.join(runs, bench, corner, name)
    if not os.path.isfile(path):
        raise SystemExit(f"plots: {path}: no such file")
    return path


def gain_law(runs):
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(CORNERS):
        table = np.genfromtxt(run_file(runs, "model", corner, "model_check.csv"), delimiter=",",
                              names=True)
        color = f"C{index}"
        axis.plot(table["code"], table["transistors_dbohm"], color=color, label=corner)
        axis.plot(table["code"], table["model_dbohm"], color=color, linestyle="--", linewidth=0.8)
    axis.set_xlabel("gain code")
    axis.set_ylabel("transimpedance at 1 MHz (dBohm)")
    axis.set_title("Gain law: transistors (extracted core), model dashed")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "gainlaw.png"), dpi=80)


def response(runs, schematic):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        table = measure.read_columns(run_file(runs, "ac_max", corner, "ac_max.txt"), 2)
        axis.semilogx(table[:, 0], 20 * np.log10(table[:, 1]), label=f"{corner}, extracted")
    if schematic:
        table = measure.read_columns(run_file(schematic, "ac_max", "tt", "ac_max.txt"), 2)
        axis.semilogx(table[:, 0], 20 * np.log10(table[:, 1]), color="black", linestyle="--",
                      label="tt, schematic")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title("Frequency response at code 63")
    axis.set_ylim(50, 95)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "response.png"), dpi=80)


def eye(runs):
    table = measure.read_columns(run_file(runs, "typ", "tt", "eye.txt"), 2)
    span, traces = measure.eye_traces(table[:, 0], table[:, 1], 2.5e-9, 400e-9)
    figure, axis = plt.subplots(figsize=(6, 4))
    for times, volts in traces:
        axis.plot(1e9 * times, 1e3 * volts, color="tab:blue", alpha=0.15, linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title("PRBS7 at 400 Mb/s, tt, extracted core")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "eye.png"), dpi=80)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Datasheet plots from one signoff run")
    parser.add_argument("--runs", default=os.path.join("build", "signoff", "ormtia", "spec"))
    parser.add_argument("--schematic", help="spec folder of a `signoff sim ac_max --schematic` run")
    args = parser.parse_args()
    gain_law(args.runs)
    response(args.runs, args.schematic)
    eye(args.runs)
