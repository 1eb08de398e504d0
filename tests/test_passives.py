# Passive measurement tests

import math

import pytest

from wittaper import kit, passives

SIDE_MAX = kit.MIM_AREA_MAX / kit.MIM_SIDE_MIN
SQUARE = math.sqrt(kit.MIM_AREA_MAX)


def misses(width, length):
    """The kit's MIM limits that a plate of width by length um misses."""
    found = []
    for name, side in (("width", width), ("length", length)):
        if not kit.MIM_SIDE_MIN <= side <= SIDE_MAX:
            found.append(f"{name} {side:g} um outside {kit.MIM_SIDE_MIN:g} to {SIDE_MAX:g} um")
    if width * length > kit.MIM_AREA_MAX:
        found.append(f"area {width * length:g} um2 above {kit.MIM_AREA_MAX:g} um2")
    return found


def test_every_measured_plate_is_within_the_kit():
    for width, length in passives.MIM_PLATES:
        print(f"plate {width:g} x {length:g} um: {misses(width, length) or 'within the kit'}")
        assert misses(width, length) == []


# Limits just inside and just past

@pytest.mark.parametrize("width, length, words", [
    (kit.MIM_SIDE_MIN, 10.0, None),
    (kit.MIM_SIDE_MIN - 0.01, 10.0, "width"),
    (10.0, kit.MIM_SIDE_MIN - 0.01, "length"),
    (SQUARE, SQUARE, None),
    (SQUARE, SQUARE + 0.01, "area"),
    (SQUARE + 0.01, SQUARE, "area"),
    (kit.MIM_SIDE_MIN, SIDE_MAX, None),
    (kit.MIM_SIDE_MIN, SIDE_MAX + 0.01, "length"),
])
def test_plate_limits(width, length, words):
    found = misses(width, length)
    print(f"plate {width:g} x {length:g} um: {found}")
    if words is None:
        assert found == []
    else:
        assert any(item.startswith(words) for item in found)
