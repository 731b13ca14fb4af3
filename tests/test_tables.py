import pytest

from aspen_bounce import measure
from aspen_bounce.characterise import ArcJob
from tolerance import close

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 3.0], [4.0, 5.0, 7.0], [6.0, 11.0, 13.0]]


def test_interpolation_in_the_last_interval_of_both_axes():
    # u = (3 - 2) / 2 = 0.5 and v = (25 - 20) / 20 = 0.25 on corners 5, 11, 7, 13
    expected = 0.375 * 5 + 0.375 * 11 + 0.125 * 7 + 0.125 * 13
    assert measure.interpolate(INDEX_1, INDEX_2, TABLE, 3.0, 25.0) == close(expected)
    assert expected == close(8.5)


def test_interpolation_off_the_grid_in_one_axis_at_a_time():
    assert measure.interpolate(INDEX_1, INDEX_2, TABLE, 1.5, 10.0) == close(2.5)
    assert measure.interpolate(INDEX_1, INDEX_2, TABLE, 1.0, 15.0) == close(1.5)
    assert measure.interpolate(INDEX_1, INDEX_2, TABLE, 4.0, 40.0) == close(13.0)


def test_interpolation_keeps_rows_on_index_1():
    transposed = [list(row) for row in zip(*TABLE)]
    assert measure.interpolate(INDEX_1, INDEX_2, transposed, 3.0, 25.0) != close(8.5, rel=1e-6)


@pytest.mark.parametrize("x, y", [(0.5, 10.0), (4.5, 10.0), (1.0, 9.0), (1.0, 41.0)])
def test_interpolation_outside_the_table_fails(x, y):
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.interpolate(INDEX_1, INDEX_2, TABLE, x, y)


# lookup refuses a garbled table beyond its index too, where it would go on along an edge interval
@pytest.mark.parametrize("read, x, y", [(measure.interpolate, 1.5, 15.0), (measure.lookup, 1.5, 15.0),
                                        (measure.lookup, 0.5, 5.0)])
def test_a_garbled_table_is_refused(read, x, y):
    with pytest.raises(measure.MeasureError, match="shape"):
        read(INDEX_1, INDEX_2, TABLE[:2], x, y)
    with pytest.raises(measure.MeasureError, match="index_1 must rise"):
        read([1.0, 1.0, 4.0], INDEX_2, TABLE, x, y)
    with pytest.raises(measure.MeasureError, match="index_2 must rise"):
        read(INDEX_1, [10.0, 10.0, 40.0], TABLE, x, y)


@pytest.mark.parametrize("second", [2.0, 1.999])
def test_an_index_whose_first_two_values_do_not_rise_is_refused(second):
    # The later values rise, so only the first pair can be at fault
    start = [2.0, second, 4.0]
    with pytest.raises(measure.MeasureError, match="index_1 must rise"):
        measure.interpolate(start, INDEX_2, TABLE, 3.0, 30.0)
    with pytest.raises(measure.MeasureError, match="index_2 must rise"):
        measure.interpolate(INDEX_1, [10 * value for value in start], TABLE, 3.0, 30.0)


def test_lookup_inside_the_index_is_the_interpolation():
    for point in ((3.0, 25.0), (1.5, 10.0), (1.0, 15.0), (4.0, 40.0)):
        assert measure.lookup(INDEX_1, INDEX_2, TABLE, *point) == close(measure.interpolate(INDEX_1, INDEX_2, TABLE,
                                                                                              *point))


@pytest.mark.parametrize("x, y, expected", [
    # last slew interval, below the load index: u = 0.5, v = (4 - 10) / 10 = -0.6 on corners 4, 6, 5, 11
    (3.0, 4.0, 0.5 * 1.6 * 4 + 0.5 * 1.6 * 6 + 0.5 * -0.6 * 5 + 0.5 * -0.6 * 11),
    # below the slew index: u = -0.5, v = 0.2 on corners 1, 4, 2, 5
    (0.5, 12.0, 1.5 * 0.8 * 1 + -0.5 * 0.8 * 4 + 1.5 * 0.2 * 2 + -0.5 * 0.2 * 5),
    # past both ends: u = v = 1.5 on corners 5, 11, 7, 13
    (5.0, 50.0, 0.25 * 5 + 1.5 * -0.5 * 11 + -0.5 * 1.5 * 7 + 2.25 * 13),
])
def test_lookup_beyond_the_index_goes_on_along_the_edge_interval(x, y, expected):
    assert measure.lookup(INDEX_1, INDEX_2, TABLE, x, y) == close(expected)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.interpolate(INDEX_1, INDEX_2, TABLE, x, y)


def test_lookup_hand_values():
    assert measure.lookup(INDEX_1, INDEX_2, TABLE, 3.0, 4.0) == close(3.2)
    assert measure.lookup(INDEX_1, INDEX_2, TABLE, 0.5, 12.0) == close(-0.3)
    assert measure.lookup(INDEX_1, INDEX_2, TABLE, 5.0, 50.0) == close(17.0)


@pytest.mark.parametrize("x, y", [(float("nan"), 15.0), (1.5, float("inf"))])
def test_lookup_refuses_a_point_that_is_no_number(x, y):
    with pytest.raises(measure.MeasureError, match="no point"):
        measure.lookup(INDEX_1, INDEX_2, TABLE, x, y)



def test_bound_is_five_percent_or_two_picoseconds():
    assert measure.bound(40e-12) == close(2e-12)
    assert measure.bound(100e-12) == close(5e-12)
    assert measure.bound(-100e-12) == close(5e-12)
    assert 2.01e-12 > measure.bound(40.1e-12)
    assert 5.01e-12 > measure.bound(100e-12)


def job_with(shares):
    job = ArcJob(cell=None, arc=None, slews=[1.0, 2.0, 3.0], loads=[10.0, 20.0], label="test")
    for (low, high), share in zip([(1.0, 2.0), (2.0, 3.0)], shares):
        job.checked[("slew", low, high)] = {"cell_rise": {"share": share, "error_s": share * 2e-12,
                                                          "slew": (low + high) / 2, "load": 10.0, "round": 0}}
    return job


@pytest.mark.parametrize("shares", [(0.3, 0.8), (0.8, 0.3)])
def test_worst_between_point_in_both_orders(shares):
    assert job_with(shares).between()["cell_rise"]["share"] == 0.8


def test_split_intervals_no_longer_count():
    job = job_with((0.3, 1.4))
    job.slews[:] = [1.0, 2.0, 2.5, 3.0]
    job.checked[("slew", 2.0, 2.5)] = {"cell_rise": {"share": 0.2, "error_s": 0.4e-12, "slew": 2.25,
                                                     "load": 10.0, "round": 1}}
    assert job.between()["cell_rise"]["share"] == 0.3
