"""Print doc/crossings.rst from the last run of crossings/crossings.toml; make crossings writes it."""

import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "crossings.toml"
RUN = ROOT / "build" / "signoff" / "crossings"

HEAD = """Crossings
=========

The blocks are run once, outside CI, at the crossings that the specification's
ranges allow, on top of the three corners of the sign-off. Each row below is
held to the limit of the row it stands for. The core is the extracted layout
and every other block is its schematic. A cell that shows *no value* is a run
that stopped or did not print the figure, and it counts as a failure.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
"""


class TableError(RuntimeError):
    pass


def figure_value(log, figure):
    """Last value printed for figure, with or without the block's prefix."""
    pattern = re.compile(rf"^(?:\w+\.)?{re.escape(figure)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(log)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError as error:
        raise TableError(f"{figure}: unreadable value {found[-1]!r}") from error


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts) if parts else "reported"


def meets(row, value):
    if value is None:
        return False
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def inputs_match(report):
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def main():
    config = tomllib.loads(CONFIG.read_text())
    report_path = RUN / "report.json"
    if not report_path.is_file():
        raise TableError(f"no report at {report_path}; run make crossings first")
    report = json.loads(report_path.read_text())
    corners = config["corner"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    changed = inputs_match(report)

    lines = [HEAD]
    for corner in corners:
        lines.append(f"   * - {corner['name']}\n     - {corner['process']}\n     - {corner['vdd']} V\n"
                     f"     - {corner['temp']} C\n     - {corner['res']}\n")
    lines.append("\n.. list-table:: Results\n   :header-rows: 1\n\n   * - Row\n     - Limit\n")
    for corner in corners:
        lines.append(f"     - {corner['name']}\n")

    failures = 0
    for row in config["spec"]:
        bench, figure = row["figure"].split(".", 1)
        lines.append(f"   * - {row['name']}\n     - {limit_text(row)}\n")
        for corner in corners:
            if "corners" in row and corner["name"] not in row["corners"]:
                lines.append("     - not run\n")
                continue
            log_path = RUN / "spec" / bench / corner["name"] / "run.log"
            value = figure_value(log_path.read_text(errors="replace"), figure) if log_path.is_file() else None
            if value is None:
                lines.append("     - *no value*\n")
                failures += 1
                continue
            if meets(row, value):
                lines.append(f"     - {value:.4g}\n")
            else:
                lines.append(f"     - {value:.4g} (fails)\n")
                failures += 1

    verdict = report.get("verdict", "unknown")
    lines.append(f"\nThe table was written by ``doc/crossings_table.py`` from the run of ``make crossings``"
                 f" (``signoff run crossings/crossings.toml``), verdict {verdict}, with {failures}"
                 f" failing cells. ")
    if changed:
        lines.append(f"The run read files that differ from commit {commit}: {', '.join(sorted(changed))}.\n")
    else:
        lines.append(f"Every file that the run read equals its version in commit {commit}.\n")
    sys.stdout.write("".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
