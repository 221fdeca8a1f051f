"""Print doc/samples.rst from the last run of crossings/samples.toml; make samples writes it."""

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from crossings_table import TableError, figure_value, inputs_match, limit_text, meets

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "samples.toml"
RUN = ROOT / "build" / "signoff" / "samples"
ERROR = re.compile(r"(?im)^.*(timestep too small|\berror\b|aborted|not settled|still outside|stops .* past settling|"
                   r"ends .* short of).*$")

HEAD = """Mismatch samples
================

Every whole-circuit bench is run once outside CI at five fixed mismatch
samples at tt, with the core extracted and the other blocks as schematics.
The point of the run is that no sample is voided, that is, that every run
goes through and prints its figures. Each row is held to the limit of the
sign-off row that it stands for. A run that stopped or printed no figure is
counted as voided, with the line of its log that says why.

.. list-table:: Rows over the samples
   :header-rows: 1

   * - Row
     - Limit
     - Runs
     - Voided
     - Least
     - Greatest
     - Outside the limit
"""


def run_text(folder):
    return "".join((folder / name).read_text(errors="replace") for name in ("run.log", "post.log")
                   if (folder / name).is_file())


def reason(text):
    found = ERROR.search(text)
    return found.group(0).strip()[:160] if found else "the figure was not printed"


def main():
    config = tomllib.loads(CONFIG.read_text())
    report_path = RUN / "report.json"
    if not report_path.is_file():
        raise TableError(f"no report at {report_path}; run make samples first")
    report = json.loads(report_path.read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()

    lines = [HEAD]
    voided_runs = {}
    total_voided = total_runs = 0
    for row in config["spec"]:
        bench, figure = row["figure"].split(".", 1)
        folders = sorted(path for path in (RUN / "spec" / bench).glob("*sample*") if path.is_dir())
        if not folders:
            raise TableError(f"no sample runs of {bench} under {RUN / 'spec'}")
        values, voided, outside = [], 0, 0
        for folder in folders:
            text = run_text(folder)
            value = figure_value(text, figure)
            if value is None:
                voided += 1
                voided_runs[f"{bench}/{folder.name}"] = reason(text)
                continue
            values.append(value)
            outside += not meets(row, value)
        total_runs += len(folders)
        total_voided += voided
        least = f"{min(values):.4g}" if values else "none"
        greatest = f"{max(values):.4g}" if values else "none"
        lines.append(f"   * - {row['name']}\n     - {limit_text(row)}\n     - {len(folders)}\n     - {voided}\n"
                     f"     - {least}\n     - {greatest}\n     - {outside}\n")

    lines.append(f"\nThe table was written by ``doc/samples_table.py`` from the run of ``make samples``"
                 f" (``signoff run crossings/samples.toml``), verdict {report.get('verdict', 'unknown')}."
                 f" Of {total_runs} row runs, {total_voided} were voided. ")
    changed = inputs_match(report)
    if changed:
        lines.append(f"The run read files that differ from commit {commit}: {', '.join(sorted(changed))}.\n")
    else:
        lines.append(f"Every file that the run read equals its version in commit {commit}.\n")
    if voided_runs:
        lines.append("\n.. list-table:: Voided runs\n   :header-rows: 1\n\n   * - Run\n     - Reason\n")
        for name, why in sorted(voided_runs.items()):
            lines.append(f"   * - {name}\n     - {why}\n")
    sys.stdout.write("".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"samples_table: {error}", file=sys.stderr)
        sys.exit(1)
