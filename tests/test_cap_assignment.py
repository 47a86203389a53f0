import pytest

from molcap.cap_array import DUMMY, Assignment, assign, fill, least_pitch, track_spacing
from molcap.tech import LayoutError

ROWS_OF_FIVE_BITS = [[32], [32, 16], [32, 16, 8], [32, 16, 8, 4], [32, 16, 8, 4, 2],
                     [16, 16], [24, 24], [28, 28], [30, 30], [31, 31]]


def mirror(assignment, r, c):
    return assignment.rows - 1 - r, assignment.columns - 1 - c


@pytest.mark.parametrize("weights", ROWS_OF_FIVE_BITS + [[3, 5], [5, 3], [7], [1, 1, 1], [12, 6, 3, 1]])
def test_every_unit_placed_once_with_its_centroid_on_the_centre(weights):
    found = assign(weights)
    for group, weight in enumerate(weights):
        assert len(found.units(group)) == weight
        dx, dy = found.centroid_error(group)
        assert abs(dx) <= 0.5 and abs(dy) <= 0.5
    assert found.rows * found.columns == sum(weights) + found.inner_dummies()


@pytest.mark.parametrize("weights", ROWS_OF_FIVE_BITS)
def test_even_groups_are_point_symmetric(weights):
    found = assign(weights)
    for r, line in enumerate(found.grid):
        for c, group in enumerate(line):
            if group != DUMMY and weights[group] % 2 == 0:
                mr, mc = mirror(found, r, c)
                assert found.grid[mr][mc] == group


def test_row_zero_of_five_bits_on_seven_by_nine():
    p_side = assign([32, 16, 8, 4, 2])
    n_side = assign([31, 31])
    assert (p_side.rows, p_side.columns) == (n_side.rows, n_side.columns) == (7, 9)
    assert p_side.inner_dummies() == n_side.inner_dummies() == 1
    assert p_side.grid[3][4] == DUMMY
    assert n_side.centroid_error(0) == (0.0, 0.0)
    assert abs(n_side.centroid_error(1)[0]) == pytest.approx(1 / 31)


def test_two_equal_groups_alternate():
    found = assign([16, 16])
    touching = sum(
        found.grid[r][c] == found.grid[r][c + 1] for r in range(found.rows) for c in range(found.columns - 1)
    )
    assert touching <= 4


def test_rows_can_be_fixed():
    found = assign([32, 16, 8, 4, 2], rows=8)
    assert (found.rows, found.columns) == (8, 8)
    assert found.inner_dummies() == 2


@pytest.mark.parametrize("weights", [[3, 5], [5, 3]])
def test_odd_groups_in_either_order(weights):
    found = assign(weights)
    assert [len(found.units(g)) for g in range(2)] == weights


def test_centroid_error_of_a_drawn_grid():
    found = Assignment((1, 2), ((0, 1), (DUMMY, 1)))
    assert found.centroid_error(0) == (-0.5, -0.5)
    assert found.centroid_error(1) == (0.5, 0.0)
    with pytest.raises(LayoutError):
        found.centroid_error(2)


def test_centroid_at_half_a_pitch_held_and_past_it_refused():
    assert fill((1, 1), 2, 3).centroid_error(0) == (0.0, -0.5)
    assert fill((1, 1, 1, 1), 2, 2) is not None
    assert fill((1, 1, 1, 1, 1), 2, 3) is None
    with pytest.raises(LayoutError, match="half a pitch"):
        assign([1, 1, 1, 1, 1])


@pytest.mark.parametrize("weights", [[], [0], [4, 0], [-2], [2.5], ["4"], [True], "32", None, 32])
def test_bad_weights_refused(weights):
    with pytest.raises(LayoutError):
        assign(weights)


@pytest.mark.parametrize("rows", [0, -1, 2.0, True])
def test_bad_rows_refused(rows):
    with pytest.raises(LayoutError):
        assign([4, 4], rows=rows)


def test_least_pitch_from_the_kit_rules():
    assert least_pitch() == pytest.approx(3.64)


@pytest.mark.parametrize("count, expected", [(1, 0.0), (2, 1.82), (3, 1.21), (6, 0.56), (7, 0.46)])
def test_bottom_plate_tracks_spread_over_the_unit_row(count, expected):
    assert track_spacing(3.64, count) == expected


def test_tracks_keep_a_track_pitch_from_the_next_row():
    for count in range(2, 8):
        spacing = track_spacing(3.64, count)
        assert 3.64 - (count - 1) * spacing >= 2 * 0.42 - 1e-9


@pytest.mark.parametrize("count", [0, 8])
def test_too_many_or_no_tracks_refused(count):
    with pytest.raises(LayoutError):
        track_spacing(3.64, count)
