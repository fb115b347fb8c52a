"""Null of a detector reading over the trim code, and the image null of two tones."""

import numpy as np


class SweepError(ValueError):
    pass


def interpolate_null(points):
    """Trim code where a reading that is linear in the code passes zero.

    points maps code to reading. The zero is interpolated between the two
    neighbouring codes whose readings change sign, or, where none do,
    extrapolated from the two readings closest to zero.
    """
    if len(points) < 2:
        raise SweepError(f"need two codes or more, got {len(points)}")
    codes = np.array(sorted(points), dtype=float)
    readings = np.array([points[code] for code in sorted(points)], dtype=float)
    if not np.all(np.isfinite(readings)):
        raise SweepError("a reading is not finite")
    exact = codes[readings == 0]
    if len(exact):
        return float(exact[0])
    change = np.nonzero(np.sign(readings[:-1]) != np.sign(readings[1:]))[0]
    if len(change):
        pair = [change[0], change[0] + 1]
    else:
        pair = sorted(np.argsort(np.abs(readings))[:2])
    (low, high), (first, second) = codes[pair], readings[pair]
    if first == second:
        raise SweepError("the reading does not change with the code")
    return float(low - first * (high - low) / (second - first))


def image_null(images):
    """Code where the image's component along the trim axis passes zero.

    images maps two trim codes to the image line over the tone line
    (complex). The trim axis is the change of the image from one code to the
    other, and the part of the image across it, which no code removes, is
    left out.
    """
    if len(images) != 2:
        raise SweepError(f"need the image at exactly two codes, got {len(images)}")
    (first, image_first), (second, image_second) = sorted(images.items())
    image_first, image_second = complex(image_first), complex(image_second)
    if not (np.isfinite(image_first) and np.isfinite(image_second)):
        raise SweepError("an image is not finite")
    axis = (image_second - image_first) / (second - first)
    if abs(axis) == 0:
        raise SweepError("the image does not change with the code")
    along = (image_first * axis.conjugate()).real / abs(axis) ** 2
    return float(first - along)


def search_code(null_straight, null_swapped):
    """Trim code that dac_cal commits for the detector nulls of its two passes, and whether it clipped.

    A pass tries even codes only (trim[0] is low) and keeps each bit while A
    is not the wider, so it ends at the largest half code below its null. The
    result is the sum of both halves plus one. The comparator is taken
    without offset, as at a corner with no mismatch.
    """
    nulls = np.array([null_straight, null_swapped], dtype=float)
    if not np.all(np.isfinite(nulls)):
        raise SweepError("a null is not finite")
    halves = np.clip(np.floor(nulls / 2), 0, 127).astype(int)
    return int(halves.sum()) + 1, bool(np.any((halves == 0) | (halves == 127)))
