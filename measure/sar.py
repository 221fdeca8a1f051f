"""Self-checking calibration bench: the Verilog-A model of the analog with the logic through d_cosim."""
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import model, settling
from measure.bench_log import read_misses

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "sar" / "sequence.sp"
MISSES = ROOT / "tests" / "cases" / "sar_misses.txt"
COSIM = ROOT / "build" / "cosim" / "lonvet_sar_cosim.so"
OSDI = ROOT / "build" / "model" / "lonvet_amp.osdi"
# decks side by side, one ngspice thread each, to shorten the bench's wall time
WORKERS = 3

SIGNALS = ["vddl", "vdd", "in", "out", "vos", "en", "vok", "ready", "sel_cal", "fb_open",
           "code0", "code1", "code2", "code3", "code4", "code5"]

MID_CODE = 32
OFFSET_LIMIT = 1e-3
FINE_MARGIN = 0.1e-3
FINE_POINTS = 12
CYCLES = 50
PULSE = 50e-9
DIP_SUPPLY = 2.7

# a segment holds one calibration (26.7 us) and the read of its residual
CLOCK = 100e-9
SEGMENT = 30e-6
FIRST = 32e-6
SETTLE = 1e-6
READ = 1e-6


class BenchError(RuntimeError):
    pass


def ideal_code(offset, step):
    """Code that leaves the smallest residual for an offset at mid-scale."""
    return int(np.clip(round(MID_CODE - offset / step), 0, 63))


def transition(code, step, half_step):
    """Offset at which the loop's result moves between code and code + 1.

    The trial of code + 1 is kept while its offset, half_step included, is below zero.
    """
    return -step * (code + 1 - MID_CODE) - half_step


class Wave:
    """Piecewise-linear source, built forwards in time."""

    def __init__(self, value=0.0):
        self.points = [(0.0, value)]

    @property
    def value(self):
        return self.points[-1][1]

    def to(self, time, value, edge=1e-9):
        last_time = self.points[-1][0]
        if time < last_time:
            raise ValueError(f"a wave cannot go back from {last_time:g} s to {time:g} s")
        if time > last_time:
            self.points.append((time, self.value))
        self.points.append((time + edge, value))

    def pulse(self, time, width, value, edge=1e-9):
        rest = self.value
        self.to(time, value, edge)
        self.to(time + width, rest, edge)

    def spice(self, name, node):
        pairs = [f"{time:.10g} {value:.8g}" for time, value in self.points]
        rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


class Sequence:
    """Stimuli of one transient; the judge reads its record afterwards."""

    def __init__(self, name, supply, logic_supply, offset_mid, offset, ramp=0.5e-6, ramp_start=0.0, enable=1e-6):
        self.name, self.supply, self.logic, self.offset_mid = name, supply, logic_supply, offset_mid
        self.vdd = Wave()
        self.vdd.to(ramp_start, supply, ramp)
        self.rst = Wave()
        self.rst.to(0.3e-6, logic_supply)
        self.en = Wave()
        self.en.to(enable, logic_supply)
        self.cal = Wave()
        self.vos = Wave(offset - offset_mid)
        self.offsets = [offset]
        self.stop = 0.0
        self.judge = None

    def move(self, time, offset):
        self.vos.to(time, offset - self.offset_mid)
        self.offsets.append(offset)

    def recalibrate(self, time, offset):
        """Move the offset, raise cal 0.5 us later; returns the end of the segment."""
        self.move(time, offset)
        self.cal.pulse(time + 0.5e-6, 1e-6, self.logic)
        return time + SEGMENT

    def stimulus(self):
        return "\n".join([self.vdd.spice("vdd", "vdd"), self.rst.spice("vrst", "rst_pin"),
                          self.en.spice("ven", "en_pin"), self.cal.spice("vcal", "cal_pin"),
                          self.vos.spice("vvos", "vos"), ""])


