import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_icarus_benches_pass():
    run = subprocess.run(["bash", "tests/rtl/run.sh"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, run.stdout[-2000:] + run.stderr[-2000:]
    passed, failed = (int(value) for value in summary[-1])
    assert run.returncode == 0 and failed == 0 and passed > 0, run.stdout[-4000:]
