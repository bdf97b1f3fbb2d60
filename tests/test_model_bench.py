from types import SimpleNamespace

import pytest

from agref import model_bench

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param vddl=1.2
"""


@pytest.fixture
def run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return model_bench.Run(tmp_path, header, netlist)


# PRINTED FIGURES

def test_printed_reads_scalars_and_node_names():
    log = "Circuit: x\nvb_0 = 6.4932e-01\nv(q12) = 7.1e-01\nNo. of Data Rows : 1\nload_0 = -2.5e-08\n"
    values = model_bench.printed(log)
    assert values == {"vb_0": pytest.approx(0.64932), "v(q12)": pytest.approx(0.71), "load_0": pytest.approx(-2.5e-8)}


def test_need_fails_on_missing_or_nan():
    with pytest.raises(model_bench.BenchError, match="vb_1"):
        model_bench.need({"vb_0": 1.0}, "vb_1", "amplifier")
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"vb_0": float("nan")}, "vb_0", "amplifier")


# OFFSET AND GAIN FROM THE SWEEP

def test_crossing_gives_offset_and_gain():
    point = SimpleNamespace(va=0.65, vref=1.2)
    values = {"vb_0": 0.6499, "vb_high_0": 0.64989, "vb_low_0": 0.64991, "load_0": 3e-8, "vptat_0": 0.24}
    found = model_bench.crossing(values, 0, point, "amplifier")
    assert found["offset_v"] == pytest.approx(1e-4, abs=1e-12)
    # 40 mV of vref over 20 uV of vb
    assert found["gain"] == pytest.approx(2000, rel=1e-6)
    assert found["load_a"] == 3e-8 and found["vptat_v"] == 0.24


def test_crossing_sign_follows_vb():
    point = SimpleNamespace(va=0.65, vref=1.2)
    values = {"vb_0": 0.6501, "vb_high_0": 0.65009, "vb_low_0": 0.65011, "load_0": 0.0, "vptat_0": 0.2}
    assert model_bench.crossing(values, 0, point, "amplifier")["offset_v"] == pytest.approx(-1e-4, abs=1e-12)


def test_crossing_refuses_wrong_polarity():
    point = SimpleNamespace(va=0.65, vref=1.2)
    values = {"vb_0": 0.65, "vb_high_0": 0.65001, "vb_low_0": 0.64999, "load_0": 0.0, "vptat_0": 0.2}
    with pytest.raises(model_bench.BenchError, match="does not fall"):
        model_bench.crossing(values, 0, point, "amplifier")


# DECKS

def test_mismatch_header_swaps_sections_and_seed(run):
    text = run.mismatch_header(7).read_text()
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert "seed=7 " in text and "seed=1 " not in text


def test_mismatch_header_needs_one_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("seed=1 ", ""))
    with pytest.raises(model_bench.BenchError, match="seed"):
        model_bench.Run(tmp_path, header, header).mismatch_header(1)


def test_whole_circuit_takes_bench_with_harness(run, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    decks = {}
    monkeypatch.setattr(run, "simulate", lambda name, body, header=None: decks.setdefault(name, body))
    body = model_bench.whole_circuit(run, "tc")
    lines = body.splitlines()
    assert "agref output against temperature" not in body
    assert f".include {model_bench.ROOT / 'benches' / 'harness.spice'}" in lines
    assert f".include {model_bench.ROOT / 'benches' / 'idle_pins.spice'}" in lines
    assert not any(line.strip() == ".end" for line in lines)
    # the corner's parameters come last, after the deck's own
    assert lines[-2:] == [".param vdd=3.3", ".param vddl=1.2"]


def test_spice_run_reads_figures_and_fails_on_error(tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text("* no kit\n")
    run = model_bench.Run(tmp_path, plain, plain)
    body = "v1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc"
    assert run.simulate("divider", body)["half"] == pytest.approx(1.5)
    with pytest.raises(model_bench.BenchError, match="broken failed"):
        run.simulate("broken", "r1 a 0 1k\n.control\nop\nprint v(nosuch)\n.endc")


def test_main_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


# FIXTURE FRAGMENT

def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1].lower() == "x"}


def test_fixture_wires_the_blocks_as_the_top_cell():
    top = (model_bench.ROOT / "circuits" / "agref.spice").read_text()
    fixture = instances(model_bench.FIXTURE.read_text())
    held_low = {"vss": "0", "en_vbe": "0", "en_ptat": "0", "en_vref": "0"}
    for name, words in instances(top).items():
        if name == "xtar":
            continue
        # Q3 and the start-up's detector sit behind vload
        moved = {"vc2": "vc2p"} if name in ("xbias", "xstartup", "xtmux") else {}
        assert fixture[name] == [moved.get(word, held_low.get(word, word)) for word in words]
    assert "xtar" not in fixture


def test_only_the_amplifier_runs_force_the_inputs():
    point = SimpleNamespace(va=0.653, vb=0.6529, vc2=0.598, vref=1.1995)
    deck = model_bench.sample_deck(point, 27.0)
    assert f".include {model_bench.FIXTURE}" in deck.splitlines()
    assert "vva" not in deck and "vvb" not in deck
    assert "vva va 0" in model_bench.FORCED_INPUTS and "vvb vb 0" in model_bench.FORCED_INPUTS


# CLOSED-LOOP SAMPLES

def test_sample_offset_takes_off_the_output_error():
    point = SimpleNamespace(vref=1.2)
    # 14 mV low over a gain of 2000 is 7 uV more input difference than at 1.2 V
    low = {"offset": 5.0e-4, "vref": 1.186}
    high = {"offset": 5.0e-4, "vref": 1.214}
    assert model_bench.sample_offset(low, point, 2000.0) == pytest.approx(5.07e-4, abs=1e-12)
    assert model_bench.sample_offset(high, point, 2000.0) == pytest.approx(4.93e-4, abs=1e-12)


def test_samples_refuse_a_stalled_core(run, monkeypatch):
    point = SimpleNamespace(va=0.65, vb=0.65, vc2=0.6, vref=1.2)
    monkeypatch.setattr(model_bench.model, "operating_point", lambda params, temp_c: point)
    printed = {"sample_vr3": 0.001, "sample_offset": 0.0, "sample_vptat": 0.0, "sample_vc2": 0.6,
               "sample_vref": 0.0}
    monkeypatch.setattr(run, "simulate", lambda name, body, header=None: printed)
    with pytest.raises(model_bench.BenchError, match="not running"):
        model_bench.mismatch_samples(run, None, 27.0, 2000.0)


def test_samples_collect_every_seed(run, monkeypatch):
    point = SimpleNamespace(va=0.65, vb=0.65, vc2=0.6, vref=1.2)
    monkeypatch.setattr(model_bench.model, "operating_point", lambda params, temp_c: point)
    seeds = iter(range(model_bench.OFFSET_SAMPLES))

    def simulate(name, body, header=None):
        index = next(seeds)
        return {"sample_vr3": 0.055, "sample_offset": 1e-4 * (index % 2), "sample_vptat": 0.25,
                "sample_vc2": 0.6, "sample_vref": 1.2}

    monkeypatch.setattr(run, "simulate", simulate)
    sigma, samples = model_bench.mismatch_samples(run, None, 27.0, 2000.0)
    assert len(samples["vptat_v"]) == model_bench.OFFSET_SAMPLES == 20
    # ten at 0 and ten at 100 uV
    assert sigma == pytest.approx(1e-4 * (20 / 19 / 4) ** 0.5, rel=1e-9)


# CROSSED CORNERS

def test_crossed_header_swaps_npn_and_resistor_only(run):
    text = model_bench.crossed_header(run, "hbt_wcs_res_bcs", "hbt_wcs", "res_bcs").read_text()
    assert "cornerHBT.lib hbt_wcs\n" in text and "cornerRES.lib res_bcs\n" in text
    assert "hbt_typ" not in text and "res_typ" not in text
    assert "cornerMOShv.lib mos_tt\n" in text and "cornerCAP.lib cap_typ\n" in text


def test_crossed_header_needs_both_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""))
    with pytest.raises(model_bench.BenchError, match="cornerRES"):
        model_bench.crossed_header(model_bench.Run(tmp_path, header, header), "x", "hbt_wcs", "res_bcs")
