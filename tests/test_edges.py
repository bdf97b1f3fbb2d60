import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agref import edges  # noqa: E402

CASES = ROOT / "tests" / "cases"
RAMP = CASES / "edges_ramp.log"
DIP = CASES / "edges_dip.log"
CONFIG = ROOT / "signoff" / "agref.toml"
DOCUMENT = f"# Crossing runs\n\nText before.\n\n{edges.BEGIN}\n\nold block\n\n{edges.END}\n\nText after.\n"


def write_doc(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text(DOCUMENT)
    return doc


def run_main(doc, *logs):
    return edges.main(["--doc", str(doc), "--commit", "abc1234", "--config", str(CONFIG),
                       "--command", "make edges EDGE_CORNERS=tt", *map(str, logs)])


# READING

def test_ramp_log():
    run = edges.read_run(RAMP)
    assert (run.bench, run.corner, run.temp) == ("fastramp", "tt", 85.0)
    assert run.parameters["ramp"] == pytest.approx(70e-6)
    [(case, figures)] = edges.cases_of(run)
    assert case == edges.Case("ramp", "tt", 85.0, ramp=pytest.approx(70e-6))
    assert figures.peak == pytest.approx(1.3785)
    assert figures.recovery is None


def test_dip_log_gives_both_dips():
    cases = dict(edges.cases_of(edges.read_run(DIP)))
    assert sorted(case.level for case in cases) == [1.7, 1.8]
    assert [case.edge for case in cases] == pytest.approx([2e-6, 2e-6])
    peaks = {case.level: figures.peak for case, figures in cases.items()}
    assert peaks == {1.7: pytest.approx(1.2815), 1.8: pytest.approx(1.2034)}
    assert all(figures.recovery == 0 for figures in cases.values())


@pytest.mark.parametrize("text, value", [("70u", 70e-6), ("1m", 1e-3), ("2.5meg", 2.5e6), ("85.0", 85.0), ("1e-6", 1e-6)])
def test_spice_numbers(text, value):
    assert edges.spice_number(text) == pytest.approx(value)


# RUNS THAT GAVE NO VALUE

@pytest.mark.parametrize("name", ["edges_failed.log", "edges_none.log", "edges_empty.log"])
def test_log_without_value_fails(name):
    with pytest.raises(edges.NoValue, match="gave no value"):
        edges.cases_of(edges.read_run(CASES / name))


def test_dip_log_without_a_dip_figure_fails(tmp_path):
    log = tmp_path / "dip.log"
    log.write_text(DIP.read_text().replace("second_dip_recovery_pct=0, ", ""))
    with pytest.raises(edges.NoValue, match="second_dip_recovery_pct"):
        edges.cases_of(edges.read_run(log))


def test_dip_log_of_another_bench_is_refused(tmp_path):
    log = tmp_path / "dip.log"
    log.write_text(DIP.read_text().replace("fast_dip_peak_v=1.2815", "fast_dip_peak_v=1.3"))
    with pytest.raises(ValueError, match="fast_dip_peak_v"):
        edges.cases_of(edges.read_run(log))


def test_main_stops_on_a_run_without_value(tmp_path, capsys):
    doc = write_doc(tmp_path)
    assert run_main(doc, RAMP, CASES / "edges_failed.log") == 1
    assert "gave no value" in capsys.readouterr().out
    assert doc.read_text() == DOCUMENT


# RECORD

def test_main_rewrites_only_the_block(tmp_path):
    doc = write_doc(tmp_path)
    assert run_main(doc, RAMP, DIP) == 0
    text = doc.read_text()
    assert text.startswith("# Crossing runs\n\nText before.\n\n" + edges.BEGIN)
    assert text.endswith(edges.END + "\n\nText after.\n")
    assert "old block" not in text
    assert "`make edges EDGE_CORNERS=tt` made 2 runs at commit abc1234" in text


def test_worst_cases_are_named_and_misses_marked(tmp_path):
    table = edges.collect([RAMP, DIP])
    block = edges.render(table, edges.read_limits(CONFIG), "make edges", "abc1234", 2)
    summary = next(line for line in block.splitlines() if line.startswith("| tt | 85 C |"))
    assert "**1.3785 V** (70 us ramp)" in summary
    assert "1.2815 V (1.7 V, 2 us edges)" in summary
    assert summary.endswith("| 1 of 3 |")
    assert "| tt | 85 C | 70 us | - | - |" in block


def test_a_case_run_twice_keeps_its_worst(tmp_path):
    log = tmp_path / "again.log"
    log.write_text(RAMP.read_text().replace("1.3785", "1.2100"))
    table = edges.collect([log, RAMP])
    assert [figures.peak for figures in table.values()] == [pytest.approx(1.3785)]


def test_overrides_with_spaces_are_quoted():
    command = edges.command_text(r"make edges EDGE_RAMPS=10u\ 100u EDGE_CORNERS=tt ")
    assert command == 'make edges EDGE_RAMPS="10u 100u" EDGE_CORNERS=tt'
