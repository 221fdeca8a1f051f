"""Draws the datasheet's plots from the records of one whole signoff run.

usage: python3 doc/plot_runs.py RUN_FOLDER

RUN_FOLDER is build/signoff/lonvet of the run (the folder that holds spec/).
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.settling import read_wrdata, rising_edge  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")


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


def loop_gain(folder):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        frequency, (db_low, ph_low, db_mid, ph_mid, db_high, ph_high) = read_wrdata(
            folder / "stab" / corner / "stab_loop.txt", 6)
        for db, phase, label, colour in ((db_low, ph_low, "0.1 V", "C0"), (db_mid, ph_mid, "VDD/2", "C1"),
                                         (db_high, ph_high, "VDD-0.1 V", "C2")):
            top.semilogx(frequency, db, style, color=colour, linewidth=0.8, label=f"{label}, {corner}")
            bottom.semilogx(frequency, np.unwrap(phase, period=360), style, color=colour, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(-40, 110)
    top.legend(fontsize=6, ncol=3)
    top.set_title("Follower loop gain into the load, extracted core, nominal devices", fontsize=9)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(HERE / "loop_gain.png", dpi=100)


def tracking(folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        _, (level, error) = read_wrdata(folder / "track" / corner / "track_error.txt", 2)
        middle = np.interp(0.5 * (level[0] + level[-1]), level, error)
        axis.plot(level, (error - middle) * 1e3, linewidth=0.8, label=corner)
    axis.set_xlabel("in (V)")
    axis.set_ylabel("error less error at VDD/2 (mV)")
    axis.legend(fontsize=8)
    axis.set_title("Tracking error, extracted core, nominal devices", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "tracking.png", dpi=100)


def printed(path, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", path.read_text())
    if not found:
        raise SystemExit(f"{path}: no {name}")
    return float(found[-1])


def offsets(folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for position, corner in enumerate(CORNERS):
        runs = sorted((folder / "cal").glob(f"{corner}_sample_*"))
        if not runs:
            raise SystemExit(f"no cal samples at {corner} in {folder}")
        before = [printed(run / "run.log", "offset_pre_mv") for run in runs]
        after = [printed(run / "run.log", "offset_mv") for run in runs]
        places = position + np.linspace(-0.2, 0.2, len(runs))
        axis.scatter(places, before, marker="o", color="C0", s=14, label="before trim" if position == 0 else None)
        axis.scatter(places, after, marker="s", color="C3", s=14, label="after trim" if position == 0 else None)
    axis.axhline(1.0, color="grey", linewidth=0.5)
    axis.set_yscale("log")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("|offset| at VDD/2 (mV)")
    axis.legend(fontsize=8)
    axis.set_title("Offset before and after calibration, 5 seeds a corner, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "offset_trim.png", dpi=100)


def model_wake(folder):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for who, style in (("transistors", "-"), ("model", "--")):
        time, (out, enable) = read_wrdata(folder / "model" / "tt" / f"wake_{who}.txt", 2)
        start = rising_edge(time, enable)
        axis.plot((time - start) * 1e6, out, style, linewidth=0.9, label=who)
    axis.set_xlim(-0.2, 1.0)
    axis.set_xlabel("time after en (us)")
    axis.set_ylabel("out (V)")
    axis.legend(fontsize=8)
    axis.set_title("Wake with code 32 and no aggressor, tt: model against extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "model_wake_tt.png", dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    spec = Path(sys.argv[1]) / "spec"
    calibration(spec / "cal" / "tt" / "cal_out.txt")
    wake(spec / "wake" / "tt" / "wake_out.txt")
    loop_gain(spec)
    tracking(spec)
    offsets(spec)
    model_wake(spec)
