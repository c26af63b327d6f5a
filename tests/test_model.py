import csv
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
SEQUENCER = ROOT / "rtl" / "mica_seq.sv"
MODEL = ROOT / "model" / "mica_lift_model.sv"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN_TIMEOUT_S = 300

MODEL_FIGURES = (
    "step_min_db",
    "step_max_db",
    "vbias_code0_v",
    "vbias_code63_v",
    "startup_us",
    "ripple_vbias_uv",
    "ripple_vpump_mv",
    "tail_error_1s_pct",
)


def compile_bench(out, top, sequencer=SEQUENCER):
    image = out / f"{top}_{sequencer.stem}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, str(sequencer), str(MODEL),
         str(ROOT / "tb" / f"{top}.sv")],
        check=True, capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
    )
    return image


def run_bench(image, params, *extra):
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+params={params}", *extra],
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S, cwd=ROOT,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return result, figures


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def settled_vbias(vreg, alpha, req, i0=2e-15, n_vt=0.035, rroute=1e3, rmems=1e13, stages=13):
    source = (1 + stages / (1 + alpha)) * vreg
    low, high = 0.0, source
    for _ in range(200):
        vbias = (low + high) / 2
        current = vbias / (rroute + rmems)
        vpump = source - req * current
        if 2 * i0 * math.sinh((vpump - vbias) / n_vt) > current:
            low = vbias
        else:
            high = vbias
    return vbias


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    out = tmp_path_factory.mktemp("model")
    return {top: compile_bench(out, top) for top in ("mica_model_tb", "mica_lift_tb")}


@pytest.fixture(scope="module")
def model_runs(images, tmp_path_factory):
    cache = {}

    def run(name):
        if name not in cache:
            out = tmp_path_factory.mktemp(name)
            result, figures = run_bench(images["mica_model_tb"], CASES / f"params_{name}.txt", f"+out={out}")
            cache[name] = (result, figures, out)
        return cache[name]

    return run


