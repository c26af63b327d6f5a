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
    "reenable_error_pct",
    "reenable_vreg_peak_pct",
)
REENABLE = "code 0 after code 63"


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


def with_bleed(tmp_path, bleed):
    text = (CASES / "params_tt.txt").read_text()
    assert text.count("\nbleed_0 5e-6\n") == 1 and text.count("\nbleed_63 5e-6\n") == 1
    copy = tmp_path / f"params_bleed_{bleed:g}.txt"
    copy.write_text(text.replace("\nbleed_0 5e-6\n", f"\nbleed_0 {bleed:g}\n")
                    .replace("\nbleed_63 5e-6\n", f"\nbleed_63 {bleed:g}\n"))
    return copy


def reenable_at_ready(start, bleed, step=5e-9):
    """Output and VREG at READY, and the VREG peak, from the continuous equations by forward Euler."""
    vreg0, vreg63 = 0.4290, 0.714854
    tau = 20e-6 / math.log(10)
    c_out = 45e-12 + 1.3e-12 + 60e-12 + 1e-12 + 5e-12
    # the bypass closes at RUN and merges VPUMP, VBIAS and the pad
    vout = (46.3e-12 * float(start["vpump_v"]) + 60e-12 * float(start["vbias_v"]) + 6e-12 * float(start["pad_v"])) / c_out
    vreg = peak = time = 0.0
    while time < 1024e-6:
        weight = min(max((vreg - vreg0) / (vreg63 - vreg0), 0.0), 1.0)
        gain = 1 + 13 / (1.0073 + 0.0001 * weight)
        out = (gain * vreg - vout) / (1.4e6 + 0.1e6 * weight)
        load = vreg / (5.2e5 - 0.2e5 * weight) + 14 * out + (bleed if time < 924e-6 else 0.0)
        # the pass device holds the first-order rise and never sinks
        vreg += step * max((vreg0 - vreg) / tau, -load / (0.2e-9 + 0.22e-9 * weight))
        vout += step * out / c_out
        peak = max(peak, vreg)
        time += step
    return vout, vreg, peak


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
    for name in ("steps.csv", "startup.csv", "tail.csv", "ripple.csv", "reenable.csv"):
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


def test_reenable_matches_an_independent_integration(model_runs):
    _, figures, out = model_runs("tt")
    rows = read_csv(out / "reenable.csv")
    assert float(rows[0]["vreg_v"]) == 0.0 and float(rows[0]["vbias_v"]) > 9.8
    assert [row["bleed"] for row in rows[:3]] == ["0", "0", "0"]
    bleed_high = [float(row["time_us"]) for row in rows if row["bleed"] == "1"]
    assert bleed_high[0] == pytest.approx(3.0, abs=0.01) and bleed_high[-1] == pytest.approx(926.0, abs=0.01)
    vout, vreg, peak = reenable_at_ready(rows[0], 5e-6)
    assert float(rows[-1]["vbias_v"]) == pytest.approx(vout, rel=5e-4)
    assert float(rows[-1]["vreg_v"]) == pytest.approx(vreg, rel=5e-4)
    assert figures["reenable_error_pct"] == pytest.approx(100 * (vout / figures["vbias_code0_v"] - 1), abs=0.05)
    assert figures["reenable_vreg_peak_pct"] == pytest.approx(100 * (peak / 0.4290 - 1), abs=0.1)
    # 6.297 V against 5.767 V and VREG 4% high at READY, so the 5 uA bleed misses the 5% limit
    assert 8.5 < figures["reenable_error_pct"] < 10.0
    assert 50.0 < figures["reenable_vreg_peak_pct"] < 55.0


def test_reenable_without_bleed_is_caught(model_runs, images, tmp_path):
    _, with_sink, _ = model_runs("tt")
    result, without = run_bench(images["mica_model_tb"], with_bleed(tmp_path, 0.0), f"+out={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    vout, _, peak = reenable_at_ready(read_csv(tmp_path / "reenable.csv")[0], 0.0)
    assert without["reenable_error_pct"] == pytest.approx(100 * (vout / without["vbias_code0_v"] - 1), abs=0.05)
    assert without["reenable_vreg_peak_pct"] == pytest.approx(100 * (peak / 0.4290 - 1), abs=0.1)
    # 55.5% and 61.7% without the sink, 9.2% and 52.4% with it
    assert without["reenable_error_pct"] > with_sink["reenable_error_pct"] + 40.0
    assert without["reenable_vreg_peak_pct"] > with_sink["reenable_vreg_peak_pct"] + 5.0
    for name in ("vbias_code0_v", "vbias_code63_v", "startup_us", "tail_error_1s_pct"):
        assert without[name] == with_sink[name]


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
    ("negative_bleed", "bleed_63 is negative"),
    ("no_vreg_cap", "vreg_cap_0 is missing"),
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


def test_sequencer_bench_passes_on_the_rtl_with_a_10ua_bleed(images, tmp_path):
    result, figures = run_bench(images["mica_lift_tb"], with_bleed(tmp_path, 10e-6))
    assert result.returncode == 0, result.stdout
    assert figures["failures"] == 0
    assert figures["unknown_after_reset"] == 0
    assert "FAIL" not in result.stdout
    assert re.search(rf"^{REENABLE}: RUN at edge 2, BLEED off 924, release 1024, output 5\.98\d+ V, settled 5\.7673 V$",
                     result.stdout, re.M)
    assert re.search(rf"^{REENABLE}: VREG peak 0\.61\d+ V while BLEED high, 4[34]\.\d+% above code 0$",
                     result.stdout, re.M)


def test_sequencer_bench_fails_only_the_reenable_on_the_typical_file(images):
    result, figures = run_bench(images["mica_lift_tb"], CASES / "params_tt.txt")
    assert result.returncode == 0, result.stdout
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert figures["failures"] == len(failed) == 2
    assert failed[0].startswith(f"FAIL {REENABLE}: VREG 0.4477 V at READY, 0.4290 V for code 0")
    assert failed[1].startswith(f"FAIL {REENABLE}: output 6.3109 V at READY, settled 5.7673 V for code 0")
    assert figures["unknown_after_reset"] == 0


def test_sequencer_bench_without_bleed_fails_the_reenable(images, tmp_path):
    result, figures = run_bench(images["mica_lift_tb"], with_bleed(tmp_path, 0.0))
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    # every start at a lower code than the charge left on the output now misses
    assert figures["failures"] == len(failed) == 6
    assert [line.split(":")[0] for line in failed[::2]] == [
        "FAIL CODE at the next enable", "FAIL enable after mid-count EN low", f"FAIL {REENABLE}"]
    assert all(" at READY, " in line for line in failed)
    assert re.search(r"output 8\.9\d+ V at READY, settled 5\.7673 V for code 0", failed[5])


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
    # seven releases, and the re-enable's VREG and output at READY
    assert figures["failures"] == 9
    assert "FAIL first enable: release 1023 clocks after RUN, not 1024" in result.stdout
    assert "FAIL CLK stopped and restarted: release 1023 clocks after RUN, not 1024" in result.stdout
    assert f"FAIL {REENABLE}: release 1023 clocks after RUN, not 1024" in result.stdout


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
