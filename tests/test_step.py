# ------------------------------------------------------------------------------
# test_step.py    Wall and CPU time of a CI step
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STEP = ROOT / "tools" / "step.sh"

# about 0.3 s of CPU in plain Python on this machine
BURN = f"{sys.executable} -c 'import time; end = time.process_time() + 0.3\nwhile time.process_time() < end: pass'"


def step(tmp_path, *command):
    result = subprocess.run(["bash", str(STEP), "demo", *command], cwd=tmp_path,
                            capture_output=True, text=True)
    line = (tmp_path / "build" / "steps.txt").read_text().splitlines()[-1]
    match = re.fullmatch(r"step demo\s+([0-9.]+) s  cpu\s+([0-9.]+) s  exit (\d+)", line)
    assert match, line
    return result.returncode, float(match[1]), float(match[2]), int(match[3])


def test_cpu_of_parallel_children_adds_up(tmp_path):
    status, wall, cpu, code = step(tmp_path, "bash", "-c", f"{BURN} & {BURN} & {BURN} & wait")
    assert (status, code) == (0, 0)
    assert 0.85 <= cpu <= 1.3
    assert cpu > wall * 1.5


def test_serial_child_cpu_follows_wall(tmp_path):
    status, wall, cpu, code = step(tmp_path, "bash", "-c", BURN)
    assert code == 0
    assert 0.25 <= cpu <= 0.45
    assert cpu <= wall + 0.1


def test_sleep_takes_no_cpu(tmp_path):
    status, wall, cpu, code = step(tmp_path, "sleep", "0.5")
    assert wall >= 0.5 and cpu < 0.1


def test_failing_and_missing_commands_keep_their_exit(tmp_path):
    assert step(tmp_path, "false")[0::3] == (1, 1)
    status, _, _, code = step(tmp_path, "no-such-command-here")
    assert status == code == 127
