# Spiral current path against the drawn metal

import klayout.db as db
import pytest

from wittaper import spiral
from wittaper.description import Spiral

SPIRALS = [Spiral(1, 10.0, 2.0, 300.0), Spiral(1, 15.0, 2.0, 80.34), Spiral(2, 2.0, 9.0, 86.95), Spiral(3, 2.0, 9.0, 147.98),
           Spiral(4, 2.0, 5.5, 110.0), Spiral(4, 10.0, 10.0, 300.0), Spiral(4, 20.0, 2.0, 300.0)]
SAMPLES = 20


@pytest.mark.parametrize("item", SPIRALS, ids=lambda item: f"t{item.turns}_w{item.width:g}")
def test_path_runs_inside_its_own_layer(item):
    _, regions, _ = spiral.shapes(item)
    segments = spiral.path(item)
    outside = []

    # Sample every segment and look for its layer's metal under each point
    for segment in segments:
        metal = regions[segment.layer]
        for step in range(SAMPLES + 1):
            t = step / SAMPLES
            x = segment.start[0] + t * (segment.end[0] - segment.start[0])
            y = segment.start[1] + t * (segment.end[1] - segment.start[1])
            point = db.Box(round(x / spiral.GRID) - 1, round(y / spiral.GRID) - 1,
                           round(x / spiral.GRID) + 1, round(y / spiral.GRID) + 1)
            if metal.interacting(db.Region(point)).is_empty():
                outside.append((segment.layer, round(x, 3), round(y, 3)))
    print(f"path: {item}: {len(segments)} segments, {len(outside)} points off their metal")
    assert not outside


@pytest.mark.parametrize("item", SPIRALS, ids=lambda item: f"t{item.turns}_w{item.width:g}")
def test_path_is_one_unbroken_line(item):
    segments = spiral.path(item)
    for first, second in zip(segments, segments[1:]):
        assert first.end == second.start
    assert segments[0].layer == segments[-1].layer == "TopMetal1"
