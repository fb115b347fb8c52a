"""Detector-sweep null and the image null of two tones."""

import pytest

from wimpel.sweep import SweepError, image_null, interpolate_null, search_code


def line(null, slope, codes):
    return {code: slope * (code - null) for code in codes}


@pytest.mark.parametrize("slope", [0.6e-3, -0.6e-3])
def test_null_between_the_codes(slope):
    assert interpolate_null(line(150.3, slope, (64, 192))) == pytest.approx(150.3)


def test_null_outside_the_codes_is_extrapolated():
    assert interpolate_null(line(20.0, 1.0, (64, 192))) == pytest.approx(20.0)
    assert interpolate_null(line(300.0, 1.0, (64, 192))) == pytest.approx(300.0)


def test_null_from_the_pair_that_changes_sign():
    # a bend between 64 and 150: only the bracketing pair gives the null
    points = {64: -30.0, 150: -1.0, 192: 20.0}
    assert interpolate_null(points) == pytest.approx(150 + 42 * 1 / 21)
    assert interpolate_null(dict(reversed(list(points.items())))) == pytest.approx(150 + 2)


def test_exact_zero_at_a_code():
    assert interpolate_null({64: -3.0, 100: 0.0, 192: 5.0}) == 100.0


@pytest.mark.parametrize("points", [{64: 1.0}, {}, {64: 1.0, 192: 1.0}, {64: float("nan"), 192: 1.0}])
def test_bad_sweeps_raise(points):
    with pytest.raises(SweepError):
        interpolate_null(points)


@pytest.mark.parametrize("across", [0.0, 2e-3j, -5e-3j])
def test_image_null_ignores_the_part_across_the_axis(across):
    axis = (-3.7e-4 - 6.5e-4j)
    images = {code: axis * (code - 171.4) + across * axis / abs(axis) for code in (166, 182)}
    assert image_null(images) == pytest.approx(171.4)
    assert image_null(dict(reversed(list(images.items())))) == pytest.approx(171.4)


def test_image_null_sign_of_the_axis():
    axis = 1e-3
    assert image_null({100: axis * (100 - 90), 116: axis * (116 - 90)}) == pytest.approx(90)
    assert image_null({100: -axis * (100 - 110), 116: -axis * (116 - 110)}) == pytest.approx(110)


@pytest.mark.parametrize("images", [{166: 1e-3}, {166: 1e-3, 182: 1e-3}, {166: 1e-3, 182: complex("nan")}])
def test_bad_images_raise(images):
    with pytest.raises(SweepError):
        image_null(images)


@pytest.mark.parametrize("nulls, code", [((172.45, 172.45), 173), ((172.0, 173.9), 173), ((171.9, 172.1), 172),
                                          ((168.3, 168.2), 169), ((176.05, 176.05), 177)])
def test_search_code_takes_each_pass_down_to_an_even_code(nulls, code):
    assert search_code(*nulls) == (code, False)
    assert search_code(*nulls[::-1]) == (code, False)


@pytest.mark.parametrize("nulls, code", [((-5, -3), 1), ((1.5, 40), 21), ((300, 260), 255), ((254.2, 100), 178)])
def test_search_code_clips_at_either_end(nulls, code):
    assert search_code(*nulls) == (code, True)


@pytest.mark.parametrize("nulls", [(float("nan"), 172), (172, float("inf"))])
def test_search_code_refuses_a_bad_null(nulls):
    with pytest.raises(SweepError):
        search_code(*nulls)