class Record:
    """Signals of a run from its wrdata file; logic levels against half of the final vddl."""

    def __init__(self, path):
        self.time, columns = settling.read_wrdata(path, len(SIGNALS))
        self.signals = dict(zip(SIGNALS, columns))
        self.signals["error"] = self.signals["out"] - self.signals["in"]
        self.half = 0.5 * float(self.signals["vddl"][-1])

    def covers(self, start, stop):
        return self.time[0] <= start <= stop <= self.time[-1]

    def logic(self, name):
        return self.signals[name] - self.half

    def edges(self, name, rising=True, start=-math.inf, stop=math.inf):
        level = self.logic(name) if rising else -self.logic(name)
        k = np.nonzero((level[:-1] <= 0) & (level[1:] > 0))[0]
        times = self.time[k] - level[k] * (self.time[k + 1] - self.time[k]) / (level[k + 1] - level[k])
        return times[(times >= start) & (times <= stop)]

    def high_at(self, name, time):
        if not self.covers(time, time):
            return None
        return bool(np.interp(time, self.time, self.logic(name)) > 0)

    def code_at(self, time):
        bits = [self.high_at(f"code{k}", time) for k in range(6)]
        if None in bits:
            return None
        return sum(bit << k for k, bit in enumerate(bits))

    def codes(self, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        values = np.zeros(np.count_nonzero(inside), dtype=int)
        for k in range(6):
            values += (self.logic(f"code{k}")[inside] > 0).astype(int) << k
        return sorted(set(values.tolist()))

    def always(self, name, high, start, stop):
        if not self.covers(start, stop):
            return False
        inside = (self.time >= start) & (self.time <= stop)
        level = self.logic(name)[inside] > 0
        return bool(np.all(level) if high else not np.any(level))

    def mean(self, name, start, stop):
        if not self.covers(start, stop) or stop <= start:
            return None
        value = self.signals[name]
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(self.time))))
        return float((np.interp(stop, self.time, integral) - np.interp(start, self.time, integral)) / (stop - start))

    def worst(self, name, start, stop):
        """Largest magnitude of a signal over a window, its end points included."""
        if not self.covers(start, stop):
            return None
        value = self.signals[name]
        inside = value[(self.time >= start) & (self.time <= stop)]
        ends = np.interp([start, stop], self.time, value)
        return float(np.max(np.abs(np.concatenate((inside, ends)))))


@dataclass
class Calibration:
    start: float
    end: float | None
    done: bool


def calibrations(record):
    """Each high pulse of sel_cal; done when ready is high 0.3 us after it ends."""
    falls = record.edges("sel_cal", rising=False)
    found = []
    for start in record.edges("sel_cal"):
        later = falls[falls > start]
        end = float(later[0]) if len(later) else None
        done = end is not None and bool(record.high_at("ready", end + 0.3e-6))
        found.append(Calibration(float(start), end, done))
    return found


def first_after(found, time):
    later = [calibration for calibration in found if calibration.start > time]
    return later[0] if later else None


def containing(found, time):
    for calibration in found:
        if calibration.start <= time and (calibration.end is None or time <= calibration.end):
            return calibration
    return None


def microseconds(time):
    return "none" if time is None else f"{time * 1e6:.3f} us"


class Checks:
    """Pass and FAIL lines, each with what it expected and what it got."""

    def __init__(self, misses=()):
        self.misses = set(misses)
        self.lines = []
        self.failed = []

    def expect(self, name, passed, expected, got):
        if any(line.split()[1] == f"{name}:" for line in self.lines):
            raise BenchError(f"check {name} is made twice")
        self.lines.append(f"{'pass' if passed else 'FAIL'}  {name}: expected {expected}, got {got}")
        if not passed:
            self.failed.append(name)

    @property
    def listed(self):
        return [name for name in self.failed if any(name.startswith(miss) for miss in self.misses)]

    @property
    def unlisted(self):
        listed = set(self.listed)
        return [name for name in self.failed if name not in listed]


def check_trim(checks, name, record, calibration, offset, parameters, before, residual_limit=OFFSET_LIMIT):
    """Code within one of the ideal code and the residual at VDD/2 after a calibration; returns the code."""
    ideal = ideal_code(offset, parameters["step"])
    expected_code = f"{ideal} +- 1 for an offset of {offset * 1e3:+.3f} mV"
    expected_residual = f"|out - in| <= {(residual_limit or 0) * 1e3:.3g} mV at VDD/2"
    if calibration is None or not calibration.done:
        checks.expect(f"{name}_code", False, expected_code, "no completed calibration")
        if residual_limit is not None:
            checks.expect(f"{name}_residual", False, expected_residual, "no completed calibration")
        return None
    code = record.code_at(calibration.end + 0.5e-6)
    checks.expect(f"{name}_code", code is not None and abs(code - ideal) <= 1, expected_code,
                  f"{code} at {microseconds(calibration.end)}")
    if residual_limit is None:
        return code
    start = calibration.end + SETTLE
    if start + READ > before:
        checks.expect(f"{name}_residual", False, expected_residual,
                      f"calibration ended at {microseconds(calibration.end)}, too late to read before {microseconds(before)}")
        return code
    residual = record.mean("error", start, start + READ)
    checks.expect(f"{name}_residual", residual is not None and abs(residual) <= residual_limit, expected_residual,
                  "no record" if residual is None else f"{residual * 1e3:+.4f} mV")
    return code


