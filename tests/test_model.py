"""Model bench tests"""

from pathlib import Path

import pytest

from ascwd import model


ROOT = Path(__file__).resolve().parent.parent
STEP = ROOT / "bench" / "step.sp"


def test_stimulus_comes_from_the_step_bench():
    sources, tran = model.step_stimulus(STEP)
    assert [line.split()[0] for line in sources] == ["Ven", "Vwake", "Vin"]
    assert tran == "1n 7.1u 2u"


@pytest.mark.parametrize("drop, message", [("Vwake ", "exactly one Ven, Vwake and Vin"), ("tran ", "one tran")])
def test_stimulus_missing_a_part_fails(tmp_path, drop, message):
    deck = tmp_path / "step.sp"
    deck.write_text("\n".join(line for line in STEP.read_text().splitlines() if not line.startswith(drop)))
    with pytest.raises(model.BenchError, match=message):
        model.step_stimulus(deck)


def test_model_deck_runs_both_codes():
    sources, tran = model.step_stimulus(STEP)
    text = model.model_deck("header.spice", [".model ascwd_model ascwakedriver gm1=1e-4"], sources, tran)
    assert text.count("tran 1n 7.1u 2u") == 2
    assert "write model_step_code0.raw v(vin_drive) v(vout)" in text
    assert "write model_step_code15.raw v(vin_drive) v(vout)" in text
    assert text.index("alterparam code = 0") < text.index("model_step_code0.raw") < text.index("alterparam code = 15")


@pytest.mark.parametrize("code", [0, 15])
def test_transistor_deck_runs_one_code(tmp_path, code):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ascwd_fb vin vn vout vss\n.ends\n")
    text = model.transistor_deck("header.spice", netlist, ROOT / "ip" / "ascwakedriver.spice", STEP, code, "1n 7.1u 2u")
    lines = text.splitlines()
    assert f".param code = {code}" in lines and ".param code = 8" not in lines
    assert lines[-5:] == [".control", "tran 1n 7.1u 2u", f"write transistor_step_code{code}.raw v(vin_drive) v(vout)",
                          ".endc", ".end"]
    assert text.count(".control") == 1 and text.count("alterparam") == 0 and text.count("\n.end\n") == 1
    assert ".include ip/" not in text
    assert f".include {ROOT / 'ip' / 'ascwakedriver.spice'}" in text
    assert "Vwake wake_src" in text and "Cload" not in text


@pytest.mark.parametrize("old, new, message", [(".param code = 8", "", "param code once"),
                                               (".control", "* no control", "one .control block")])
def test_transistor_deck_from_a_garbled_bench_fails(tmp_path, old, new, message):
    deck = tmp_path / "step.sp"
    deck.write_text(STEP.read_text().replace(old, new))
    with pytest.raises(model.BenchError, match=message):
        model.transistor_deck("header.spice", ROOT / "ip" / "ascwakedriver.spice", ROOT / "ip" / "ascwakedriver.spice",
                              deck, 0, "1n 7.1u 2u")


@pytest.mark.parametrize("fast, slow", [(0.30, 0.36), (0.36, 0.30)])
def test_settle_error_in_both_orders(fast, slow):
    assert model.settle_error_pct(fast, slow) == pytest.approx(abs(fast - slow) / slow * 100)
    assert model.settle_error_pct(0.30, 0.36) == pytest.approx(16.667, abs=1e-3)
    assert model.settle_error_pct(0.36, 0.30) == pytest.approx(20.0)


@pytest.mark.parametrize("model_us, transistor_us", [(0.3, 0.0), (0.0, 0.3), (float("nan"), 0.3), (0.3, -0.3)])
def test_settle_error_rejects_bad_times(model_us, transistor_us):
    with pytest.raises(model.BenchError, match="positive"):
        model.settle_error_pct(model_us, transistor_us)
