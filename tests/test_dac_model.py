import subprocess
from pathlib import Path

import numpy as np
import pytest

from wimpel.dac_model import (ModelError, Parameters, binary_cells, compile_model, from_transistors, nominal_weights,
                              parse_figures, read_record, run, trim_delay, write_parameters)
from wimpel.spectrum import SAMPLES, hold_lines, ideal_tone, tone_codes
from wimpel.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
UNIT = 1e-3
STEP_PS = 0.45
SLOPE = 0.5
GAIN = 2.5
IDEAL = ideal_tone(57)
IMAGE_BIN = SAMPLES // 2 - 57


def parameters(duty_null=129, output_null=None, **changes):
    """Exact sub-DACs and nominal trim weights, with the duty and output nulls at the given trim codes.

    Code 129 is odd, so no trial of the search sits on it and the committed
    code is exactly 129.
    """
    output_null = duty_null if output_null is None else output_null
    values = dict(u_a=binary_cells(UNIT), u_b=binary_cells(UNIT), w=nominal_weights(STEP_PS),
                  s_out0=-SLOPE * STEP_PS * output_null, a_out=SLOPE,
                  s_duty0=-SLOPE * STEP_PS * duty_null, a_duty=SLOPE, g=GAIN, tau_f=12e-9)
    values.update(changes)
    return Parameters(**values)


def db(value):
    return 20 * np.log10(abs(value))


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    compile_model(folder)
    return folder


# known answer

def test_ideal_sub_dacs_play_the_ideal_tone(build):
    figures = run(parameters(), build).figures
    assert figures["trim_code"] == 129 and figures["clipped"] == 0
    assert figures["skew_ps"] == pytest.approx(0, abs=1e-9)
    assert figures["detector_offset_ps"] == pytest.approx(0, abs=1e-9)
    assert IDEAL.sfdr_dbc == pytest.approx(50.8516, abs=1e-4)
    assert figures["sfdr_dbc"] == pytest.approx(IDEAL.sfdr_dbc, abs=0.05)
    assert figures["image_dbc"] == pytest.approx(IDEAL.image_dbc, abs=0.05)


# skew and gain images

def predicted_skew_image(skew_ps):
    """First-order image of the skew over the tone: A holds its level skew_ps into B's sample."""
    codes = tone_codes(57)
    a, b = codes[0::2], codes[1::2]
    sample = 0.5e-9
    starts = np.arange(1, SAMPLES, 2)
    error = np.sum((a - b) * np.exp(-2j * np.pi * IMAGE_BIN * starts / SAMPLES)) / SAMPLES * skew_ps * 1e-12 / sample
    return error / hold_lines(codes)[57]


@pytest.fixture(scope="module")
def skew_images(build):
    images = {}
    for skew in (1.0, 2.0, -1.0, -2.0):
        model = parameters()
        model.s_out0 += skew
        found = run(model, build)
        assert found.figures["trim_code"] == 129
        assert found.figures["skew_ps"] == pytest.approx(abs(skew), abs=1e-6)
        # the ideal tone's own image line is taken out, as it adds to the skew's
        images[skew] = found.spectrum.image - IDEAL.image
    return images


@pytest.mark.parametrize("skew", [1.0, -2.0])
def test_skew_image_is_the_first_order_answer(skew_images, skew):
    assert skew_images[skew] == pytest.approx(predicted_skew_image(skew), rel=0.02)


def test_skew_image_grows_6_db_for_twice_the_skew_and_either_sign(skew_images):
    assert db(skew_images[2.0]) - db(skew_images[1.0]) == pytest.approx(6.02, abs=0.05)
    assert db(skew_images[-2.0]) - db(skew_images[-1.0]) == pytest.approx(6.02, abs=0.05)
    assert db(skew_images[-1.0]) == pytest.approx(db(skew_images[1.0]), abs=0.05)
    assert db(skew_images[1.0]) == pytest.approx(-51.06, abs=0.1)


