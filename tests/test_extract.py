import json
import os

import numpy
import pytest

from daric import extract, noise, post, records

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def figures(bench, name):
    return post.BENCHES[bench](records.read_text(case(name)))


# known offset and gain

def test_system_known_gain_offset_and_test_charge():
    result = figures("system", "system_known.log")
    assert result["gain_mv_ff"] == pytest.approx(29.5, rel=1e-9)
    assert result["offset_ff"] == pytest.approx(0.3, abs=1e-9)
    assert result["test_mv"] == pytest.approx(29.5, rel=1e-9)
    assert result["nl_pct"] == pytest.approx(0.0, abs=1e-9)
    # third start-up conversion 363.1 mV against the settled 362.85 mV at 12 fF
    assert result["startup_err_pct"] == pytest.approx(100 * 0.25 / 450, rel=1e-6)


def test_fit_line_against_numpy():
    x = [-15, -9, -2, 4, 15]
    y = [-440.0, -262.1, -60.3, 121.0, 447.7]
    gain, intercept = extract.fit_line(x, y)
    slope, constant = numpy.polyfit(x, y, 1)
    assert gain == pytest.approx(slope, rel=1e-12)
    assert intercept == pytest.approx(constant, rel=1e-12)


def test_offset_refuses_negative_gain():
    with pytest.raises(extract.ExtractError, match="not positive"):
        extract.offset_ff(8.85, -29.5)


# unequal worst cases, both orders

@pytest.mark.parametrize("name, worst_input", [
    ("system_bumps_pos_first.log", 9),
    ("system_bumps_neg_first.log", -9),
])
def test_nonlinearity_picks_larger_deviation(name, worst_input):
    recs = records.select(records.read(case(name), "system"), "step")
    x = [r.input_ff for r in recs]
    y = [r.vout_mv for r in recs]
    nl, where = extract.nonlinearity_pct(x, y)
    residual = numpy.array(y) - numpy.polyval(numpy.polyfit(x, y, 1), x)
    assert nl == pytest.approx(100 * numpy.max(numpy.abs(residual)) / 450, rel=1e-9)
    assert where == worst_input
    assert 0.9 < nl < 0.95


def test_spread_same_in_both_orders():
    conditions = ["a", "b", "c"]
    forward = extract.spread(conditions, [0.05, -0.12, 0.02])
    backward = extract.spread(conditions[::-1], [0.02, -0.12, 0.05])
    assert forward[0] == pytest.approx(0.17)
    assert backward[0] == pytest.approx(0.17)
    assert forward[1:] == ("a", "b")
    assert backward[1:] == ("a", "b")


# swapped bus polarity

def test_spread_known():
    result = figures("offset_spread", "spread_known.log")
    assert result["spread_ff"] == pytest.approx(0.15, abs=1e-9)
    assert (result["spread_high_delay_ps"], result["spread_high_slew"]) == (30, 0.5)
    assert (result["spread_low_delay_ps"], result["spread_low_slew"]) == (30, 2)


def test_offset_mc_known():
    result = figures("offset_mc", "offset_mc_known.log")
    assert result["gain_mv_ff"] == pytest.approx(29.5, rel=1e-9)
    assert result["offset_ff"] == pytest.approx(0.3, abs=1e-9)


def test_offset_mc_without_a_zero_conversion_fails():
    with pytest.raises(records.RecordError, match="no 'zero' conversions"):
        figures("offset_mc", "offset_mc_no_zero.log")


def test_spread_gain_from_one_step_and_the_matched_buses():
    known = figures("offset_spread", "spread_known.log")
    result = figures("offset_spread", "spread_one_step.log")
    assert result["spread_gain_mv_ff"] == pytest.approx(known["spread_gain_mv_ff"], rel=1e-9)
    assert result["spread_ff"] == pytest.approx(0.15, abs=1e-9)


def test_spread_offsets_of_each_condition_from_one_step():
    text = open(case("spread_one_step.log"), encoding="utf-8").read()
    conditions, offsets, gain = post.offset_spread_offsets(records.parse(text, "offset_spread"))
    assert conditions == post.BUS_CONDITIONS
    assert gain == pytest.approx(29.5, rel=1e-9)
    assert offsets == pytest.approx([0.02, 0.00, -0.01, 0.03, 0.01, 0.00, 0.11, 0.05, -0.04], abs=1e-9)


