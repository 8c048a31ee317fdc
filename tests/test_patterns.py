import pytest

from kotta_sizer.patterns import (
    DUMMY,
    PATTERNS,
    PatternError,
    Unit,
    centroid,
    compare_centroids,
    custom,
    grid,
    moments_equal,
    row_sums_equal,
    second_moments,
    unit_map,
)

PITCH_X = 1.38
PITCH_Y = 2.65


# symmetry of the standard patterns

def test_abba_row_sums_equal():
    assert row_sums_equal(unit_map("ABBA"), "A", "B", PITCH_X)


def test_abba_centroids_coincide():
    report = compare_centroids(unit_map("ABBA"), PITCH_X, PITCH_Y)
    assert report.coincide
    assert report.distance == pytest.approx(0.0)


def test_cc2x2_centroids_coincide():
    assert compare_centroids(unit_map("cc2x2"), PITCH_X, PITCH_Y).coincide


def test_cc4x4_centroids_and_moments_equal():
    units = unit_map("cc4x4")
    assert compare_centroids(units, PITCH_X, PITCH_Y).coincide
    assert moments_equal(units, PITCH_X, PITCH_Y)


def test_cc2x2_diagonal_moment_differs():
    units = unit_map("cc2x2")
    first = second_moments(units, "A", PITCH_X, PITCH_Y)
    second = second_moments(units, "B", PITCH_X, PITCH_Y)
    assert first[:2] == pytest.approx(second[:2])
    assert first[2] != pytest.approx(second[2])
    assert not moments_equal(units, PITCH_X, PITCH_Y)


# grid shape and dummy ring

@pytest.mark.parametrize("name, height, width", [("ABBA", 3, 6), ("cc2x2", 4, 4), ("cc4x4", 6, 6)])
def test_grid_size_with_ring(name, height, width):
    rows = grid(name)
    assert len(rows) == height
    assert all(len(row) == width for row in rows)


@pytest.mark.parametrize("name", PATTERNS)
def test_border_units_are_dummies(name):
    units = unit_map(name)
    top = max(unit.row for unit in units)
    right = max(unit.column for unit in units)
    border = [unit for unit in units if unit.row in (0, top) or unit.column in (0, right)]
    inner = [unit for unit in units if unit not in border]
    assert all(unit.device == DUMMY for unit in border)
    assert all(unit.device != DUMMY for unit in inner)


@pytest.mark.parametrize("name, count", [("ABBA", 2), ("cc2x2", 2), ("cc4x4", 8)])
def test_units_per_device(name, count):
    units = unit_map(name)
    assert sum(unit.device == "A" for unit in units) == count
    assert sum(unit.device == "B" for unit in units) == count


def test_row_zero_is_bottom():
    assert grid("cc2x2") == ["DDDD", "DABD", "DBAD", "DDDD"]
    assert Unit("A", 2, 1) in unit_map("cc2x2")
    assert Unit("B", 1, 1) in unit_map("cc2x2")
    assert len(unit_map("ABBA", ring=False)) == 4


# off-centre maps and tolerance

def test_four_against_one_is_off_centre():
    report = compare_centroids(custom(["AAAAB"]), PITCH_X, PITCH_Y)
    a_x = (1 + 2 + 3 + 4) / 4 * PITCH_X
    b_x = 5 * PITCH_X
    assert not report.coincide
    assert report.worst == ("A", "B")
    assert report.distance == pytest.approx(b_x - a_x)


@pytest.mark.parametrize("offset, coincide", [(0.006, False), (0.004, True)])
def test_tolerance_edge(offset, coincide):
    report = compare_centroids(custom(["AB"]), offset, PITCH_Y)
    assert report.distance == pytest.approx(offset)
    assert report.coincide is coincide


@pytest.mark.parametrize("rows, worst", [(["ACDB"], ("A", "B")), (["BDAC"], ("B", "C"))])
def test_worst_pair_in_either_order(rows, worst):
    units = custom(rows)
    for ordering in (units, units[::-1]):
        report = compare_centroids(ordering, PITCH_X, PITCH_Y)
        assert report.worst == worst
        assert report.distance == pytest.approx(3 * PITCH_X)


# bad input

def test_unknown_pattern_names_known_ones():
    with pytest.raises(PatternError, match="ABCD") as error:
        unit_map("ABCD")
    assert all(name in str(error.value) for name in PATTERNS)


def test_unequal_row_lengths():
    with pytest.raises(PatternError):
        custom(["AB", "ABA"])


def test_device_without_units():
    with pytest.raises(PatternError):
        centroid(unit_map("ABBA"), "C", PITCH_X, PITCH_Y)


def test_moments_apart_by_more_than_the_tolerance_differ():
    # at a row pitch of 2.25e-9 the cross moments of A and B are 1.5e-9 apart
    units = custom(["AAB", "BBA"])
    first = second_moments(units, "A", 1.0, 2.25e-9)
    second = second_moments(units, "B", 1.0, 2.25e-9)
    assert abs(first[2] - second[2]) == pytest.approx(1.5e-9, abs=1e-15)
    assert not moments_equal(units, 1.0, 2.25e-9)
    assert moments_equal(units, 1.0, 2.25e-9, tolerance=2e-9)
