"""Parameters of the Verilog-A model from transistor runs, and its wake against the transistors'."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from measure import settling

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "model"
# decks side by side, one ngspice thread each
WORKERS = 2
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# lines of an ngspice log that void a run
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|interrupted due to error|"
                    r"no such command|unable to open|^\s*undefined parameter|failed!|cannot open")
VALUE = re.compile(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")

# block runs that set the parameters, and the figures that each must print
CHARACTERISATION = {
    "loop": ["loop_a0_db", "loop_ugb_mhz", "loop_pm_deg"],
    "characterize": ["offset_mid_mv", "step_mv", "half_step_mv",
                     "tau_mid_us", "slew_up_v_per_us", "slew_down_v_per_us", "swing_low_mv", "swing_high_mv",
                     "rise_mid_ns", "rise_top_ns", "rise_bottom_ns"],
    "comparator": ["offset_comparator_mv"],
    "bias": ["vok_rise_v", "vok_fall_v"],
    "dac": ["trim_final_ua"],
    "delay": ["wake_delay_us", "leave_v"],
    "aggressor": ["shift_aggressor_uv"],
}

# step records that the bias and dac runs write, and the prefix of their figures
STARTS = {"bias_start.txt": "bias", "dac_start.txt": "trim"}

# the start fits judge settling into 5% of the final value
BAND = 0.05
MOST_DAMPING = 50.0

# codes of the wake comparison; the first error is judged at mid-scale, the other two together
WAKE_CODES = (0, 32, 63)


class RunError(RuntimeError):
    pass


def parse_values(text, expected):
    """The figures that a run printed as name = number; every expected one must be there and finite."""
    values = {name: float(number) for name, number in VALUE.findall(text)}
    missing = [name for name in expected if name not in values]
    if missing:
        raise RunError(f"no figure {', '.join(missing)} in the run's output")
    bad = [name for name in expected if not math.isfinite(values[name])]
    if bad:
        raise RunError(f"figure {', '.join(bad)} is not a finite number")
    return values


def check_log(text, name):
    if found := ERRORS.search(text):
        line = text[max(0, text.rfind("\n", 0, found.start()) + 1):text.find("\n", found.end())]
        raise RunError(f"{name}: ngspice reported '{line.strip()}'")


def cpu_since(started):
    """CPU seconds of every child process reaped since os.times() gave started."""
    now = os.times()
    return (now.children_user - started.children_user) + (now.children_system - started.children_system)


def stdcell_netlist():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), STDCELLS)
    if not path.is_file():
        raise RunError(f"missing {path}")
    return path


class Runner:
    """Writes each deck into the run folder and runs it in ngspice; characterise may run several side by side."""

    def __init__(self, folder, header, netlist, osdi=None):
        self.folder, self.header, self.netlist, self.osdi = Path(folder), Path(header), Path(netlist), osdi
        self.started = os.times()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"missing {path}")
        self.stdcells = stdcell_netlist()

    @property
    def cpu_s(self):
        """CPU time of every ngspice run since the runner was made, parallel runs included."""
        return cpu_since(self.started)

    def deck(self, body, extra=(), name=None, values=None):
        text = (BODIES / f"{body}.sp").read_text().replace("@root@", str(ROOT)).replace("@osdi@", str(self.osdi))
        for key, value in (values or {}).items():
            text = text.replace(f"@{key}@", str(value))
        includes = [self.header, self.netlist, self.stdcells, ROOT / "benches/lib/environment.spice",
                    ROOT / "ip/lonvet_analog.spice", *extra]
        name = name or body
        lines = [f"lonvet model bench: {name}", *(f'.include "{path}"' for path in includes), text, ".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines))
        return path

    def run(self, body, expected, extra=(), minutes=20, name=None, values=None):
        return parse_values(ngspice(self.deck(body, extra, name, values), minutes), expected)


def ngspice(deck, minutes):
    """Output of one batch run of the deck in its own folder, kept beside it as a log; any error raises."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck.stem}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise RunError(f"{deck.stem}: ngspice exited with {done.returncode}, see {log}")
    check_log(text, f"{deck.stem} ({log})")
    return text


def second_pole(f_unity, pm_deg):
    """Second pole and the first stage's unity frequency of a two-pole loop with this crossover and margin."""
    if not 0 < pm_deg < 180 or f_unity <= 0:
        raise RunError(f"no two-pole fit for a crossover at {f_unity} Hz with {pm_deg} degrees")
    lag = 90.0 - pm_deg
    # a margin of 90 degrees or more leaves the second pole far above the crossover
    p2 = f_unity / math.tan(math.radians(lag)) if lag > 0.5 else 100.0 * f_unity
    return p2, f_unity * math.hypot(1.0, f_unity / p2)


def wake_constant(values):
    """Time constant of the bias delay: the core drives once the delay passes half, and
    the output then needs leave_v over the slew rate to leave the ground."""
    slewing = values["leave_v"] / (values["slew_up_v_per_us"] * 1e6)
    delay = values["wake_delay_us"] * 1e-6 - slewing
    if delay <= 0:
        raise RunError(f"a wake delay of {values['wake_delay_us']} us is shorter than the slewing alone")
    return delay / math.log(2.0)


