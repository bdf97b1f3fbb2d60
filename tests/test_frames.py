import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_frames_match_generator():
    done = subprocess.run([sys.executable, "benches/register_frames.py"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert (ROOT / "benches/testpad_frames.spice").read_text() == done.stdout


def test_committed_reset_frames_match_generator():
    done = subprocess.run([sys.executable, "benches/register_frames.py", "--reset"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert (ROOT / "benches/reset_frames.spice").read_text() == done.stdout