def check_abandoned(checks, name, record, found, time, restored, rerun_after=None):
    """A calibration under way at time is abandoned, the code restored and ready held low; returns the rerun."""
    running = containing(found, time)
    checks.expect(f"{name}_in_integration", running is not None and bool(record.high_at("fb_open", time)),
                  f"an integration under way at {microseconds(time)}",
                  "no calibration" if running is None else f"fb_open {'high' if record.high_at('fb_open', time) else 'low'}")
    if running is None:
        return None
    stopped = running.end is not None and not running.done and running.end - time <= 0.5e-6
    checks.expect(f"{name}_abandoned", stopped, "sel_cal low within 0.5 us, ready low",
                  f"sel_cal low at {microseconds(running.end)}, ready {'high' if running.done else 'low'}")
    rerun = first_after(found, time)
    gap_end = rerun.start if rerun is not None else (running.end or time) + 1e-6
    middle = 0.5 * ((running.end or time) + gap_end)
    code = record.code_at(middle)
    checks.expect(f"{name}_restored", code == restored, f"code {restored} between the abandoned run and the next",
                  f"{code} at {microseconds(middle)}")
    after = rerun_after if rerun_after is not None else time
    began = rerun is not None and after <= rerun.start <= after + 1e-6
    checks.expect(f"{name}_rerun", began, f"a new calibration within 1 us after {microseconds(after)}",
                  "none" if rerun is None else f"sel_cal high at {microseconds(rerun.start)}")
    ready_low = rerun is not None and rerun.end is not None and record.always("ready", False, time, rerun.end - 50e-9)
    checks.expect(f"{name}_ready_low", ready_low, "ready low until the new calibration ends",
                  "low" if ready_low else "high, or no end of the new calibration")
    return rerun


def integration_middle(start, bit):
    """Middle of the open-loop integration of a bit, 0 being the first decided."""
    return start + (10 + 10 + 15 + 42 * bit) * CLOCK


def reset_start(parameters, enable):
    """Expected start of the calibration after reset: the model's bias wake, then the synchronisers."""
    return enable + parameters["tau_wake"] * math.log(2.0) + 4 * CLOCK


def recal_start(cal_edge):
    return cal_edge + 5 * CLOCK


def case_cycles(parameters, supply, logic):
    offset = 4.1e-3
    sequence = Sequence("cycles", supply, logic, parameters["offset_mid"], offset)
    phases = []
    time = FIRST
    for _ in range(CYCLES):
        sequence.en.to(time, 0.0)
        sequence.en.to(time + 1e-6, logic)
        phases.append((time + 1e-6, time + 3e-6))
        time += 3e-6
    sequence.stop = time

    def judge(record, checks):
        found = calibrations(record)
        first = found[0] if found else None
        code = check_trim(checks, "cycles_first", record, first, offset, parameters, FIRST)
        checks.expect("cycles_calibrations", len(found) == 1, "1 calibration in the run, none on the wakes", len(found))
        if first is None or first.end is None or code is None:
            for name in ("cycles_code_kept", "cycles_ready_kept", "cycles_wakes", "cycles_released", "cycles_settle"):
                checks.expect(name, False, "a first calibration to start from", "none")
            return
        seen = record.codes(first.end + 0.5e-6, sequence.stop)
        checks.expect("cycles_code_kept", seen == [code], f"code {code} to the end", seen)
        kept = record.always("ready", True, first.end + 0.3e-6, sequence.stop)
        checks.expect("cycles_ready_kept", kept, "ready high to the end", "high" if kept else "low at some time")
        wakes = len(record.edges("en", start=FIRST))
        checks.expect("cycles_wakes", wakes == CYCLES, f"{CYCLES} enables after the first calibration", wakes)
        released = [record.mean("error", on - 0.1e-6, on) for on, _ in phases]
        highest = max((value for value in released if value is not None), default=None)
        checks.expect("cycles_released", None not in released and highest < -0.1,
                      "out below in by more than 0.1 V at the end of every power-down",
                      f"out - in up to {highest:+.3f} V" if highest is not None else "no record")
        settled = [record.worst("error", end - 0.3e-6, end) for _, end in phases]
        worst = max(range(len(settled)), key=lambda k: -1 if settled[k] is None else settled[k])
        checks.expect("cycles_settle", None not in settled and settled[worst] <= OFFSET_LIMIT,
                      f"|out - in| <= {OFFSET_LIMIT * 1e3:g} mV over the last 0.3 us of every wake",
                      "no record" if settled[worst] is None else f"{settled[worst] * 1e3:.4f} mV at wake {worst + 1}")

    sequence.judge = judge
    return sequence


