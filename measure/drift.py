"""Trim search and post-trim offset drift from the operating-point logs of the drift bench."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

TRIM_TEMPERATURE = 27.0
COLD = 0.0
HOT = 85.0
MID_CODE = 32
CODES = range(64)
SEARCH_LIMIT = 10

# offset change per code step, used only until two codes have been run
NOMINAL_STEP = 0.55e-3

_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
_VALUE = re.compile(r"^(code|offset|cpu_s) = (\S+)\s*$")
_FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|interrupted", re.I)


class RecordError(ValueError):
    pass


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError as error:
        raise RecordError(f"{path}:{number}: {error}") from error
    if not math.isfinite(value):
        raise RecordError(f"{path}:{number}: value that is not finite")
    return value


def read_log(path):
    """Return (code, {temperature: offset in V}, cpu seconds) of one ngspice log of the bench."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    code, cpu, temperature, offsets = None, None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if _FAILURE.search(line):
            raise RecordError(f"{path}:{number}: {line.strip()}")
        if found := _TEMPERATURE.search(line):
            temperature = _number(found[1], path, number)
            continue
        found = _VALUE.match(line.strip())
        if not found:
            continue
        value = _number(found[2], path, number)
        if found[1] == "code":
            code = value
        elif found[1] == "cpu_s":
            cpu = value
        else:
            # each offset belongs to the analysis reported just before it
            if temperature is None:
                raise RecordError(f"{path}:{number}: offset with no analysis temperature before it")
            if temperature in offsets:
                raise RecordError(f"{path}:{number}: second offset at {temperature:g} C")
            offsets[temperature] = value
            temperature = None
    if code is None or code != int(code) or int(code) not in CODES:
        raise RecordError(f"{path}: no code from 0 to 63")
    if not offsets:
        raise RecordError(f"{path}: no offset")
    if cpu is None:
        raise RecordError(f"{path}: no cpu_s")
    return int(code), offsets, cpu


def collect(paths):
    """Return ({(code, temperature): offset}, total cpu seconds) over the logs."""
    table, cpu = {}, 0.0
    if not paths:
        raise RecordError("no logs")
    for path in paths:
        code, offsets, seconds = read_log(path)
        for temperature, offset in offsets.items():
            if (code, temperature) in table:
                raise RecordError(f"{path}: code {code} at {temperature:g} C is in two logs")
            table[code, temperature] = offset
        cpu += seconds
    return table, cpu


def at_temperature(table, temperature):
    return {code: offset for (code, at), offset in table.items() if abs(at - temperature) < 0.01}


def best_code(offsets):
    """Code with the smallest |offset|; the lower code wins a tie."""
    return min(sorted(offsets), key=lambda code: abs(offsets[code]))


def next_code(offsets):
    """Next code to run in the trim search, or None once the best code and both its neighbours have run."""
    if not offsets:
        return MID_CODE
    if len(offsets) >= SEARCH_LIMIT:
        raise RecordError(f"no best code after {len(offsets)} codes")
    best = best_code(offsets)
    codes = np.array(sorted(offsets), dtype=float)
    step = NOMINAL_STEP
    if len(codes) > 1:
        step = np.polyfit(codes, [offsets[code] for code in sorted(offsets)], 1)[0]
    if step != 0:
        target = int(np.clip(round(best - offsets[best] / step), CODES[0], CODES[-1]))
        if target not in offsets:
            return target
    for neighbour in (best - 1, best + 1):
        if neighbour in CODES and neighbour not in offsets:
            return neighbour
    return None


def trimmed_code(table):
    """The best code of a finished search at the trim temperature."""
    trim = at_temperature(table, TRIM_TEMPERATURE)
    if not trim:
        raise RecordError(f"no offset at {TRIM_TEMPERATURE:g} C")
    if (missing := next_code(trim)) is not None:
        raise RecordError(f"the trim search is not finished, code {missing} has not run")
    best = best_code(trim)

    # a code that never reaches the DAC leaves every offset the same
    for neighbour in (best - 1, best + 1):
        if neighbour in trim and abs(trim[neighbour] - trim[best]) < NOMINAL_STEP / 4:
            raise RecordError(f"codes {best} and {neighbour} give the same offset")
    return best


def figures(table):
    """The bench's figures from the table of offsets; raises where the search or a run is incomplete."""
    code = trimmed_code(table)
    result = {"code": code}
    for name, temperature in (("offset_27_mv", TRIM_TEMPERATURE), ("offset_0_mv", COLD), ("offset_85_mv", HOT)):
        if (code, temperature) not in table:
            raise RecordError(f"no offset at {temperature:g} C for code {code}")
        result[name] = table[code, temperature] * 1e3
    result["drift_uv_per_c"] = abs(table[code, HOT] - table[code, COLD]) / (HOT - COLD) * 1e6

    # the same at mid-scale, where the trim DAC's two outputs are nearly equal
    if (MID_CODE, HOT) in table and (MID_CODE, COLD) in table:
        result["drift_mid_uv_per_c"] = abs(table[MID_CODE, HOT] - table[MID_CODE, COLD]) / (HOT - COLD) * 1e6
        result["offset_mid_mv"] = table[MID_CODE, TRIM_TEMPERATURE] * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["check", "next", "best", "figures"])
    parser.add_argument("logs", nargs="+", type=Path)
    args = parser.parse_args(argv)
    table, cpu = collect(args.logs)
    if args.action == "next":
        code = next_code(at_temperature(table, TRIM_TEMPERATURE))
        if code is not None:
            print(code)
    elif args.action == "best":
        print(trimmed_code(table))
    elif args.action == "figures":
        for name, value in figures(table).items():
            print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
        print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