def test_spread_with_buses_swapped_mirrors_the_worst_conditions():
    known = figures("offset_spread", "spread_known.log")
    swapped = figures("offset_spread", "spread_swapped_buses.log")
    assert swapped["spread_ff"] == pytest.approx(known["spread_ff"], abs=1e-12)
    assert swapped["spread_high_delay_ps"] == -known["spread_high_delay_ps"]
    assert swapped["spread_high_slew"] == 1 / known["spread_high_slew"]
    assert swapped["spread_low_slew"] == 1 / known["spread_low_slew"]


# bus reach at the phase ports

def reach(name):
    edges = records.parse_edges(open(case(name), encoding="utf-8").read(), "offset_spread")
    return extract.bus_reach(edges, post.BUS_CONDITIONS)


def worst(row):
    return row["condition"], row["phase"]


def test_bus_reach_known_negative_side_worst():
    result = reach("spread_edges_known.log")
    assert result["delay_ps"] == pytest.approx(28.7, abs=1e-6)
    assert worst(result["delay_worst"]) == (1, "ph1")
    assert result["slew_low"] == pytest.approx(0.517, abs=1e-6)
    assert worst(result["slew_low_worst"]) == (6, "ph1n2")
    assert result["slew_high"] == pytest.approx(1.94, abs=1e-6)
    assert worst(result["slew_high_worst"]) == (5, "ph2")


def test_bus_reach_known_positive_side_worst_reversed_order():
    result = reach("spread_edges_known_reversed.log")
    assert result["delay_ps"] == pytest.approx(28.7, abs=1e-6)
    assert worst(result["delay_worst"]) == (7, "ph1")
    assert result["slew_low"] == pytest.approx(0.517, abs=1e-6)
    assert worst(result["slew_low_worst"]) == (3, "ph1n2")
    assert result["slew_high"] == pytest.approx(1.94, abs=1e-6)
    assert worst(result["slew_high_worst"]) == (8, "ph1n2")


def test_bus_reach_figures_per_condition():
    figures = post.bus_reach_figures(reach("spread_edges_known.log"))
    assert figures["bus_delay_ps"] == pytest.approx(28.7, abs=1e-6)
    # condition 0 is -30 ps at 0.5, with ph2 at -29.2 ps
    assert figures["bus_c0_delay_min_ps"] == pytest.approx(-30.0, abs=1e-6)
    assert figures["bus_c0_delay_max_ps"] == pytest.approx(-29.2, abs=1e-6)
    assert figures["bus_c0_slew_max"] == pytest.approx(0.509, abs=1e-6)
    assert figures["bus_c4_delay_min_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bus_c8_slew_max"] == pytest.approx(2.0, abs=1e-6)
    assert figures["bus_c8_slew_min"] == pytest.approx(1.97, abs=1e-6)


