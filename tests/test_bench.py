import math
import resource
from types import SimpleNamespace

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


def test_a_lib_deck_run_gives_its_printed_value(tmp_path):
    body = "vdd vdd 0 1.8\nrtop vdd mid 1k\nrbot mid 0 3k\n.control\nop\nprint v(mid)\n.endc"
    deck = spice.Deck(name="divider", title="* divider", section="tt", body=body, values=("v(mid)",), seed=1)
    assert bench.run_lib(deck, tmp_path, "sky130A") == {"v(mid)": pytest.approx(1.35)}


def test_children_cpu_adds_user_and_system_time(monkeypatch):
    asked = []

    def usage(who):
        asked.append(who)
        return SimpleNamespace(ru_utime=2.0, ru_stime=1.0)

    monkeypatch.setattr(resource, "getrusage", usage)
    assert bench._children_cpu() == pytest.approx(3.0)
    assert asked == [resource.RUSAGE_CHILDREN]