def case_moves(parameters, supply, logic):
    moves = [("plus_1mv", 1e-3), ("minus_1mv", -1e-3), ("minus_8mv", -8e-3), ("plus_8mv", 8e-3)]
    offset = -2.3e-3
    sequence = Sequence("moves", supply, logic, parameters["offset_mid"], offset)
    plan = []
    time = FIRST
    for name, move in moves:
        offset += move
        end = sequence.recalibrate(time, offset)
        plan.append((name, move, offset, time, end))
        time = end
    sequence.stop = time

    def judge(record, checks):
        found = calibrations(record)
        previous = check_trim(checks, "moves_start", record, found[0] if found else None, sequence.offsets[0],
                              parameters, FIRST)
        for name, move, offset, start, end in plan:
            inside = [calibration for calibration in found if start < calibration.start < end]
            checks.expect(f"moves_{name}_once", len(inside) == 1, "1 calibration for the cal edge", len(inside))
            code = check_trim(checks, f"moves_{name}", record, inside[0] if inside else None, offset, parameters, end)
            shift = round(-move / parameters["step"])
            moved = None if code is None or previous is None else code - previous
            checks.expect(f"moves_{name}_tracks", moved is not None and abs(moved - shift) <= 1,
                          f"code moved by {shift:+d} +- 1", "none" if moved is None else f"{moved:+d}")
            previous = code

    sequence.judge = judge
    return sequence


def case_aborts(parameters, supply, logic):
    offsets = [3.4e-3, -1.7e-3, 5.3e-3]
    sequence = Sequence("aborts", supply, logic, parameters["offset_mid"], offsets[0])

    # short enable pulses inside the third integration after reset and the fourth of a recalibration
    first_pulse = integration_middle(reset_start(parameters, 1e-6), 2)
    sequence.en.pulse(first_pulse, PULSE, 0.0)
    second = first_pulse + SEGMENT
    second_pulse = integration_middle(recal_start(second + 0.5e-6), 3)
    sequence.recalibrate(second, offsets[1])
    sequence.en.pulse(second_pulse, PULSE, 0.0)

    # supply dip below vok's fall level, which it crosses 0.15 us after the
    # start, in the second integration of a recalibration
    third = second_pulse + SEGMENT
    dip = integration_middle(recal_start(third + 0.5e-6), 1) - 0.15e-6
    sequence.recalibrate(third, offsets[2])
    sequence.vdd.to(dip, DIP_SUPPLY, 0.2e-6)
    sequence.vdd.to(dip + 1.2e-6, supply, 0.2e-6)
    sequence.stop = dip + 1.4e-6 + SEGMENT

    def judge(record, checks):
        found = calibrations(record)
        rerun = check_abandoned(checks, "aborts_reset_pulse", record, found, first_pulse, MID_CODE)
        code = check_trim(checks, "aborts_reset_pulse", record, rerun, offsets[0], parameters, second)

        rerun = check_abandoned(checks, "aborts_recal_pulse", record, found, second_pulse, code)
        code = check_trim(checks, "aborts_recal_pulse", record, rerun, offsets[1], parameters, third)

        falls = record.edges("vok", rising=False, start=dip, stop=dip + 1.4e-6)
        rises = record.edges("vok", start=dip, stop=dip + 2e-6)
        dropped = len(falls) == 1 and len(rises) == 1
        checks.expect("aborts_vok_dip", dropped, "vok falls and rises once in the supply dip",
                      f"{len(falls)} falls and {len(rises)} rises")
        if not dropped:
            check_trim(checks, "aborts_vok", record, None, offsets[2], parameters, sequence.stop)
            return
        rerun = check_abandoned(checks, "aborts_vok", record, found, float(falls[0]), code, float(rises[0]))
        check_trim(checks, "aborts_vok", record, rerun, offsets[2], parameters, sequence.stop)

    sequence.judge = judge
    return sequence


