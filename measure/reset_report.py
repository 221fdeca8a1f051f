"""Unknown outputs of the reset test on the RTL and on the routed netlist."""

import re
import sys

from measure.cpu_time import CpuError, read_cpu

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")


class LogError(ValueError):
    pass


def read_log(lines):
    """Return (samples, unknown outputs) of one run of the reset testbench."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise LogError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    for name in ("samples", "unknown_outputs"):
        if name not in found:
            raise LogError(f"no {name} in the log (the test did not finish)")
    if found["samples"] == 0:
        raise LogError("no samples taken")
    return found["samples"], found["unknown_outputs"]


def main(argv):
    if len(argv) != 3:
        print("usage: reset_report RTL_LOG ROUTED_LOG CPU", file=sys.stderr)
        return 2
    figures = {}
    try:
        for view, path in zip(("rtl", "routed"), argv[:2]):
            with open(path) as handle:
                figures[view] = read_log(handle)
        with open(argv[2]) as handle:
            cpu = read_cpu(handle.read())
    except (OSError, LogError, CpuError) as error:
        print(f"reset_report: {error}", file=sys.stderr)
        return 1
    for view, (samples, unknown) in figures.items():
        print(f"{view}_samples = {samples}")
        print(f"{view}_unknown_outputs = {unknown}")
    total = sum(unknown for _, unknown in figures.values())
    print(f"unknown_outputs = {total}")
    print(f"cpu_s = {cpu:.2f}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
