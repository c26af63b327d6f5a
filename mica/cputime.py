"""CPU time of every bench run that signoff left under a build folder."""

import argparse
import pathlib
import re
import sys

LINE = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
# a command bench's own figures for CPU spent outside ngspice (Icarus, the flow)
OWN = re.compile(r"^(cpu_s|cpu_other_s) = (\S+)\s*$", re.M)


def run_seconds(log_text):
    """The simulator's own total, the last one printed by `rusage totalcputime`."""
    found = LINE.findall(log_text)
    if not found:
        raise ValueError("no 'Total elapsed time' line: the deck must end with 'rusage totalcputime'")
    return float(found[-1])


def own_seconds(log_text):
    """cpu_s (a bench with no ngspice run) and cpu_other_s (CPU beside its ngspice runs)."""
    found = {}
    for name, value in OWN.findall(log_text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"garbled {name} line: {value}") from None
        if found[name] < 0:
            raise ValueError(f"negative {name}: {value}")
    return found


def collect(root):
    """(bench, corner, seconds) for each deck run below root; a command bench's runs are added up.

    Bench folders sit under any spec folder, so a planted fault's reruns count too, and a command
    bench's runs may sit a level deeper (the settle bench's pump searches). A command bench with no
    ngspice run must print cpu_s; one with runs may add cpu_other_s.
    """
    rows = []
    root = pathlib.Path(root)
    for spec in sorted(path for path in root.rglob("spec") if path.is_dir()):
        fault = "faults" in spec.relative_to(root).parts
        for folder in sorted(spec.glob("*/*/")):
            own = {}
            if (folder / "run.log").exists():
                logs = [folder / "run.log"]
            elif (folder / "command.log").exists():
                logs = sorted(folder.rglob("run.log"))
                own = own_seconds((folder / "command.log").read_text(errors="replace"))
                if not logs and "cpu_s" not in own:
                    raise ValueError(f"{folder}: command bench with no ngspice run and no cpu_s line")
            else:
                continue
            seconds = sum(run_seconds(log.read_text(errors="replace")) for log in logs)
            seconds += own.get("cpu_other_s", 0.0) if logs else own["cpu_s"]
            bench = folder.parent.name + (" (fault)" if fault else "")
            rows.append((bench, folder.name, seconds))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="signoff's build folder, e.g. build/signoff")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.root)
    except ValueError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"cputime: no bench run found under {args.root}", file=sys.stderr)
        return 1
    print(f"{'bench':<20} {'corner':<16} {'cpu s':>8}")
    for bench, corner, seconds in sorted(rows, key=lambda row: -row[2]):
        print(f"{bench:<20} {corner:<16} {seconds:8.1f}")
    bench, corner, seconds = max(rows, key=lambda row: row[2])
    print(f"longest run: {bench} at {corner}, {seconds:.1f} s")
    print(f"total: {sum(row[2] for row in rows):.0f} s of CPU in {len(rows)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
