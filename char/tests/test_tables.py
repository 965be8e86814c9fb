import pytest

from char import tables


def test_the_slowest_state_wins_in_either_order():
    fast, slow = (0.030, "fast"), (0.045, "slow")
    assert tables.slowest([fast, slow])[1] == "slow"
    assert tables.slowest([slow, fast])[1] == "slow"


def test_no_state_is_refused():
    with pytest.raises(tables.TableError):
        tables.slowest([])


def test_a_straight_line_has_no_bend():
    index = [0.01, 0.04, 0.12, 0.35, 1.0]
    assert tables.bends(index, [0.02 + 0.3 * x for x in index]) == []


def test_a_kink_gets_its_midpoint():
    index = [0.01, 0.04, 0.12, 0.35, 1.0]
    values = [0.02, 0.02, 0.02, 0.20, 0.70]
    added = tables.bends(index, values)
    assert 0.235 in added


def test_the_worst_bends_are_kept_in_either_order():
    index = [0.0, 1.0, 2.0, 3.0]
    gentle_then_sharp = [0.0, 0.0, 1.0, 5.0]
    sharp_then_gentle = [5.0, 1.0, 0.0, 0.0]
    assert tables.bends(index, gentle_then_sharp, most=1) == [2.5]
    assert tables.bends(index, sharp_then_gentle, most=1) == [0.5]


def test_lookup_inside_the_grid():
    grid = [[1.0, 2.0], [3.0, 4.0]]
    assert tables.lookup([0.0, 1.0], [0.0, 1.0], grid, 0.5, 0.5) == pytest.approx(2.5)
    assert tables.lookup([0.0, 1.0], [0.0, 1.0], grid, 1.0, 1.0) == pytest.approx(4.0)


def test_a_point_just_past_the_index_range_is_refused():
    grid = [[1.0, 2.0], [3.0, 4.0]]
    with pytest.raises(tables.TableError, match="outside index_1"):
        tables.lookup([0.01, 1.0], [0.0, 1.0], grid, 1.0001, 0.5)
    with pytest.raises(tables.TableError, match="outside index_2"):
        tables.lookup([0.01, 1.0], [0.0, 1.0], grid, 0.5, -0.0001)


def test_drives_and_loads():
    assert tables.drive_of("inv_4") == 4
    assert tables.drive_of("tap") == 1
    assert tables.loads_for("inv_4")[-1] == pytest.approx(0.14)
