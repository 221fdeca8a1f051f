"""Figures of the lonvet_sar OpenROAD flow, read from one run's own reports."""

import json
import re
import sys
from pathlib import Path

from measure.cpu_time import CpuError, read_cpu

CORNERS = ("slow", "fast")
RUN = "ihp-sg13g2/lonvet_sar/base"
SECTIONS = ("setup", "hold", "electrical", "constraints", "end")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\d+(?:\.\d+)?)\s*$")


class ReportError(ValueError):
    pass


def split_sections(text, corner):
    """Return the lines of each section of one corner report."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"report does not start with 'corner {corner}'")
    sections = {}
    current = None
    for line in lines[1:]:
        if line.strip() in SECTIONS:
            current = line.strip()
            if current in sections:
                raise ReportError(f"section {current} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise ReportError(f"text ahead of the first section: {line!r}")
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ReportError(f"missing sections: {', '.join(missing)} (the report was cut short)")
    return sections


def worst_slack(lines, check):
    slacks = [float(match.group(1)) for match in map(SLACK.match, lines) if match]
    if not slacks:
        raise ReportError(f"no {check} slack in the report")
    return min(slacks)


def read_corner(text, corner):
    """Return the worst setup and hold slack and the counts of one corner."""
    sections = split_sections(text, corner)
    return {
        "setup": worst_slack(sections["setup"], "setup"),
        "hold": worst_slack(sections["hold"], "hold"),
        "electrical": sum("(VIOLATED)" in line for line in sections["electrical"]),
        "constraints": sum(bool(line.strip()) for line in sections["constraints"]),
    }


def read_metric(metrics, key, name):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{name}: no number under {key}")
    return value


def check_derate(text):
    derates = {}
    for line in text.splitlines():
        match = DERATE.match(line.strip())
        if match:
            derates[match.group(1)] = float(match.group(2))
    if derates.get("early") != 0.95 or derates.get("late") != 1.05:
        raise ReportError(f"final constraints lack the 5% derate: {derates}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error


def figures(out):
    """Return the figures of the run in the folder `out`, in print order."""
    out = Path(out)
    logs, reports, results = (out / kind / RUN for kind in ("logs", "reports", "results"))
    route = read_json(logs / "5_2_route.json")
    final = read_json(logs / "6_report.json")
    check_derate(read_text(results / "6_final.sdc"))
    corners = {corner: read_corner(read_text(reports / f"6_corner_{corner}.rpt"), corner)
               for corner in CORNERS}

    # check_setup does not depend on the corner, so its warnings count once
    drc = read_metric(route, "detailedroute__route__drc_errors", "routing DRC")
    antenna = read_metric(route, "detailedroute__antenna__violating__nets", "antenna")
    electrical = sum(corner["electrical"] for corner in corners.values())
    constraints = max(corner["constraints"] for corner in corners.values())

    result = {
        "violations": drc + antenna + electrical + constraints,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
        "constraint_warnings": constraints,
        "setup_slack_ns": min(corner["setup"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold"] for corner in corners.values()),
    }
    for name, corner in corners.items():
        result[f"setup_slack_{name}_ns"] = corner["setup"]
        result[f"hold_slack_{name}_ns"] = corner["hold"]
    result["area_um2"] = read_metric(final, "finish__design__core__area", "core area")
    result["die_area_um2"] = read_metric(final, "finish__design__die__area", "die area")
    result["cell_area_um2"] = read_metric(final, "finish__design__instance__area__stdcell",
                                          "cell area")
    result["cells"] = read_metric(final, "finish__design__instance__count__stdcell", "cells")
    result["cpu_s"] = read_cpu(read_text(out / "cpu.txt"))
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: flow_report OUT", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except (ReportError, CpuError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