def test_typical_file_prints_every_figure(model_runs):
    result, figures, out = model_runs("tt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(MODEL_FIGURES) <= set(figures)
    assert not any(line.lower().startswith("error") for line in result.stdout.splitlines())
    for name in ("steps.csv", "startup.csv", "tail.csv", "ripple.csv"):
        assert len(read_csv(out / name)) > 10


def test_settled_outputs_match_the_dc_equations(model_runs):
    _, figures, out = model_runs("tt")
    vreg63 = float(read_csv(out / "steps.csv")[63]["vreg_v"])
    assert figures["vbias_code0_v"] == pytest.approx(settled_vbias(0.4290, 0.0073, 1.4e6), abs=1e-4)
    assert figures["vbias_code63_v"] == pytest.approx(settled_vbias(vreg63, 0.0074, 1.5e6), abs=1e-4)
    assert figures["vbias_code0_v"] < figures["vbias_code63_v"]


def test_startup_matches_an_independent_integration(model_runs):
    _, figures, out = model_runs("tt")
    vreg0, vreg63 = 0.4290, float(read_csv(out / "steps.csv")[63]["vreg_v"])
    tau = 20e-6 / math.log(10)
    capacitance = 45e-12 + 1.3e-12 + 60e-12 + 1e-12 + 5e-12
    target = 0.9 * figures["vbias_code63_v"]
    step, time, vreg, vbias = 10e-9, 0.0, 0.0, 0.0
    while vbias < target:
        vreg = vreg63 + (vreg - vreg63) * math.exp(-step / tau)
        weight = min(max((vreg - vreg0) / (vreg63 - vreg0), 0.0), 1.0)
        source = (1 + 13 / (1.0073 + 0.0001 * weight)) * vreg
        vbias += (source - vbias) / (1.4e6 + 0.1e6 * weight) * step / capacitance
        time += step
    # RUN follows EN by 2.3 periods in the bench: EN rises 0.2 of a period after a falling edge
    expected_us = (time + 2.3e-6) * 1e6
    assert figures["startup_us"] == pytest.approx(expected_us, rel=0.01)


def test_ripple_at_vpump_and_vbias(model_runs):
    _, figures, _ = model_runs("tt")
    assert figures["ripple_vpump_mv"] == pytest.approx(30.0, rel=0.01)
    # g A T / (8 C) with the law's slope at the 24 mV drop left after the release is 8.1e-6 uV
    assert 6e-6 < figures["ripple_vbias_uv"] < 1.2e-5


def test_tail_follows_the_leakage(model_runs):
    _, figures, out = model_runs("tt")
    at_ready = float(read_csv(out / "startup.csv")[-1]["vbias_v"])
    after_1s = at_ready - at_ready / 1e13 * 1.0 / 66e-12
    expected_pct = 100 * (after_1s - figures["vbias_code63_v"]) / figures["vbias_code63_v"]
    assert figures["tail_error_1s_pct"] == pytest.approx(expected_pct, abs=0.01)
    assert float(read_csv(out / "tail.csv")[-1]["vbias_v"]) < at_ready


def test_fast_tail_settles_onto_the_dc_solution(model_runs):
    result, figures, _ = model_runs("fast_tail")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["tail_error_1s_pct"] < 1e-3
    assert figures["vbias_code63_v"] < 9.75


def test_exponential_vreg_gives_uniform_steps(model_runs):
    result, figures, out = model_runs("exponential")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["step_min_db"] == pytest.approx(0.0704, abs=1e-3)
    assert figures["step_max_db"] == pytest.approx(0.0704, abs=1e-3)
    steps = [float(row["step_db"]) for row in read_csv(out / "steps.csv")[1:]]
    assert len(steps) == 63


def test_doubled_vreg_shows_at_its_code(model_runs):
    result, figures, out = model_runs("doubled_40")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = read_csv(out / "steps.csv")
    steps = {int(row["code"]): float(row["step_db"]) for row in rows[1:]}
    vreg = [float(row["vreg_v"]) for row in rows]
    weight = [min(max((v - vreg[0]) / (vreg[63] - vreg[0]), 0.0), 1.0) for v in vreg]
    settled = [settled_vbias(v, 0.0073 + 0.0001 * w, 1.4e6 + 0.1e6 * w) for v, w in zip(vreg, weight)]
    for code in (40, 41):
        assert steps[code] == pytest.approx(20 * math.log10(settled[code] / settled[code - 1]), abs=1e-3)
    assert steps[40] > 6.0 and steps[41] < -5.9
    assert all(0.0704 < step < 0.0734 for code, step in steps.items() if code not in (40, 41))
    assert figures["step_max_db"] == pytest.approx(steps[40], abs=1e-6)
    assert figures["step_min_db"] == pytest.approx(steps[41], abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("missing", "req_63 is missing"),
    ("repeated", "vreg_5 given twice"),
    ("garbled", "cout_63 is not a number"),
    ("unknown", "unknown block parameter load_pad_f"),
    ("no_such_file", "cannot open"),
])
def test_bad_parameter_file_stops_the_model(images, tmp_path, name, message):
    result, figures = run_bench(images["mica_model_tb"], CASES / f"params_{name}.txt", f"+out={tmp_path}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not figures


def test_sequencer_bench_passes_on_the_rtl(images):
    result, figures = run_bench(images["mica_lift_tb"], CASES / "params_tt.txt")
    assert result.returncode == 0, result.stdout
    assert figures["failures"] == 0
    assert figures["unknown_after_reset"] == 0
    assert "FAIL" not in result.stdout


def planted_copy(tmp_path, name, old, new):
    text = SEQUENCER.read_text()
    assert text.count(old) == 1
    copy = tmp_path / f"mica_seq_{name}.sv"
    copy.write_text(text.replace(old, new))
    return copy


def run_planted(tmp_path, name, old, new):
    copy = planted_copy(tmp_path, name, old, new)
    result, figures = run_bench(compile_bench(tmp_path, "mica_lift_tb", copy), CASES / "params_tt.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] == result.stdout.count("\nFAIL ") + result.stdout.startswith("FAIL ")
    return result, figures


def test_release_one_clock_early_is_caught(tmp_path):
    result, figures = run_planted(tmp_path, "release_early", "count + 1 == RELEASE_COUNT", "count + 2 == RELEASE_COUNT")
    assert figures["failures"] == 5
    assert "FAIL first enable: release 1023 clocks after RUN, not 1024" in result.stdout
    assert "FAIL CLK stopped and restarted: release 1023 clocks after RUN, not 1024" in result.stdout


def test_open_code_latch_is_caught(tmp_path):
    result, figures = run_planted(tmp_path, "code_open", "count <= count + 1'b1;",
                                  "count <= count + 1'b1;\n            code_q <= code;")
    assert figures["failures"] > 0
    assert "FAIL first enable: latched CODE followed CODE" in result.stdout
    assert re.search(r"FAIL first enable: output \S+ V at READY, settled 8\.\d+ V for code 45", result.stdout)


def test_reset_test_counts_an_unreset_output(tmp_path):
    _, figures = run_planted(tmp_path, "bleed_no_reset", "            bleed  <= 1'b0;\n            ready  <= 1'b0;\n",
                             "            ready  <= 1'b0;\n")
    assert figures["unknown_after_reset"] == 2
    assert figures["failures"] > 0
