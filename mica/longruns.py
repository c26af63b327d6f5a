"""Runs kept outside CI, long transients and crossed corners: start them, then write their record."""

import argparse
import csv
import datetime
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Case:
    name: str
    bench: str
    corners: list
    at: dict = field(default_factory=dict)
    purpose: str = ""
    processes: int = 1
    # decks that name or probe schematic devices (gate-current list, stress probes) run on the
    # schematics; the drawn pump's flat netlist keeps no schematic device names
    schematic: bool = False

    def runs(self):
        count = len(self.corners) * self.processes
        for values in self.at.values():
            count *= len(values)
        return count

    def command(self, config, out, cores):
        words = ["signoff", "sim", config, self.bench, "--corner", ",".join(self.corners),
                 "-j", str(cores), "--out", str(out)]
        for name, values in self.at.items():
            words += ["--at", f"{name}={','.join(str(value) for value in values)}"]
        if self.schematic:
            words.append("--schematic")
        return words


@dataclass
class Suite:
    config: str
    record: str
    out: Path
    title: str
    intro: list
    cases: list


# in the order they are started, so the longest come first
LONG_CASES = [
    Case("wake", "wake", ["tt"], {}, "enable to release at code 63 with the sequencer in d_cosim",
         schematic=True),
    Case("return_ff_hot", "retn", ["ff_hot"], {"code": [0, 63]}, "100 ms power-down after code 63, then enable", schematic=True),
    Case("return_short", "retn_short", ["ff_hot"], {"code": [63]}, "1 ms power-down with the pump still charged", schematic=True),
    Case("pump_gate", "pump_gate", ["tt", "ff_hot"], {"code": [63]}, "pump with gate current on, 1 ns steps"),
    Case("pump_fine", "pump_fine", ["tt", "ff_hot"], {"code": [63]}, "pump with gate current off, 1 ns steps", schematic=True),
    Case("stress", "stress", ["ss_cold", "ff_hot"], {"code": [0, 63]}, "cold start with the bypass on", schematic=True),
    Case("agreement", "agreement", ["tt"], {}, "settle from pre-charges 3% high and 3% low", processes=4),
    Case("return_tt", "retn", ["tt"], {"code": [0, 63]}, "100 ms power-down after code 63, then enable", schematic=True),
]

ROOT = Path(__file__).resolve().parents[1]
with open(ROOT / "benches" / "crossed.toml", "rb") as handle:
    CROSSED = [corner["name"] for corner in tomllib.load(handle)["corner"]]
BOTH_CODES = {"code": [0, 63]}

# the shortest bench of each block, pump first because it takes longest
CROSSED_CASES = [
    Case("pump", "pump", CROSSED, BOTH_CODES, "pump and phase generator from a stiff input"),
    Case("regdc", "regdc", CROSSED, {}, "bias, regulator and divider operating points"),
    Case("loop", "loop", CROSSED, BOTH_CODES, "regulator loop gain with the pump load"),
    Case("regstart", "regstart", CROSSED, BOTH_CODES, "regulator start-up with the sequencer edges"),
    Case("phasegen", "phasegen", CROSSED, {}, "phase generator dead times"),
    Case("filter", "filter", CROSSED, {}, "filter corner and hold-off lift"),
    Case("noise", "noise", CROSSED, {}, "output noise estimate"),
    Case("powerdown", "powerdown", CROSSED, {}, "power-down supply current"),
    Case("release", "release", CROSSED, BOTH_CODES, "output 1 s after the bypass release"),
    Case("reenable", "reenable", CROSSED, {}, "code 0 enable after code 63"),
    # the whole macro where the block benches leave the least output margin, and fast and hot at the low supply
    Case("settle", "settle", ["ss_cold_hv", "ff_hot_lv"], {}, "whole macro settled at codes 0 and 63", processes=2),
]

SUITES = {
    "long": Suite("benches/long.toml", "doc/long_runs.rst", Path("build/long"), "Long runs", [
        "Whole-circuit transients too long for CI, run by ``make long`` on the schematics with the",
        "PSP branches of the transient list off (README, Verification) and recorded here by",
        "``python3 -m mica.longruns record``. This file is generated, so edit the script, not the file.",
    ], LONG_CASES),
    "crossed": Suite("benches/crossed.toml", "doc/crossed_corners.rst", Path("build/crossed"), "Crossed corners", [
        "Each block's shortest bench at corners that cross process, supply, temperature and the",
        "passives inside the proof range (1.08 V to 1.32 V, -20 C to 80 C), outside the three locked",
        "corners. The corners are defined in ``benches/crossed.toml``; the runs are started by",
        "``make crossed`` on the schematics and recorded here by",
        "``python3 -m mica.longruns record --suite crossed``. This file is generated, so edit the",
        "script, not the file.",
    ], CROSSED_CASES),
}

