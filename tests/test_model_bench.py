import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "bench", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_conversions_without_the_offset_conditions():
    module = bench()
    deck = module.conversions_deck("header.spice", "netlist.spice", 1.8, module.BUS_CONDITIONS[:1])
    assert "daric_record_begin model 3" in deck
    assert "daric_edge_begin" not in deck
    assert deck.count("stop when time") == 1
    assert "tran 10n 40.2u 0 50n" in deck
    assert "echo \"sense_step_mv = $&sense_step_mv\"" in deck


def test_conversions_with_the_offset_conditions():
    module = bench()
    deck = module.conversions_deck("header.spice", "netlist.spice", 1.8, module.BUS_CONDITIONS)
    assert "daric_record_begin model 5" in deck
    assert "daric_edge_begin model 24" in deck
    assert deck.count("stop when time") == 3
    assert "tran 10n 60.2u 0 50n" in deck


def test_block_runs_with_and_without_the_noise_runs():
    module = bench()
    plain = module.blocks_deck("header.spice", "netlist.spice", 1.8, "small.sp", noise=False)
    full = module.blocks_deck("header.spice", "netlist.spice", 1.8, "small.sp")
    assert "noise v(" not in plain
    assert full.count("noise v(") == 2
    assert full.index("noise v(") < full.index("ac lin")
    for deck in (plain, full):
        assert "echo \"c_s_pf = $&c_s_pf\"" in deck
        assert "echo \"phase2_mv_ff = $&phase2_mv_ff\"" in deck
