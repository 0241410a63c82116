import json
import os

import pytest

from daric import extract, post, records

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def figures(bench, name):
    return post.BENCHES[bench](records.read_text(case(name)))


# known answers

def test_ccm_known():
    result = figures("ccm", "ccm_known.log")
    assert result["ccm_gain_mv_ff"] == pytest.approx(29.5, rel=1e-9)
    assert result["pad_offset_ff"] == pytest.approx(0.04, abs=1e-9)
    assert result["sense_cm_step_mv"] == pytest.approx(-0.16, abs=1e-9)
    assert result["pad_cm_step_mv"] == pytest.approx(0.7, abs=1e-9)


def test_ccm_pad_offset_keeps_its_sign():
    assert figures("ccm", "ccm_pad_negative.log")["pad_offset_ff"] == pytest.approx(-0.04, abs=1e-9)


def test_system_common_mode_step_of_the_third_conversion():
    result = figures("system", "system_known.log")
    assert result["startup_cm_step_mv"] == pytest.approx(-0.04, abs=1e-9)


@pytest.mark.parametrize("name, ratio", [
    ("system_known.log", 1.0),
    ("system_selftest_low.log", 0.98),
])
def test_selftest_ratio(name, ratio):
    result = figures("system", name)
    assert result["selftest_ratio"] == pytest.approx(ratio, abs=1e-9)
    assert result["selftest_ratio"] == pytest.approx(result["test_mv"] / result["gain_mv_ff"])


# the largest step of either sign, in both orders

@pytest.mark.parametrize("name, step", [
    ("ccm_cm_neg_first.log", -0.31),
    ("ccm_cm_neg_last.log", -0.31),
    ("ccm_cm_pos_first.log", 0.31),
    ("ccm_cm_pos_last.log", 0.31),
])
def test_sense_cm_step_picks_the_largest_with_its_sign(name, step):
    assert figures("ccm", name)["sense_cm_step_mv"] == pytest.approx(step, abs=1e-9)


# truncated, garbled or missing input

@pytest.mark.parametrize("bench, name, message", [
    ("ccm", "ccm_truncated.log", "no end line"),
    ("ccm", "ccm_cm_garbled.log", "not a number"),
    ("ccm", "ccm_no_cm.log", "no common-mode records"),
    ("ccm", "ccm_short_cm.log", "8 common-mode records for 9 conversions"),
    ("ccm", "ccm_no_pad_run.log", "no 'pad_zero' conversions"),
    ("system", "system_no_cm.log", "no common-mode records"),
    ("system", "system_short_cm.log", "22 common-mode records for 23 conversions"),
    ("system", "system_cm_garbled.log", "not a number"),
])
def test_bad_common_mode_records_fail(bench, name, message):
    with pytest.raises(records.RecordError, match=message):
        figures(bench, name)


def test_ccm_swapped_outputs_fail():
    with pytest.raises(extract.ExtractError, match="not positive"):
        figures("ccm", "ccm_swapped_outputs.log")


@pytest.mark.parametrize("name", ["ccm_truncated.log", "ccm_no_cm.log", "ccm_swapped_outputs.log"])
def test_ccm_post_fails_and_writes_nothing(name, tmp_path, capsys):
    out = tmp_path / "figures.json"
    assert post.main(["ccm", case(name), "--json", str(out)]) == 1
    assert not out.exists()
    assert "error: ccm" in capsys.readouterr().err


def test_ccm_post_writes_json(tmp_path):
    out = tmp_path / "figures.json"
    assert post.main(["ccm", case("ccm_known.log"), "--json", str(out)]) == 0
    assert json.loads(out.read_text())["pad_offset_ff"] == pytest.approx(0.04)
