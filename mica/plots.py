"""Datasheet curves from a sign-off run's model and settle folders."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mica.settle import RunError, parse_figures  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 80


class PlotError(RuntimeError):
    pass


def read_table(path, columns):
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} has no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows, 2):
        for name in columns:
            text = row[name]
            if text == "" and name == "step_db":
                table[name].append(None)
                continue
            try:
                table[name].append(float(text))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: {name} is '{text}'") from None
    return table


def transistor_outputs(settle_log):
    try:
        figures = parse_figures(Path(settle_log).read_text(), ("vout_code0_v", "vout_code63_v"))
    except (OSError, RunError) as error:
        raise PlotError(f"settle figures: {error}") from None
    return {0: figures["vout_code0_v"], 63: figures["vout_code63_v"]}


def label(bench, run):
    return f"{bench} at tt, {run}"


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "mica/plots.py"})
    plt.close(figure)


def output_curve(model, points, out, caption):
    steps = read_table(model / "steps.csv", ("code", "pad_v", "step_db"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    upper.plot(steps["code"], steps["pad_v"], ".-", label="model")
    upper.plot(list(points), list(points.values()), "s", label="extracted transistors (settle)")
    upper.set_ylabel("settled output (V)")
    upper.legend()
    codes = [code for code, step in zip(steps["code"], steps["step_db"]) if step is not None]
    errors = [step - 0.0704 for step in steps["step_db"] if step is not None]
    lower.plot(codes, errors, ".-")
    for limit in (-0.02, 0.02):
        lower.axhline(limit, color="gray", linestyle="--")
    lower.set_xlabel("code")
    lower.set_ylabel("step - 0.0704 dB (dB)")
    upper.set_title(caption, fontsize=9)
    finish(figure, out / "datasheet_output.png")


def startup_curve(model, out, caption):
    table = read_table(model / "startup.csv", ("time_us", "vreg_v", "vpump_v", "pad_v"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table["time_us"], table["vpump_v"], label="VPUMP")
    axis.plot(table["time_us"], table["pad_v"], label="output at the MEMS")
    axis.plot(table["time_us"], [10 * value for value in table["vreg_v"]], label="10 x VREG")
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("V")
    axis.legend()
    axis.set_title(caption, fontsize=9)
    finish(figure, out / "datasheet_startup.png")


def tail_curve(model, out, caption):
    table = read_table(model / "tail.csv", ("time_s", "vpump_v", "pad_v"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table["time_s"], table["vpump_v"], label="VPUMP")
    axis.plot(table["time_s"], table["pad_v"], label="output at the MEMS")
    axis.set_xlabel("time after release (s)")
    axis.set_ylabel("V")
    axis.legend()
    axis.set_title(caption, fontsize=9)
    finish(figure, out / "datasheet_tail.png")


def ripple_curve(model, out, caption):
    table = read_table(model / "ripple.csv", ("time_ns", "vpump_v", "vbias_v"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    time_us = [value / 1e3 for value in table["time_ns"]]
    upper.plot(time_us, table["vpump_v"])
    upper.set_ylabel("VPUMP (V)")
    # the tail's slope is taken out, as the model bench takes the ripple about it
    count = len(time_us)
    mean_t, mean_v = sum(time_us) / count, sum(table["vbias_v"]) / count
    spread = sum((t - mean_t) ** 2 for t in time_us)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in zip(time_us, table["vbias_v"])) / spread if spread else 0.0
    lower.plot(time_us, [(v - mean_v - slope * (t - mean_t)) * 1e12 for t, v in zip(time_us, table["vbias_v"])])
    lower.set_ylabel("VBIAS less its slope (pV)")
    lower.set_xlabel("time (us)")
    upper.set_title(caption, fontsize=9)
    finish(figure, out / "datasheet_ripple.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.plots", description=__doc__)
    parser.add_argument("--run", required=True, help="signoff's build folder, e.g. build/signoff/mica_lift")
    parser.add_argument("--settle-run", help="signoff's build folder of the settle bench (default: --run)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--name", help="the runs as the captions name them (default: the run folders)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    model = run / "spec" / "model" / args.corner / "icarus" / "model"
    settle = Path(args.settle_run or run) / "spec" / "settle" / args.corner / "command.log"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    name = args.name or f"runs in {run}" + (f" and {args.settle_run}" if args.settle_run else "")
    try:
        points = transistor_outputs(settle)
        output_curve(model, points, out, label("model bench and settle bench", name))
        startup_curve(model, out, label("model bench, code 63, bypass on", name))
        tail_curve(model, out, label("model bench, code 63, after the release", name))
        ripple_curve(model, out, label("model bench, code 63, after the release", name))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