def case_ramps(parameters, supply, logic):
    offsets = [-5.6e-3, 7.2e-3]
    fast = Sequence("ramps", supply, logic, parameters["offset_mid"], offsets[0],
                    ramp=10e-6, ramp_start=0.5e-6, enable=0.4e-6)
    fast_end = 40e-6

    # the logic on vddl keeps its code through a supply cycle, so it is reset
    # with the supply down to get a calibration from the slow ramp
    slow_start = 45e-6
    fast.vdd.to(fast_end, 0.0, 1e-6)
    fast.rst.to(42e-6, 0.0)
    fast.rst.to(43e-6, logic)
    fast.move(43e-6, offsets[1])
    fast.vdd.to(slow_start, supply, 100e-6)
    fast.stop = slow_start + 100e-6 + 32e-6

    def judge(record, checks):
        found = calibrations(record)
        for name, start, stop, offset in (("ramp_fast", 0.0, fast_end, offsets[0]),
                                          ("ramp_slow", slow_start, fast.stop, offsets[1])):
            rises = record.edges("vok", start=start, stop=stop)
            calibration = first_after(found, start)
            waited = len(rises) == 1 and calibration is not None and calibration.start > rises[0]
            checks.expect(f"{name}_waits", waited, "one vok rise, then the calibration",
                          f"{len(rises)} vok rises, sel_cal high at {microseconds(calibration and calibration.start)}")
            check_trim(checks, name, record, calibration, offset, parameters, stop)
        counts = [sum(start <= calibration.start < stop for calibration in found)
                  for start, stop in ((0.0, slow_start), (slow_start, fast.stop))]
        checks.expect("ramp_calibrations", counts == [1, 1], "one calibration on each ramp", counts)

    fast.judge = judge
    return fast


def range_offsets(step):
    """Offsets across the trim range: the specification's points, the two end codes and past them."""
    top, bottom = -step * (63 - MID_CODE), -step * (0 - MID_CODE)
    low, high = sorted((top, bottom))
    outside = 3e-3
    return [("below_range", low - outside, False), ("range_low_end", low, True),
            ("minus_16mv", -16e-3, True), ("minus_14mv", -14e-3, True), ("minus_7mv", -7e-3, True),
            ("plus_7mv", 7e-3, True), ("plus_14mv", 14e-3, True), ("plus_16mv", 16e-3, True),
            ("range_high_end", high, True), ("above_range", high + outside, False)]


def case_range(parameters, supply, logic):
    points = range_offsets(parameters["step"])
    sequence = Sequence("range", supply, logic, parameters["offset_mid"], points[0][1])
    plan = [(points[0], 0.0, FIRST)]
    time = FIRST
    for point in points[1:]:
        end = sequence.recalibrate(time, point[1])
        plan.append((point, time, end))
        time = end
    sequence.stop = time

    def judge(record, checks):
        found = calibrations(record)
        for (name, offset, trimmable), start, end in plan:
            calibration = first_after(found, start)
            if calibration is not None and calibration.start > end:
                calibration = None
            code = check_trim(checks, f"range_{name}", record, calibration, offset, parameters, end,
                              OFFSET_LIMIT if trimmable else None)
            if not trimmable:
                edge = ideal_code(offset, parameters["step"])
                checks.expect(f"range_{name}_edge", code == edge, f"code {edge}, the end of the range", code)

    sequence.judge = judge
    return sequence


def fine_offsets(parameters):
    """Offsets spread over one step, centred on the predicted move between two codes near the part's own offset."""
    step, half_step = parameters["step"], parameters["half_step"]
    code = min(max(ideal_code(parameters["offset_mid"], step), 0), 62)
    centre = transition(code, step, half_step)
    return [centre + step * ((k + 0.5) / FINE_POINTS - 0.5) for k in range(FINE_POINTS)]