ECHO = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|-?inf)\s*$", re.MULTILINE)
CPU = re.compile(r"^Total (?:elapsed|cpu) time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


# a run folder named from the root of whichever checkout ran it
ROOTED = re.compile(r"/\S*?/build/")
# whole words, so that a figure such as release_error_pct is not taken for a failure
FAILURE = re.compile(r"\b(exited with|not measured|gave no value|error|failed|timed out|time-out|stopped|"
                     r"timestep too small|missed)\b", re.IGNORECASE)


class RecordError(ValueError):
    pass


def start(cases, config, cores, out):
    """Runs the cases, several at once within the core budget; returns their exit codes."""
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True).stdout.strip())
    waiting = list(cases)
    running = {}
    codes = {}
    while waiting or running:
        used = sum(share for _, _, _, share in running.values())
        while waiting and used < cores:
            case = waiting.pop(0)
            share = max(1, min(case.runs(), cores - used))
            folder = out / case.name
            folder.mkdir(parents=True, exist_ok=True)
            info = {"commit": commit + ("+" if dirty else ""), "started": now(), "bench": case.bench,
                    "corners": case.corners, "at": case.at, "purpose": case.purpose}
            (folder / "case.json").write_text(json.dumps(info, indent=1))
            log = open(folder / "sim.out", "w")
            jobs = max(1, share // case.processes)
            process = subprocess.Popen(case.command(config, folder / "sim", jobs), stdout=log, stderr=subprocess.STDOUT)
            running[case.name] = (case, process, log, share)
            used += share
        time.sleep(10)
        for name, (case, process, log, _) in list(running.items()):
            if process.poll() is not None:
                log.close()
                info = json.loads((out / name / "case.json").read_text())
                info.update(finished=now(), exit=process.returncode)
                (out / name / "case.json").write_text(json.dumps(info, indent=1))
                codes[name] = process.returncode
                del running[name]
    return codes


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_figures(log):
    """Figures a deck echoed as 'name = number', the last value of each."""
    figures = {}
    for name, text in ECHO.findall(log):
        figures[name] = float(text)
    return figures


def run_cpu(log):
    found = CPU.findall(log)
    return float(found[-1]) if found else None


def read_rows(folder):
    """(row, where, value, unit) from signoff's values.csv; a missing file raises."""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        for key in ("row", "where", "value", "unit"):
            if key not in row:
                raise RecordError(f"{path}: no column {key}")
    return [(row["row"], row["where"], row["value"], row["unit"]) for row in rows]


def row_limits(folder):
    """Row name to its limit text, from signoff's table.md, matched through the rows' 'about' text."""
    path = folder / "spec" / "table.md"
    limits = {}
    if path.exists():
        for line in path.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 8:
                limits[cells[0]] = (cells[1], cells[7])
    return limits


def failures(text):
    """Lines of signoff's output that say a run failed, gave no value or missed a row."""
    lines = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    return [ROOTED.sub("build/", line) for line in lines]


def case_record(folder):
    """Everything the record says about one case's folder."""
    info_path = folder / "case.json"
    if not info_path.exists():
        raise RecordError(f"{info_path} is missing")
    info = json.loads(info_path.read_text())
    sim = folder / "sim" if (folder / "sim").exists() else folder
    out_path = folder / "sim.out" if (folder / "sim.out").exists() else folder.with_suffix(".out")
    output = out_path.read_text(errors="replace") if out_path.exists() else ""
    record = {"name": folder.name, "info": info, "runs": [], "rows": [], "failures": failures(output)}
    if "exit" not in info:
        record["failures"].insert(0, "still running or stopped before it finished")
    bench_root = sim / "spec" / info["bench"]
    for run in sorted(bench_root.glob("*")) if bench_root.exists() else []:
        logs = [run / "run.log"] if (run / "run.log").exists() else sorted(run.glob("*/run.log"))
        command = run / "command.log"
        figures, cpu = {}, 0.0
        for log in logs:
            text = log.read_text(errors="replace")
            seconds = run_cpu(text)
            cpu = cpu + seconds if seconds is not None and cpu is not None else None
            if "simulation(s) aborted" in text:
                # a stopped transient leaves its measures at zero, so none of its figures is kept
                record["failures"].append(f"{run.name}: the transient stopped before its end, figures not kept")
                figures["stopped"] = True
                continue
            checks = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
            if checks:
                # signoff voids a run that printed an error line, so its figures are not results
                record["failures"].append(f"{run.name}: the run's own check failed ({checks[0]}), figures not kept")
                figures["stopped"] = True
                continue
            if seconds is None:
                cause = [line.strip() for line in text.splitlines() if "too small" in line.lower() or "error" in line.lower()]
                record["failures"].append(f"{run.name}: the run did not finish" + (f" ({cause[0]})" if cause else ""))
            if not command.exists():
                figures.update(run_figures(text))
        if command.exists():
            figures.update(run_figures(command.read_text(errors="replace")))
        stopped = figures.pop("stopped", False)
        record["runs"].append({"where": run.name, "figures": {} if stopped else figures,
                               "cpu": cpu if logs else None, "stopped": stopped})
    try:
        record["rows"] = read_rows(sim)
    except RecordError as error:
        record["failures"].append(str(error))
    return record


def format_value(value):
    return f"{value:.6g}"


SECTION = re.compile(r"^([a-z][a-z0-9_]*): .*\n-+\n", re.MULTILINE)
KEPT = "Kept from the previous record: this checkout has no run folder for the case."


def earlier_sections(text):
    """Case name to its section of a record written before, title included."""
    found = list(SECTION.finditer(text))
    sections = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        sections[match.group(1)] = text[match.start():end].rstrip("\n").splitlines()
    return sections


def record_lines(record):
    info = record["info"]
    title = f"{record['name']}: {info.get('purpose', '')}"
    lines = [title, "-" * len(title), ""]
    state = "finished" if info.get("exit") == 0 else (
        f"stopped with exit status {info['exit']}" if "exit" in info else "not finished")
    lines += [f"Bench ``{info['bench']}`` at {', '.join(info['corners'])}"
              + (f" with {', '.join(f'{k} = {v}' for k, v in info['at'].items())}" if info["at"] else "")
              + f", commit {info['commit']}, started {info['started']}"
              + (f", ended {info['finished']}" if "finished" in info else "") + f", {state}.", ""]
    if record["rows"]:
        width = max([18] + [len(where) for _, where, _, _ in record["rows"]])
        rule = "=" * 30 + "  " + "=" * width + "  " + "=" * 12 + "  " + "=" * 6
        lines += [rule, f"{'row':<30}  {'where':<{width}}  {'value':<12}  unit", rule]
        for row, where, value, unit in record["rows"]:
            lines.append(f"{row:<30}  {where:<{width}}  {value:<12}  {unit}")
        lines += [rule, ""]
    for run in record["runs"]:
        cpu = "not printed" if run["cpu"] is None else f"{run['cpu']:.0f} s"
        shown = ", ".join(f"{name} {format_value(value)}" for name, value in sorted(run["figures"].items()))
        if run.get("stopped"):
            shown = "stopped before its end or failed its own check, no figure kept"
        lines += [f"Run {run['where']}, CPU {cpu}: {shown or 'no figure printed'}.", ""]
    if not record["runs"]:
        lines += ["No run folder was written.", ""]
    if info.get("note"):
        lines += [f"Note: {info['note']}", ""]
    for failure in record["failures"]:
        lines += [f"Failure: {failure}", ""]
    return lines


def write_record(records, path, suite):
    """Writes the record; a case without a run folder keeps its section of the record it replaces."""
    path = Path(path)
    before = earlier_sections(path.read_text()) if path.exists() else {}
    lines = [suite.title, "=" * len(suite.title), ""] + suite.intro + [""]
    for record in records:
        lines += record_lines(record)
    written = {record["name"] for record in records}
    for name in [case.name for case in suite.cases] + sorted(set(before) - {case.name for case in suite.cases}):
        if name in written:
            continue
        section = before.get(name)
        if section and not section[0].endswith(": not run"):
            kept = []
            for line in section:
                # a section kept twice must read as it did once
                if line != KEPT and (line or (kept and kept[-1])):
                    kept.append(ROOTED.sub("build/", line))
            lines += kept[:3] + [KEPT, ""] + kept[3:] + [""]
        elif name in {case.name for case in suite.cases}:
            lines += [f"{name}: not run", "-" * (len(name) + 9), "", "This case has no run folder in this record.", ""]
        written.add(name)
    path.write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.longruns", description=__doc__)
    parser.add_argument("action", choices=("run", "record"))
    parser.add_argument("--suite", choices=sorted(SUITES), default="long")
    parser.add_argument("--record", help="record file (default: the suite's)")
    parser.add_argument("--cores", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--only", action="append", help="case name (default: every case)")
    args = parser.parse_args(argv)

    suite = SUITES[args.suite]
    record = args.record or suite.record
    cases = [case for case in suite.cases if not args.only or case.name in args.only]
    if args.only and len(cases) != len(args.only):
        print(f"longruns: unknown case among {args.only}", file=sys.stderr)
        return 2
    status = 0
    if args.action == "run":
        codes = start(cases, suite.config, args.cores, suite.out)
        status = 1 if any(codes.values()) else 0
    folders = sorted(folder for folder in suite.out.glob("*") if (folder / "case.json").exists())
    order = {case.name: index for index, case in enumerate(suite.cases)}
    records = [case_record(folder) for folder in sorted(folders, key=lambda f: order.get(f.name, 99))]
    write_record(records, record, suite)
    print(f"wrote {record} from {len(records)} cases")
    return status


if __name__ == "__main__":
    sys.exit(main())
