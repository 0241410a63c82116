import math
import os
import statistics

import pytest

from daric import model, records

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEPS_FF = (15, -15)

PARAMETERS = {"CI_FF": 30.0, "CS_FF": 2400.0, "SENSE_STEP": 0.0, "A0": 10000.0, "A0_NEG": 10000.0, "A0_POS": 10000.0,
              "CT_FF": 20.0, "OFFSET_FF": 0.0, "OFFSET_FF_PER_PS": 0.0, "OFFSET_FF_PER_OCTAVE": 0.0,
              "NOISE_FF": 0.25}


def text(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def ideal_mv(q_ff, parameters=PARAMETERS):
    return 900.0 * q_ff / (parameters["CI_FF"] + parameters["CS_FF"] / parameters["A0"])


# block runs

def test_block_parameters_known():
    found = model.block_parameters(text("model_blocks_known.log"))
    assert found["A0"] == 11000.0
    assert found["A0_NEG"] == 9000.0
    assert found["A0_POS"] == 9500.0
    # the two halves' transcapacitances are averaged in magnitude
    assert found["CI_FF"] == pytest.approx(30.0, rel=1e-12)
    assert found["CS_FF"] == pytest.approx(2350.0, rel=1e-12)
    assert found["CCM_FF"] == pytest.approx(501.0, rel=1e-12)
    assert found["CT_FF"] == pytest.approx(19.9, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("model_blocks_garbled.log", "not a number"),
    ("model_blocks_missing.log", "does not print ct_p_ff"),
    ("model_blocks_nan.log", "not finite"),
])
def test_block_parameters_refuse_bad_logs(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.block_parameters(text(name))


def test_printed_takes_the_last_value():
    assert model.printed("ci_ff = 1\nci_ff = 2\n", "ci_ff") == 2.0


# transistor conversions

def test_sense_step_from_the_conversions():
    assert model.sense_step(text("model_conversions_known.log"), 0.9) == pytest.approx(-0.18 / 900, rel=1e-12)


def test_sense_step_missing_or_too_large_fails():
    with pytest.raises(model.ModelError, match="does not print sense_step_mv"):
        model.sense_step(text("model_conversions_truncated.log"), 0.9)
    with pytest.raises(model.ModelError, match="not a step"):
        model.sense_step("sense_step_mv = 950\n", 0.9)


def test_transfer_gain_and_bus_offsets_known():
    log = text("model_conversions_known.log")
    result = records.parse(log, "model")
    assert model.transfer_gain(result, STEPS_FF) == pytest.approx(29.5, rel=1e-6)

    timing = model.bus_timing(records.parse_edges(log, "model"), 3)
    assert timing[0] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert timing[1] == pytest.approx((30.0, 0.0), abs=1e-9)
    assert timing[2] == pytest.approx((10.0, 1.0), abs=1e-9)

    offsets = [r.vout_mv / 29.5 for r in result if r.kind == "bus"]
    offset, per_ps, per_octave = model.offset_plane(timing, offsets)
    assert offset == pytest.approx(0.1, abs=1e-6)
    assert per_ps == pytest.approx(0.002, rel=1e-4)
    assert per_octave == pytest.approx(-0.05, rel=1e-4)


def test_swapped_buses_flip_the_slopes():
    log = text("model_conversions_swapped_buses.log")
    timing = model.bus_timing(records.parse_edges(log, "model"), 3)
    assert timing[1] == pytest.approx((-30.0, 0.0), abs=1e-9)
    assert timing[2] == pytest.approx((-10.0, -1.0), abs=1e-9)
    offsets = [r.vout_mv / 29.5 for r in records.parse(log, "model") if r.kind == "bus"]
    _, per_ps, per_octave = model.offset_plane(timing, offsets)
    assert per_ps == pytest.approx(-0.002, rel=1e-4)
    assert per_octave == pytest.approx(0.05, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_offset_plane_in_any_order(order):
    timing = [(-5.8, -0.05), (27.8, -0.04), (160.0, 0.96)]
    offsets = [-0.01 + 3e-5 * d - 0.004 * s for d, s in timing]
    found = model.offset_plane([timing[i] for i in order], [offsets[i] for i in order])
    assert found == pytest.approx((-0.01, 3e-5, -0.004), rel=1e-9, abs=1e-12)


def test_offset_plane_refuses_conditions_on_one_line():
    with pytest.raises(model.ModelError, match="do not separate"):
        model.offset_plane([(0, 0), (30, 1), (60, 2)], [0.0, 0.1, 0.2])


@pytest.mark.parametrize("name", [
    "model_conversions_truncated.log",
    "model_conversions_garbled.log",
    "model_conversions_edges_garbled.log",
])
def test_bad_conversion_logs_fail(name):
    log = text(name)
    with pytest.raises((records.RecordError, model.ModelError)):
        result = records.parse(log, "model")
        model.transfer_gain(result, STEPS_FF)
        model.bus_timing(records.parse_edges(log, "model"), 3)


def test_missing_edge_fails():
    edges = records.parse_edges(text("model_conversions_known.log"), "model")
    with pytest.raises(model.ModelError, match="no ph2 edge"):
        model.bus_timing([e for e in edges if not (e.condition == 1 and e.phase == "ph2" and e.bus == "b")], 3)


def test_transfer_needs_all_three_points():
    result = [r for r in records.parse(text("model_conversions_known.log"), "model") if r.input_ff != -15]
    with pytest.raises(model.ModelError, match="needs one conversion"):
        model.transfer_gain(result, STEPS_FF)


def test_gain_error():
    assert model.gain_error_pct(29.7, 29.5) == pytest.approx(100 * 0.2 / 29.5, rel=1e-12)
    assert model.gain_error_pct(29.3, 29.5) == pytest.approx(100 * 0.2 / 29.5, rel=1e-12)
    with pytest.raises(model.ModelError, match="not positive"):
        model.gain_error_pct(29.5, -29.5)


# the model in Icarus

def test_model_gain_follows_the_charge_equation(tmp_path):
    stimulus = [(-15, 0, 1, 0, 0), (0, 0, 1, 0, 0), (15, 0, 1, 0, 0)]
    outputs = model.run(PARAMETERS, stimulus, tmp_path)
    for (q, *_), vout in zip(stimulus, outputs):
        assert vout == pytest.approx(ideal_mv(q), abs=1e-6)
    assert outputs[2] / 15 == pytest.approx(29.7, rel=0.01)


def test_model_gain_falls_with_the_ota_gain_at_full_scale(tmp_path):
    parameters = dict(PARAMETERS, A0_NEG=2000.0, A0_POS=2000.0)
    vout = model.run(parameters, [(15, 0, 1, 0, 0)], tmp_path)[0]
    # 1 / A is a parabola through 1 / A0 at zero and 1 / 2000 at 450 mV, averaged from zero to vout
    inverse = 1 / 10000 + (1 / 2000 - 1 / 10000) * (vout / 450) ** 2 / 3
    assert vout == pytest.approx(900 * 15 / (30 + 2400 * inverse), rel=1e-7)
    assert vout < ideal_mv(15)


def test_common_step_scales_the_sensor_but_not_the_test_charge(tmp_path):
    # both sense nodes falling by 2.5 % of VREF leave the sensor 2.5 % more drive
    parameters = dict(PARAMETERS, SENSE_STEP=-0.025)
    outputs = model.run(parameters, [(10, 0, 1, 0, 0), (0, 0, 1, 1, 0)], tmp_path)
    assert outputs == pytest.approx([1.025 * ideal_mv(10), ideal_mv(1)], rel=1e-9)


def test_test_charge_sign_and_size(tmp_path):
    outputs = model.run(PARAMETERS, [(0, 0, 1, 1, 0), (0, 0, 1, 1, 1), (0, 0, 1, 0, 1)], tmp_path)
    assert outputs == pytest.approx([ideal_mv(1), ideal_mv(-1), 0.0], abs=1e-6)


def test_offset_follows_bus_timing(tmp_path):
    parameters = dict(PARAMETERS, OFFSET_FF=0.01, OFFSET_FF_PER_PS=0.001, OFFSET_FF_PER_OCTAVE=-0.02)
    outputs = model.run(parameters, [(0, 0, 1, 0, 0), (0, 100, 1, 0, 0), (0, 0, 2, 0, 0), (0, 0, 0.5, 0, 0)],
                        tmp_path)
    assert [v / ideal_mv(1) for v in outputs] == pytest.approx([0.01, 0.11, -0.01, 0.03], abs=1e-9)


def test_noise_is_seeded_and_sized(tmp_path):
    stimulus = [(0, 0, 1, 0, 0)] * 1000
    first = model.run(PARAMETERS, stimulus, tmp_path, noise=True, seed=5)
    again = model.run(PARAMETERS, stimulus, tmp_path, noise=True, seed=5)
    other = model.run(PARAMETERS, stimulus, tmp_path, noise=True, seed=6)
    assert first == again
    assert first != other
    samples_ff = [v / ideal_mv(1) for v in first]
    assert abs(statistics.fmean(samples_ff)) < 4 * 0.25 / math.sqrt(1000)
    assert statistics.pstdev(samples_ff) == pytest.approx(0.25, rel=0.1)


def test_model_refuses_missing_parameters(tmp_path):
    parameters = {k: v for k, v in PARAMETERS.items() if k != "CS_FF"}
    with pytest.raises(model.ModelError, match="CS_FF"):
        model.run(parameters, [(0, 0, 1, 0, 0)], tmp_path)


def test_model_run_fails_on_a_garbled_stimulus(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(PARAMETERS, [(0, 0, 1, 0, 0), (math.nan, 0, 1, 0, 0)], tmp_path)


def test_model_gain_does_not_depend_on_its_offset_terms(tmp_path):
    stimulus = [(-15, 0, 1, 0, 0), (0, 0, 1, 0, 0), (15, 0, 1, 0, 0)]
    plain = model.run(PARAMETERS, stimulus, tmp_path)
    offset = PARAMETERS | {"OFFSET_FF": 0.05, "OFFSET_FF_PER_PS": 1e-4, "OFFSET_FF_PER_OCTAVE": -0.004}
    shifted = model.run(offset, stimulus, tmp_path)
    assert shifted[1] - plain[1] == pytest.approx(0.05 * (plain[2] - plain[1]) / 15, rel=1e-3)
    assert (shifted[2] - shifted[0]) / 30 == pytest.approx((plain[2] - plain[0]) / 30, rel=1e-6)