@pytest.mark.parametrize("mismatch", [0.02, -0.02])
def test_gain_mismatch_image(build, mismatch):
    model = parameters(u_a=binary_cells(UNIT * (1 + mismatch / 2)), u_b=binary_cells(UNIT * (1 - mismatch / 2)))
    image = run(model, build).spectrum.image - IDEAL.image
    # The hold's sinc weighs the tone at bin 57 3.0 dB below the image at bin 7.
    analytic = db(mismatch / 2 * np.sinc(IMAGE_BIN / SAMPLES) / np.sinc(57 / SAMPLES))
    assert analytic == pytest.approx(db(mismatch / 2) + 3.0, abs=0.01)
    assert db(image) == pytest.approx(analytic, abs=0.3)


def test_residue_follows_the_previous_code_of_the_same_sub_dac(build):
    run(parameters(e_a=0.03, e_b=0.05, tau_a=30e-12, tau_b=60e-12), build)
    time, value = read_record(build / "wimpel_dac.record")
    codes = tone_codes(57)
    level = lambda code: UNIT * (2 * code - 127)
    edge = 0.05e-12
    for on, code, previous, residue, tau in [(64e-9, codes[0], codes[126], 0.03, 30e-12),
                                             (64.5e-9, codes[1], codes[127], 0.05, 60e-12),
                                             (65e-9, codes[2], codes[0], 0.03, 30e-12)]:
        for delay in (edge, 20e-12):
            index = int(np.argmin(np.abs(time - (on + delay))))
            assert time[index] == pytest.approx(on + delay, abs=1e-16)
            expected = level(code) + residue * (level(previous) - level(code)) * np.exp(-delay / tau)
            assert value[index] == pytest.approx(expected, abs=1e-9)


# search

@pytest.mark.parametrize("null", [37.4, 150.3, 201.7])
def test_search_finds_the_duty_null(build, null):
    figures = run(parameters(duty_null=null), build).figures
    assert abs(figures["trim_code"] - null) <= 1
    assert figures["clipped"] == 0


@pytest.mark.parametrize("offset_mv", [4.0, -4.0])
def test_chopping_cancels_the_comparator_offset(build, offset_mv):
    # 4 mV would move a single pass by 7 codes
    assert abs(offset_mv / GAIN / (SLOPE * STEP_PS)) > 7
    plain = run(parameters(duty_null=150.3), build).figures["trim_code"]
    offset = run(parameters(duty_null=150.3, cmp_offset_mv=offset_mv), build).figures["trim_code"]
    assert abs(offset - plain) <= 1
    assert abs(offset - 150.3) <= 1


@pytest.mark.parametrize("ripple_mv", [4.0, -4.0])
def test_chopping_keeps_the_ripple(build, ripple_mv):
    # The strobes fall on whole bench periods, so the ripple reads ripple_mv there. It
    # follows the drivers through the chopper, so both passes see it as skew.
    shift = ripple_mv / GAIN / (SLOPE * STEP_PS)
    code = run(parameters(duty_null=150.3, ripple_mv=ripple_mv), build).figures["trim_code"]
    assert abs(code - (150.3 - shift)) <= 1.5


@pytest.mark.parametrize("null, end", [(-5.0, 1), (260.0, 255)])
def test_null_beyond_the_trim_range_clips(build, null, end):
    figures = run(parameters(duty_null=null), build).figures
    assert figures["clipped"] == 1
    assert figures["trim_code"] == end


def test_detector_sign_swapped_runs_to_an_end(build):
    figures = run(parameters(duty_null=150.3, g=-GAIN), build).figures
    assert figures["clipped"] == 1


@pytest.mark.parametrize("bit", [4, 7])
def test_wrong_bit_weight_moves_the_code(build, bit):
    weights = nominal_weights(STEP_PS)
    weights[bit] *= 2
    nominal = run(parameters(duty_null=150.3), build).figures
    wrong = run(parameters(duty_null=150.3, w=weights), build).figures
    assert wrong["trim_code"] != nominal["trim_code"]
    assert wrong["skew_ps"] > nominal["skew_ps"] + 1.0