def case_fine(parameters, supply, logic):
    offsets = fine_offsets(parameters)
    sequence = Sequence("fine", supply, logic, parameters["offset_mid"], offsets[0])
    plan = [(offsets[0], 0.0, FIRST)]
    time = FIRST
    for offset in offsets[1:]:
        end = sequence.recalibrate(time, offset)
        plan.append((offset, time, end))
        time = end
    sequence.stop = time
    step = abs(parameters["step"])
    limit = step / 2 + FINE_MARGIN

    def judge(record, checks):
        found = calibrations(record)
        codes = []
        for number, (offset, start, end) in enumerate(plan, 1):
            calibration = first_after(found, start)
            if calibration is not None and calibration.start > end:
                calibration = None
            codes.append(check_trim(checks, f"fine_{number:02d}", record, calibration, offset, parameters, end, limit))
        complete = None not in codes
        # the code falls as the offset rises when the step is positive
        direction = -1 if parameters["step"] > 0 else 1
        ordered = complete and all(direction * (after - before) >= 0 for before, after in zip(codes, codes[1:]))
        checks.expect("fine_monotonic", ordered, "codes in order of the offset", codes)
        spread = max(codes) - min(codes) if complete else None
        checks.expect("fine_one_step", spread == 1, "codes that span exactly one step across the sweep", codes)

    sequence.judge = judge
    return sequence


CASES = {"cycles": case_cycles, "moves": case_moves, "aborts": case_aborts, "ramps": case_ramps,
         "range": case_range, "fine": case_fine}


class Simulator:
    """Writes the decks of the cases into the run folder and runs each in ngspice."""

    def __init__(self, folder, header, card, osdi=OSDI, cosim=COSIM, minutes=10):
        self.folder, self.header, self.card = Path(folder), Path(header), Path(card)
        self.osdi, self.cosim, self.minutes = Path(osdi), Path(cosim), minutes
        self.stdcells = model.stdcell_netlist()
        for path in (self.header, self.card, self.osdi, self.cosim):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def deck(self, sequence):
        stimulus = self.folder / f"{sequence.name}_stimulus.spice"
        stimulus.write_text(sequence.stimulus())
        body = BODY.read_text()
        for key, value in {"@osdi@": self.osdi, "@stop@": f"{sequence.stop:.10g}", "@case@": sequence.name,
                           "@signals@": " ".join(f"v({name})" for name in SIGNALS)}.items():
            body = body.replace(key, str(value))
        includes = [self.header, self.stdcells, ROOT / "benches/lib/environment.spice", self.card, stimulus]
        lines = [f"lonvet calibration bench on the model: {sequence.name}",
                 *(f'.include "{path}"' for path in includes),
                 f'.model sar d_cosim simulation="{self.cosim}"', body, ".end", ""]
        path = self.folder / f"{sequence.name}.sp"
        path.write_text("\n".join(lines))
        return path

    def run(self, sequence):
        model.ngspice(self.deck(sequence), self.minutes)
        return Record(self.folder / f"{sequence.name}.txt")


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise BenchError(f"${name} is not set; signoff sets it for a command bench") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="*", choices=list(CASES), default=list(CASES))
    parser.add_argument("--misses", default=str(MISSES))
    args = parser.parse_args(argv)
    started = os.times()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        supply, logic = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDL"))
        misses = read_misses(args.misses)

        # no case turns the aggressor on, so its run is left out
        runner = model.Runner(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), OSDI)
        parameters = model.fit(model.characterise(runner, aggressor=False, workers=WORKERS))
        (folder / "sar_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        card = folder / "sar_model.spice"
        card.write_text(model.model_card(parameters, "lonvet"))

        simulator = Simulator(folder, environment("SIGNOFF_HEADER"), card)
        checks = Checks(misses)
        sequences = [CASES[name](parameters, supply, logic) for name in args.cases]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            records = list(pool.map(simulator.run, sequences))
        for sequence, record in zip(sequences, records):
            sequence.judge(record, checks)
    except (BenchError, model.RunError, settling.RecordError, KeyError, ValueError, OSError) as problem:
        print(f"sar: {problem} (after {model.cpu_since(started):.1f} s of ngspice CPU)", file=sys.stderr)
        return 1
    cpu_s = model.cpu_since(started)

    listed, unlisted = checks.listed, checks.unlisted
    summary = [f"checks = {len(checks.lines)}", f"listed_misses = {len(listed)}", f"failures = {len(unlisted)}",
               f"cpu_s = {cpu_s:.2f}"]
    (folder / "sar.log").write_text("\n".join(checks.lines + summary) + "\n")
    for line in checks.lines:
        if line.startswith("FAIL") and line.split()[1].rstrip(":") in unlisted:
            print(line)
    print(f"step_mv = {parameters['step'] * 1e3:.6g}")
    print(f"half_step_mv = {parameters['half_step'] * 1e3:.6g}")
    print(f"offset_mid_mv = {parameters['offset_mid'] * 1e3:.6g}")
    for line in summary:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
