"""CPU seconds a clock period over the last ten periods of the phasecost deck."""

import os
import re
import sys
from pathlib import Path

PERIODS = 10

log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
found = [float(value) for value in re.findall(r"^Transient analysis time = ([0-9.eE+-]+)", log.read_text(errors="replace"), re.M)]
if len(found) < 2:
    sys.exit(f"phasecost: expected two transient times in {log}, found {len(found)}")
print(f"cpu_period_s = {(found[-1] - found[-2]) / PERIODS:.3f}")
