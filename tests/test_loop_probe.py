import re
import shutil
import subprocess
from pathlib import Path

CASE = Path(__file__).parent / "cases" / "loop_known.cir"


def test_double_injection_matches_known_loop(tmp_path):
    # same injection and formula as benches/loop.sp, on a loop with a closed-form gain
    shutil.copy(CASE, tmp_path / "loop_known.cir")
    run = subprocess.run(["ngspice", "-b", "loop_known.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)", run.stdout, re.M))
    assert float(figures["t_err_max"]) < 1e-9

    # voltage injection alone is visibly wrong here, so the check can tell the methods apart
    assert float(figures["tv_err_max"]) > 0.1
