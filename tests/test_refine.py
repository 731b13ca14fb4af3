from aspen_bounce import characterise
from aspen_bounce.config import Corner
from aspen_bounce.cells import TABLES, Arc
from aspen_bounce.characterise import ArcJob
from aspen_bounce.spice import drive
from tolerance import close

NS, PS, PF = 1e-9, 1e-12, 1e-12
ARC = Arc("a", "y", "positive_unate", settle=1e-9, step=1e-12)
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")


def fake_simulate(shape):
    """A simulate stand-in whose every table follows shape(slew in ns, load in pF) in ps."""
    def simulate(job, corner, netlist_text, points, tag, count):
        yield []
        count["points"] += len(points)
        return {(point.slew, point.load): {table: shape(point.slew / NS, point.load / PF) * PS for table in TABLES}
                for point in points}
    return simulate


def refined(monkeypatch, shape):
    monkeypatch.setattr(characterise, "simulate", fake_simulate(shape))
    job = ArcJob(cell=None, arc=ARC, slews=[0.0, 1 * NS, 2 * NS], loads=[1 * PF, 2 * PF], label="test")
    count = {"decks": 0, "points": 0}
    drive({"test": characterise.arc_flow(job, TYP, "", count, log=lambda line: None)}, lambda deck: None)
    return job


# A parabola c x^2 misses linear interpolation by c/4 at the middle of a 1 ns interval. Values
# stay under 40 ps, so the bound is the 2 ps floor and a split needs more than 1 ps.

def test_midpoint_just_past_half_the_bound_splits(monkeypatch):
    job = refined(monkeypatch, lambda slew, load: 10 + 4.04 * slew ** 2)
    assert 0.5 * NS in job.slews and len(job.loads) == 2
    assert job.between()["cell_rise"]["share"] < 0.5


def test_midpoint_just_inside_half_the_bound_stays(monkeypatch):
    job = refined(monkeypatch, lambda slew, load: 10 + 3.96 * slew ** 2)
    assert job.slews == [0.0, 1 * NS, 2 * NS]
    assert job.between()["cell_rise"]["share"] == close(0.99 / 2, rel=1e-6)


def test_load_axis_splits_on_its_own(monkeypatch):
    job = refined(monkeypatch, lambda slew, load: 10 + 8 * (load - 1) ** 2)
    assert job.slews == [0.0, 1 * NS, 2 * NS]
    assert 1.5 * PF in job.loads


def test_a_kink_that_three_rounds_cannot_mend_is_a_miss(monkeypatch):
    job = refined(monkeypatch, lambda slew, load: 10 + 300 * abs(slew - 0.3))
    assert len(job.slews) <= 3 + 1 + 2 + 4
    assert job.between()["cell_rise"]["share"] > 1



# A bump that is zero on every grid line misses bilinear interpolation only at the cells' centres,
# where it reaches its height
def centre_bump(height):
    import math
    return lambda slew, load: 10 + height * math.sin(math.pi * slew) * math.sin(math.pi * (load - 1))


def centred(monkeypatch, shape, centres):
    monkeypatch.setattr(characterise, "simulate", fake_simulate(shape))
    job = ArcJob(cell=None, arc=ARC, slews=[0.0, 1 * NS, 2 * NS], loads=[1 * PF, 2 * PF], label="test",
                 centres=centres)
    count = {"decks": 0, "points": 0}
    drive({"test": characterise.arc_flow(job, TYP, "", count, log=lambda line: None)}, lambda deck: None)
    return job


def test_a_cell_centre_just_past_half_the_bound_splits_both_axes(monkeypatch):
    job = centred(monkeypatch, centre_bump(1.04), centres=True)
    assert 0.5 * NS in job.slews and 1.5 * PF in job.loads


def test_a_cell_centre_just_inside_half_the_bound_stays(monkeypatch):
    job = centred(monkeypatch, centre_bump(0.96), centres=True)
    assert job.slews == [0.0, 1 * NS, 2 * NS] and job.loads == [1 * PF, 2 * PF]
    assert job.between()["cell_rise"]["share"] == close(0.96 / 2, rel=1e-6)


def test_the_full_grid_checks_no_centre(monkeypatch):
    job = centred(monkeypatch, centre_bump(1.04), centres=False)
    assert job.slews == [0.0, 1 * NS, 2 * NS] and job.loads == [1 * PF, 2 * PF]
    assert job.between()["cell_rise"]["share"] == close(0.0, absolute=1e-9)