def test_bus_reach_with_buses_swapped_reads_as_unmet():
    result = reach("spread_edges_swapped_buses.log")
    assert result["delay_ps"] == pytest.approx(-30.0, abs=1e-6)
    assert result["slew_low"] == pytest.approx(2.0, abs=1e-6)
    assert result["slew_high"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("name, error, message", [
    ("spread_edges_wrong_edge.log", extract.ExtractError, "ph2 measured on its fall edge"),
    ("spread_edges_repeated.log", extract.ExtractError, "given twice"),
    ("spread_edges_truncated.log", records.RecordError, "no end line"),
    ("spread_edges_garbled.log", records.RecordError, "not a number"),
    ("spread_known.log", records.RecordError, "no edge records"),
])
def test_bad_edges_fail(name, error, message):
    with pytest.raises(error, match=message):
        reach(name)


def test_bus_reach_needs_every_phase():
    edges = records.parse_edges(open(case("spread_edges_known.log"), encoding="utf-8").read(),
                                "offset_spread")
    kept = [edge for edge in edges if not (edge.condition == 4 and edge.phase == "ph1n")]
    with pytest.raises(extract.ExtractError, match="condition 4 has no ph1n edge"):
        extract.bus_reach(kept, post.BUS_CONDITIONS)


def test_swapped_output_polarity_fails():
    text = open(case("system_known.log"), encoding="utf-8").read()
    flipped = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "daric_record":
            fields[5] = repr(-float(fields[5]))
            line = " ".join(fields)
        flipped.append(line)
    flipped = "\n".join(flipped)
    with pytest.raises(extract.ExtractError):
        post.system_figures(records.parse(flipped, "system"), records.parse_valid(flipped, "system"))


# a self-test that injects -1 fF first reads as a negative test charge
def test_reversed_self_test_reads_negative():
    text = open(case("system_known.log"), encoding="utf-8").read()
    recs = records.parse(text, "system")
    output = {r.input_ff: r.vout_mv for r in recs if r.kind == "test"}
    reversed_test = [records.Record(r.index, r.kind, r.input_ff, output[-r.input_ff])
                     if r.kind == "test" else r for r in recs]
    result = post.system_figures(reversed_test, records.parse_valid(text, "system"))
    assert result["test_mv"] == pytest.approx(-29.5, rel=1e-9)


# truncated or garbled input

@pytest.mark.parametrize("name, message", [
    ("system_truncated.log", "no end line"),
    ("system_short_count.log", "truncated: 23 of 24"),
    ("system_garbled.log", "not a number"),
    ("system_no_records.log", "no records"),
])
def test_bad_records_fail(name, message):
    with pytest.raises(records.RecordError, match=message):
        records.read(case(name), "system")


# valid records missing, short or low where a figure is taken

@pytest.mark.parametrize("name, message", [
    ("system_no_valid.log", "no valid records"),
    ("system_short_valid.log", "22 valid records for 23 conversions"),
    ("system_blanked_test.log", r"conversions \[4\] were taken while valid was low"),
])
def test_bad_valid_records_fail(name, message):
    with pytest.raises(records.RecordError, match=message):
        figures("system", name)


def test_valid_flags_known():
    flags = records.parse_valid(open(case("system_known.log"), encoding="utf-8").read(), "system")
    assert flags == [0] * 4 + [1] * 19


@pytest.mark.parametrize("name", ["system_truncated.log", "system_garbled.log", "missing.log",
                                  "system_no_valid.log", "system_blanked_test.log"])
def test_post_fails_and_writes_nothing(name, tmp_path, capsys):
    out = tmp_path / "figures.json"
    assert post.main(["system", case(name), "--json", str(out)]) == 1
    assert not out.exists()
    assert not (tmp_path / "figures.json.partial").exists()
    assert "error: system" in capsys.readouterr().err


def test_post_writes_json(tmp_path):
    out = tmp_path / "figures.json"
    assert post.main(["system", case("system_known.log"), "--json", str(out)]) == 0
    assert json.loads(out.read_text())["gain_mv_ff"] == pytest.approx(29.5)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_bytes(b"daric_record_begin system 2\n\xff\xfe\x00garbage")
    with pytest.raises(records.RecordError):
        records.read(str(path), "system")


# noise post script

def test_noise_white_sample_referred_through_c_s():
    result = noise.noise_figures(case("noise_white"))
    expected = 1e-7 * (1e7) ** 0.5 * 2.3e3 / 0.9
    assert result["noise_phi1_ff"] == pytest.approx(expected, rel=0.03)
    assert result["noise_phi2_ff"] == 0


def test_noise_cds_removes_low_frequency_part():
    white = noise.noise_figures(case("noise_white"))["noise_ff"]
    flicker = noise.noise_figures(case("noise_flicker"))["noise_ff"]
    assert flicker == pytest.approx(white, rel=0.01)


def test_noise_output_referred_through_gain():
    result = noise.noise_figures(case("noise_output"))
    assert result["noise_ff"] == pytest.approx(3e-7 * 1e3 * 1e3 / 30, rel=0.03)


def test_noise_garbled_spectrum_fails(tmp_path):
    for name in ("noise_phi1.txt", "noise_phi2.txt", "run.log"):
        (tmp_path / name).write_text(open(os.path.join(case("noise_white"), name)).read())
    (tmp_path / "noise_phi2.txt").write_text("1 2\n3 x\n")
    with pytest.raises(noise.NoiseError):
        noise.noise_figures(str(tmp_path))
    assert noise.main([str(tmp_path)]) == 1


def test_noise_missing_gain_fails(tmp_path):
    for name in ("noise_phi1.txt", "noise_phi2.txt"):
        (tmp_path / name).write_text(open(os.path.join(case("noise_white"), name)).read())
    (tmp_path / "run.log").write_text("c_s_pf = 2.3\n")
    with pytest.raises(noise.NoiseError, match="gain_mv_ff"):
        noise.noise_figures(str(tmp_path))
