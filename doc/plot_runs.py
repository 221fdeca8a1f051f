"""Draws the datasheet's plots from the wrdata records of the cal and wake benches.

usage: python3 doc/plot_runs.py CAL_OUT WAKE_OUT
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.settling import read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent


def calibration(path):
    time, (signal, out, mid, ready) = read_wrdata(path, 4)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(time * 1e6, out, label="out", linewidth=0.8)
    top.plot(time * 1e6, mid, label="mid", linewidth=0.8)
    top.plot(time * 1e6, signal, label="in", linewidth=0.8, linestyle="--")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.set_title("Calibration from reset, tt, nominal devices, extracted core", fontsize=9)
    window = (time > 2e-6) & (time < 29e-6)
    bottom.plot(time[window] * 1e6, (out[window] - mid[window]) * 1e3, linewidth=0.8, label="out - mid")
    bottom.plot(time[window] * 1e6, ready[window] * 20, linewidth=0.8, label="ready (scaled)")
    bottom.set_ylim(-60, 60)
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "cal_tt.png", dpi=100)


def wake(path):
    time, (out, enable) = read_wrdata(path, 2)
    window = time > 31.0e-6
    final = out[time > time[-1] - 0.2e-6].mean()
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(time[window] * 1e6, (out[window] - final) * 1e3, linewidth=0.8)
    axis.axhline(1.0, color="grey", linewidth=0.5)
    axis.axhline(-1.0, color="grey", linewidth=0.5)
    axis.set_ylim(-20, 20)
    axis.set_xlabel("time (us), en rises at 31.5 us, aggressor from 31.4 us")
    axis.set_ylabel("out - final (mV)")
    axis.set_title("Wake from power-down with the aggressor on, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "wake_tt.png", dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    calibration(sys.argv[1])
    wake(sys.argv[2])
