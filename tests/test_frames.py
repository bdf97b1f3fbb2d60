import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import register_frames  # noqa: E402


def generated(tmp_path, *options):
    output = tmp_path / "frames.spice"
    subprocess.run([sys.executable, "benches/register_frames.py", *options, str(output)], cwd=ROOT,
                   capture_output=True, text=True, check=True)
    return output.read_text()


def pwl_points(text, name):
    body = text[text.index(name):].split(")", 1)[0]
    pairs = re.findall(r"([\d.]+)u \{([\d.]+)\*vddl\}", body)
    return [(float(time) * 1e-6, float(level)) for time, level in pairs]


def test_load_times_follow_frames(tmp_path):
    text = generated(tmp_path)
    times = [float(value) * 1e-6 for value in re.findall(r"^\.csparam t_select\d=([\d.]+)u$", text, re.M)]
    assert times == pytest.approx([149.5e-6, 354.5e-6, 559.5e-6, 764.5e-6], abs=1e-12)


def test_load_edge_is_fifth_clock(tmp_path):
    text = generated(tmp_path)
    clock = pwl_points(text, "vsclk nsclk")
    load = pwl_points(text, "vsload nsload")
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level == 1.0 and before < 1.0]
    high = [time for time, level in load if level == 1.0]
    for select in register_frames.load_times():
        # the clock's rising edge ends 5 ns after it starts, inside the load pulse
        assert any(abs(rise - (select + 5e-9)) < 1e-12 for rise in rises)
        assert min(high) - 1e-12 <= select <= max(high)


def test_edges_are_twenty_pieces(tmp_path):
    text = generated(tmp_path)
    reset = pwl_points(text, "vrst nrst")
    assert len(reset) == 2 + register_frames.PIECES
    assert reset[-1] == pytest.approx((1e-6 + 5e-9, 1.0))


def test_reset_only_holds_other_pins(tmp_path):
    text = generated(tmp_path, "--reset")
    assert "vsclk nsclk 0 0" in text and "csparam" not in text


def test_no_output_fails():
    done = subprocess.run([sys.executable, "benches/register_frames.py"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


def test_events_load_vbe_once(tmp_path):
    text = generated(tmp_path, "--events")
    assert re.findall(r"^\.csparam t_select(\d)=([\d.]+)u$", text, re.M) == [("1", "6.50000")]


def test_vddl_reset_follows_the_deck(tmp_path):
    body = generated(tmp_path, "--vddl").split("vsclk nsclk")[0]
    stamps = [(name, float(delay), float(level))
              for name, delay, level in re.findall(r"\{(\w+)\+([\d.]+)u\} \{([\d.]+)\*vddl\}", body)]
    low = [stamp for stamp in stamps if stamp[2] == 0.0]
    assert stamps[0] == ("lost", pytest.approx(1.0), 1.0)
    assert low[0] == ("lost", pytest.approx(1.005), 0.0)
    assert low[-1] == ("back", pytest.approx(5.0), 0.0)
    assert stamps[-1] == ("back", pytest.approx(5.005), 1.0)