def unit_response(time, damping):
    """Step response of a second-order low-pass at a natural frequency of 1 rad/s."""
    if not damping > 0:
        raise RunError(f"no second-order response with a damping of {damping}")
    t = np.maximum(np.asarray(time, dtype=float), 0.0)
    if abs(damping - 1.0) < 1e-9:
        return 1.0 - np.exp(-t) * (1.0 + t)
    if damping < 1.0:
        ringing = math.sqrt(1.0 - damping ** 2)
        return 1.0 - np.exp(-damping * t) * (np.cos(ringing * t) + damping / ringing * np.sin(ringing * t))
    # the two real poles as exponentials, so that neither overflows
    spread = math.sqrt(damping ** 2 - 1.0)
    slow, fast = np.exp((spread - damping) * t), np.exp(-(spread + damping) * t)
    return 1.0 - 0.5 * (slow + fast) - 0.5 * damping / spread * (slow - fast)


def step_features(time, value, start, band=BAND):
    """Time to half, overshoot and time into the band of a step that begins at start.

    Times count from start, and levels are fractions of the swing from the value at start to the
    final value, the average over the last tenth of the record, which must stay within a tenth of
    the band."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 10 or not time[0] <= start:
        raise RunError("the record does not cover the step")
    t, v = time[after] - start, value[after]
    tail = t >= 0.9 * t[-1]
    final = np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0])
    initial = np.interp(start, time, value)
    swing = final - initial
    if not abs(swing) > 1e-3 * np.max(np.abs(v)):
        raise RunError("the record has no step")
    level = (v - initial) / swing
    if np.max(np.abs(level[tail] - 1.0)) > band / 10.0:
        raise RunError("the step is still moving in the last tenth of its record")

    k = np.nonzero(level >= 0.5)[0][0]
    half = t[k] if k == 0 else t[k - 1] + (0.5 - level[k - 1]) * (t[k] - t[k - 1]) / (level[k] - level[k - 1])
    overshoot = max(float(np.max(level)) - 1.0, 0.0)

    outside = np.nonzero(np.abs(level - 1.0) > band)[0]
    last = outside[-1]
    d0, d1 = abs(level[last] - 1.0) - band, abs(level[last + 1] - 1.0) - band
    settled = t[last] + d0 / (d0 - d1) * (t[last + 1] - t[last])
    return half, overshoot, settled


def unit_features(damping, band=BAND):
    """step_features of unit_response, in radians."""
    slowest = damping - math.sqrt(damping ** 2 - 1.0) if damping > 1.0 else damping
    span = 20.0 * (math.log(2.0 / band) + 2.0) / slowest
    time = np.linspace(0.0, span, 200001)
    return step_features(time, unit_response(time, damping), 0.0, band)


def second_order(half, overshoot, settled, band=BAND):
    """Natural frequency in Hz and damping of the second-order step response with these features.

    An overshoot sets the damping, and the time into the band the frequency. An overshoot under a
    tenth of the band counts as none, and the response is then critically damped or overdamped, with
    the damping from the ratio of the time into the band to the time to half. An overshoot of 100% or
    more, as a start-up kick gives, is beyond any second-order response, so the fit keeps the time to
    half with critical damping."""
    if not (math.isfinite(half) and math.isfinite(settled) and math.isfinite(overshoot)) \
            or half <= 0 or settled < half or overshoot < 0:
        raise RunError(f"no second-order fit to a half at {half:g} s, a band at {settled:g} s and "
                       f"an overshoot of {overshoot:g}")
    if overshoot >= 1.0:
        return float(unit_features(1.0, band)[0] / half) / (2.0 * math.pi), 1.0
    if overshoot > band / 10.0:
        damping = -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))
    else:
        ratio = settled / half

        def excess(damping):
            unit_half, _, unit_settled = unit_features(damping, band)
            return unit_settled / unit_half - ratio

        if excess(1.0) >= 0.0:
            damping = 1.0
        elif excess(MOST_DAMPING) <= 0.0:
            damping = MOST_DAMPING
        else:
            damping = brentq(excess, 1.0, MOST_DAMPING, xtol=1e-4)
    return float(unit_features(damping, band)[2] / settled) / (2.0 * math.pi), float(damping)


def start_figures(folder):
    """Features of the bias current's and the trim current's step after enable, from the records of their runs."""
    figures = {}
    for record, prefix in STARTS.items():
        time, (value, enable) = settling.read_wrdata(Path(folder) / record, 2)
        half, overshoot, settled = step_features(time, value, settling.rising_edge(time, enable))
        figures |= {f"{prefix}_half_us": half * 1e6, f"{prefix}_overshoot_pct": overshoot * 100.0,
                    f"{prefix}_band_us": settled * 1e6}
    return figures


def fit(values):
    """Model parameters, in SI units, from the figures of the block runs."""
    p2, ugb = second_pole(values["loop_ugb_mhz"] * 1e6, values["loop_pm_deg"])
    starts = {prefix: second_order(values[f"{prefix}_half_us"] * 1e-6, values[f"{prefix}_overshoot_pct"] / 100.0,
                                   values[f"{prefix}_band_us"] * 1e-6)
              for prefix in STARTS.values()}
    return {
        "a0_db": values["loop_a0_db"],
        "ugb_hz": ugb,
        # small-step rise time goes inversely with the unity-gain frequency
        "ugb_top_hz": ugb * values["rise_mid_ns"] / values["rise_top_ns"],
        "ugb_bottom_hz": ugb * values["rise_mid_ns"] / values["rise_bottom_ns"],
        "p2_hz": p2,
        "slew_up": values["slew_up_v_per_us"] * 1e6,
        "slew_down": values["slew_down_v_per_us"] * 1e6,
        "swing_low": max(values["swing_low_mv"], 0.0) * 1e-3,
        "swing_high": max(values["swing_high_mv"], 0.0) * 1e-3,
        "offset_mid": values["offset_mid_mv"] * 1e-3,
        "step": values["step_mv"] * 1e-3,
        "half_step": values["half_step_mv"] * 1e-3,
        "shift_aggressor": values.get("shift_aggressor_uv", 0.0) * 1e-6,
        "offset_comparator": values["offset_comparator_mv"] * 1e-3,
        "tau_mid": values["tau_mid_us"] * 1e-6,
        "bias_hz": starts["bias"][0],
        "bias_damping": starts["bias"][1],
        "tau_wake": wake_constant(values),
        "trim_hz": starts["trim"][0],
        "trim_damping": starts["trim"][1],
        "vok_rise": values["vok_rise_v"],
        "vok_fall": values["vok_fall_v"],
    }


def model_card(parameters, name="lonvet"):
    return f".model {name} lonvet_amp " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()) + "\n"


def characterise(runner, aggressor=True, workers=1):
    """Figures of the block runs; with workers above 1 the runs go side by side, one ngspice thread each."""
    bodies = [body for body in CHARACTERISATION if aggressor or body != "aggressor"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        printed = list(pool.map(lambda body: runner.run(body, CHARACTERISATION[body]), bodies))
    values = {}
    for body, figures in zip(bodies, printed):
        values |= {name: figures[name] for name in CHARACTERISATION[body]}
    return values | start_figures(runner.folder)


def wake_times(runner, parameters, workers=1):
    """Settling of the transistors' and the model's wake on the same deck at each of WAKE_CODES."""
    card = runner.folder / "model_card.spice"
    card.write_text(model_card(parameters))
    runs = [(body, code) for code in WAKE_CODES for body in ("wake", "wake_model")]

    def run(job):
        body, code = job
        runner.run(body, [], extra=[card] if body == "wake_model" else [], name=f"{body}_{code}",
                   values={"code": code})

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(run, runs))
    times = {}
    for code in WAKE_CODES:
        for who in ("transistors", "model"):
            time, (out, enable) = settling.read_wrdata(runner.folder / f"wake_{who}_{code}.txt", 2)
            start = settling.rising_edge(time, enable)
            times[code, who] = settling.settle_time(time, out, start)[0]
    return times


def wake_errors(times):
    """Difference of the model's settling from the transistors' in percent, at each code."""
    errors = {}
    for code in sorted({code for code, _ in times}):
        transistors, model = times[code, "transistors"], times[code, "model"]
        if not transistors > 0:
            raise RunError(f"the transistors' wake at code {code} settled at once, so no error can be formed")
        errors[code] = abs(model - transistors) / transistors * 100.0
    return errors


def worst_error(errors, codes):
    return max(errors[code] for code in codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osdi", default=str(ROOT / "build/model/lonvet_amp.osdi"))
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.osdi)
        if not Path(args.osdi).is_file():
            raise RunError(f"missing {args.osdi}; make model builds it")
        values = characterise(runner, workers=WORKERS)
        parameters = fit(values)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        times = wake_times(runner, parameters, workers=WORKERS)
        errors = wake_errors(times)
    except (KeyError, RunError, settling.RecordError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"p2_mhz = {parameters['p2_hz'] / 1e6:.6g}")
    print(f"bias_mhz = {parameters['bias_hz'] / 1e6:.6g}")
    print(f"bias_damping = {parameters['bias_damping']:.6g}")
    print(f"tau_wake_us = {parameters['tau_wake'] * 1e6:.6g}")
    print(f"trim_mhz = {parameters['trim_hz'] / 1e6:.6g}")
    print(f"trim_damping = {parameters['trim_damping']:.6g}")
    for code in WAKE_CODES:
        print(f"transistor_settle_code{code}_us = {times[code, 'transistors'] * 1e6:.6g}")
        print(f"model_settle_code{code}_us = {times[code, 'model'] * 1e6:.6g}")
    print(f"wake_error_pct = {errors[32]:.6g}")
    print(f"wake_code_error_pct = {worst_error(errors, (0, 63)):.6g}")
    print(f"cpu_s = {runner.cpu_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
