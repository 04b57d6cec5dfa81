# ----------------------------------------------------------------------------
# test_placement.py    Common-centroid placement of the HBT array
# ----------------------------------------------------------------------------

import pytest

from hoptrim.layout.placement import PlacementError, active_grid, centroid, common_centroid


def _grid(units):
    return {(u.row, u.col): u.role for u in units}


@pytest.mark.parametrize("q2_units", [1, 2, 4, 6])
def test_q1_and_q2_share_one_centroid(q2_units):
    units = common_centroid(q2_units, 8)
    assert centroid(units, "q1") == pytest.approx(centroid(units, "q2"))


@pytest.mark.parametrize("q2_units", [1, 2, 4, 6])
def test_unit_counts_keep_the_ratio(q2_units):
    roles = [u.role for u in common_centroid(q2_units, 8)]
    assert roles.count("q2") == q2_units
    assert roles.count("q1") == 8 * q2_units


@pytest.mark.parametrize("q2_units", [1, 2, 4, 6])
def test_every_active_unit_has_four_neighbours(q2_units):
    grid = _grid(common_centroid(q2_units, 8))
    for (row, col), role in grid.items():
        if role == "dummy":
            continue
        for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            assert (row + step[0], col + step[1]) in grid


def test_dummies_form_the_outer_ring_only():
    grid = _grid(common_centroid(4, 8))
    rows = max(r for r, _ in grid) + 1
    cols = max(c for _, c in grid) + 1
    assert (rows, cols) == (8, 8)
    for (row, col), role in grid.items():
        edge = row in (0, rows - 1) or col in (0, cols - 1)
        assert (role == "dummy") == edge


def test_four_q2_units_sit_at_the_centre():
    grid = _grid(common_centroid(4, 8))
    assert sorted(k for k, v in grid.items() if v == "q2") == [(3, 3), (3, 4), (4, 3), (4, 4)]


def test_active_grid_is_nearly_square():
    assert active_grid(36) == (6, 6)
    assert active_grid(18) == (3, 6)
    assert active_grid(9) == (3, 3)


def test_centroid_of_a_missing_role_fails():
    with pytest.raises(PlacementError):
        centroid(common_centroid(1, 8), "q3")


def test_a_single_row_is_refused():
    with pytest.raises(PlacementError):
        common_centroid(1, 4)


def test_zero_units_are_refused():
    with pytest.raises(PlacementError):
        common_centroid(0, 8)
