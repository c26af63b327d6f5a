import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("top, bench, stem", [
    ("mica_core", "benches/stress.sp", "stress"),
    ("mica_lift", "benches/retn.sp", "retn"),
])
def test_stress_probes_match_the_circuits(tmp_path, top, bench, stem):
    probes, saves = tmp_path / "probes.inc", tmp_path / "saves.inc"
    subprocess.run([sys.executable, "-m", "mica.stress", "--top", top, "--instance", "xdut", "--circuits", "circuits",
                    "--bench", bench, "--ground", "vss", "--out", str(probes), "--save-out", str(saves)],
                   cwd=ROOT, check=True, capture_output=True)
    for made, committed in [(probes, f"benches/{stem}_probes.inc"), (saves, f"benches/{stem}_saves.inc")]:
        body = lambda text: text.split("\n", 1)[1]
        assert body(made.read_text()) == body((ROOT / committed).read_text()), f"{committed} is stale: run make probes"
