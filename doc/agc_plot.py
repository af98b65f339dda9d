"""Code against time in the AGC record of `make agc` (build/agc/CORNER/agc_code.csv)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import agc  # noqa: E402


def agc_codes(record, png, corner="tt"):
    table = np.loadtxt(record, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise agc.MeasureError(f"{record}: expected time, code and swing columns")
    t, code = table[:, 0], table[:, 1]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.step(1e6 * t, code, where="post", color="tab:blue", linewidth=1)
    for segment, level in enumerate(agc.SEQUENCE):
        start = segment * agc.T_LEVEL
        axis.axvline(1e6 * start, color="grey", linewidth=0.5, alpha=0.5)
        axis.text(1e6 * (start + agc.T_LEVEL / 2), 64.5, f"{agc.LEVELS_UA[level]:.0f}",
                  ha="center", va="bottom", fontsize=7)
    axis.set_xlim(0, 1e6 * len(agc.SEQUENCE) * agc.T_LEVEL)
    axis.set_ylim(24, 68)
    axis.set_xlabel("time (us); photocurrent above, uA peak-to-peak, steps of x1.88")
    axis.set_ylabel("gain code")
    axis.set_title(f"AGC around the Verilog-A model, {corner} fit, PRBS7 at 400 Mb/s", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 doc/agc_plot.py build/agc/tt/agc_code.csv doc/agc.png", file=sys.stderr)
        sys.exit(2)
    agc_codes(sys.argv[1], sys.argv[2])
