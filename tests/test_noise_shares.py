import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from agref.measure import noise_shares, read_noise_print  # noqa: E402

# noise_parts.txt: pair 2 x 16, mirror 2 x 9, resistors 9 + 16, npn 16 and
# M6 9, in units of 1e-16 V^2/Hz, out of a total of 1e-7 V/rtHz squared
EXPECTED = {"pair": 32.0, "mirror": 18.0, "resistors": 25.0, "npn": 16.0, "other": 9.0}


def test_shares_of_case():
    total, devices = read_noise_print(CASES / "noise_parts.txt")
    assert total == pytest.approx(1e-7)
    assert len(devices) == 8
    shares = noise_shares(total, devices)
    for group, share in EXPECTED.items():
        assert shares[group] == pytest.approx(share, abs=1e-6)


def test_device_terms_are_not_counted_twice():
    _, devices = read_noise_print(CASES / "noise_parts.txt")
    assert not any("_flicker" in name or "_ic" in name or " " in name for name in devices)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_share_follows_a_device(factor):
    total, devices = read_noise_print(CASES / "noise_parts.txt")
    name = "q.xdut.xcore.xq1.xq1.qnpn13g2"
    devices[name] *= factor ** 0.5
    power = 100 - 16 + 16 * factor
    shares = noise_shares(power ** 0.5 * 1e-8, devices)
    assert shares["npn"] == pytest.approx(100 * 16 * factor / power, abs=1e-6)


def test_total_that_disagrees_fails():
    total, devices = read_noise_print(CASES / "noise_parts.txt")
    with pytest.raises(ValueError, match="add up"):
        noise_shares(2 * total, devices)


def test_missing_total_fails(tmp_path):
    text = (CASES / "noise_parts.txt").read_text().replace("onoise_spectrum", "inoise_other")
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="no onoise_spectrum"):
        read_noise_print(path)


def test_garbled_value_fails(tmp_path):
    text = (CASES / "noise_parts.txt").read_text().replace("= 3.000000e-08", "= 3.0e-08x", 1)
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="cannot read"):
        read_noise_print(path)


def test_command_prints_shares():
    finished = subprocess.run([sys.executable, "-m", "agref.measure", "noiseshares",
                               str(CASES / "noise_parts.txt")],
                              cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout
    figures = dict(line.split(" = ") for line in finished.stdout.splitlines())
    assert float(figures["share_pair_pct"]) == pytest.approx(32.0)


def test_command_fails_on_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    finished = subprocess.run([sys.executable, "-m", "agref.measure", "noiseshares", str(path)],
                              cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 1
    assert finished.stdout.startswith("ERROR:")
