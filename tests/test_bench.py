import math

import pytest

from kotta_sizer import bench, spice


def test_scale_of_a_threshold_only_draw():
    main = [1.0, -2.0, 0.5, 3.0]
    slope, correlation, left = bench.pair_scale(main, [1.5 * value for value in main])
    assert slope == pytest.approx(1.5)
    assert correlation == pytest.approx(1.0)
    assert left == pytest.approx(0.0, abs=1e-12)


def test_scale_with_an_independent_part_by_hand():
    # strong = main + an orthogonal part of equal size: slope 1, half the variance left
    main, extra = [1.0, 1.0, -1.0, -1.0], [1.0, -1.0, 1.0, -1.0]
    slope, correlation, left = bench.pair_scale(main, [a + b for a, b in zip(main, extra)])
    assert slope == pytest.approx(1.0)
    assert correlation == pytest.approx(1 / math.sqrt(2))
    assert left == pytest.approx(1 / math.sqrt(2))


def test_scale_in_both_orders():
    main, strong = [1.0, -1.0, 2.0], [2.0, -2.0, 4.0]
    assert bench.pair_scale(main, strong)[0] == pytest.approx(2.0)
    assert bench.pair_scale(strong, main)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("main, strong", [
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
    ([0.0, 0.0], [1.0, 2.0]),
])
def test_scale_fails_on_garbled_offsets(main, strong):
    with pytest.raises(spice.SpiceError):
        bench.pair_scale(main, strong)