def test_detector_offset_in_output_skew(build):
    figures = run(parameters(duty_null=150.3, output_null=140.3), build).figures
    assert figures["detector_offset_ps"] == pytest.approx(10 * SLOPE * STEP_PS, rel=1e-6)


# missing and garbled inputs

def test_missing_record_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_record(tmp_path / "none.record")


def test_empty_record_raises(tmp_path):
    (tmp_path / "empty.record").write_text("")
    with pytest.raises(WaveformError):
        read_record(tmp_path / "empty.record")


@pytest.mark.parametrize("case", ["model_record_garbled.txt", "model_record_repeated.txt"])
def test_bad_record_raises(case):
    with pytest.raises(WaveformError):
        read_record(CASES / case)


@pytest.mark.parametrize("case", ["model_output_short.txt", "model_output_garbled.txt"])
def test_bad_printed_figures_raise(case):
    with pytest.raises(ModelError):
        parse_figures((CASES / case).read_text())


def test_missing_parameter_stops_the_model(build, tmp_path):
    path = tmp_path / "short.params"
    write_parameters(path, parameters())
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("w3 ")))
    done = subprocess.run(["vvp", "-n", str(build / "wimpel_dac.vvp"), f"+params={path}",
                           f"+record={tmp_path / 'short.record'}"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "w3 is missing" in done.stdout + done.stderr
    assert not (tmp_path / "short.record").exists()


def test_skew_beyond_half_a_period_fails(build):
    with pytest.raises(ModelError):
        run(parameters(output_null=-3000), build)


# parameters from the model bench's transistor figures

LEVELS = {"a_high": 0.160, "a_low": -0.140, "b_high": 0.151, "b_low": -0.149}
DETECTOR = {"detector_gain_mv_per_ps": 2.5, "filter_tau_ns": 12.0, "filter_ripple_mv": 0.25}


@pytest.mark.parametrize("order", [1, -1])
def test_skew_lines_run_through_both_codes_in_trim_delay(order):
    weights = nominal_weights(0.45)
    weights[7] *= 1.1
    output = dict([(64, -7.0), (192, 20.0)][::order])
    duty = dict([(64, -9.0), (192, 24.0)][::order])
    model = from_transistors(LEVELS, output, duty, weights, DETECTOR, 1.5)
    for code in (64, 192):
        assert model.s_out0 + model.a_out * trim_delay(weights, code) == pytest.approx(output[code])
        assert model.s_duty0 + model.a_duty * trim_delay(weights, code) == pytest.approx(duty[code])
    # codes 64 and 192 differ by bit 7 alone, so its weight alone sets the slope
    assert model.a_out == pytest.approx(27.0 / weights[7])


def test_cells_carry_each_sub_dacs_own_swing_and_offset():
    model = from_transistors(LEVELS, {64: -7.0, 192: 20.0}, {64: -9.0, 192: 24.0}, nominal_weights(), DETECTOR, 1.5)
    assert sum(model.u_a) == pytest.approx(0.150) and sum(model.u_b) == pytest.approx(0.150)
    assert model.u_a[4] / model.u_a[0] == pytest.approx(16)
    assert (model.offset_a, model.offset_b) == pytest.approx((0.010, 0.001))
    assert model.tau_f == pytest.approx(12e-9) and model.ripple_mv == pytest.approx(0.125)
    assert model.cmp_offset_mv == 1.5 and model.e_a == 0 and model.e_b == 0


@pytest.mark.parametrize("output, duty, levels", [
    ({64: 1.0}, {64: 1.0}, LEVELS),
    ({64: 1.0, 192: 2.0}, {64: 1.0, 128: 2.0}, LEVELS),
    ({64: 1.0, 192: 2.0}, {64: 1.0, 192: 2.0}, {**LEVELS, "a_high": -0.2}),
])
def test_from_transistors_refuses_what_it_cannot_use(output, duty, levels):
    with pytest.raises(ValueError):
        from_transistors(levels, output, duty, nominal_weights(), DETECTOR, 0.0)
