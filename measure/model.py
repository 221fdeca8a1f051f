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

from measure import settling

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "model"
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
    "delay": ["wake_delay_us", "leave_v"],
    "aggressor": ["shift_aggressor_uv"],
}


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

    def deck(self, body, extra=()):
        text = (BODIES / f"{body}.sp").read_text().replace("@root@", str(ROOT)).replace("@osdi@", str(self.osdi))
        includes = [self.header, self.netlist, self.stdcells, ROOT / "benches/lib/environment.spice",
                    ROOT / "ip/lonvet_analog.spice", *extra]
        lines = [f"lonvet model bench: {body}", *(f'.include "{path}"' for path in includes), text, ".end", ""]
        path = self.folder / f"{body}.sp"
        path.write_text("\n".join(lines))
        return path

    def run(self, body, expected, extra=(), minutes=20):
        return parse_values(ngspice(self.deck(body, extra), minutes), expected)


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


def fit(values):
    """Model parameters, in SI units, from the figures of the block runs."""
    p2, ugb = second_pole(values["loop_ugb_mhz"] * 1e6, values["loop_pm_deg"])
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
        "tau_wake": wake_constant(values),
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
    return values


def wake_error(runner, parameters):
    """Settling of the transistors' and the model's wake on the same conditions, and their difference in percent."""
    card = runner.folder / "model_card.spice"
    card.write_text(model_card(parameters))
    runner.run("wake", [])
    runner.run("wake_model", [], extra=[card])
    times = {}
    for who in ("transistors", "model"):
        time, (out, enable) = settling.read_wrdata(runner.folder / f"wake_{who}.txt", 2)
        start = settling.rising_edge(time, enable)
        times[who] = settling.settle_time(time, out, start)[0]
    if times["transistors"] <= 0:
        raise RunError("the transistors' wake settled at once, so no error can be formed")
    error = abs(times["model"] - times["transistors"]) / times["transistors"] * 100.0
    return times, error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osdi", default=str(ROOT / "build/model/lonvet_amp.osdi"))
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.osdi)
        if not Path(args.osdi).is_file():
            raise RunError(f"missing {args.osdi}; make model builds it")
        values = characterise(runner)
        parameters = fit(values)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        times, error = wake_error(runner, parameters)
    except (KeyError, RunError, settling.RecordError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"p2_mhz = {parameters['p2_hz'] / 1e6:.6g}")
    print(f"tau_wake_us = {parameters['tau_wake'] * 1e6:.6g}")
    print(f"transistor_settle_us = {times['transistors'] * 1e6:.6g}")
    print(f"model_settle_us = {times['model'] * 1e6:.6g}")
    print(f"wake_error_pct = {error:.6g}")
    print(f"cpu_s = {runner.cpu_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
