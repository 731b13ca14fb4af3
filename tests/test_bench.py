import pytest

from aspen_bounce import bench
from tolerance import close

RUNS = {"arc_decks": 175, "immunity": {"points": 48, "runs": 276, "searches": 56, "model_loads": 56,
                                       "steps_simulated": 271}}


def test_figures_against_a_hand_calculation():
    # 1485 s of CPU over two workers for 755 s: 1485 / 1510 = 0.9834
    found = bench.figures(755.0, 1485.0, 2, RUNS)
    assert found["busy"] == close(1485 / 1510)
    assert found["immunity_pulses_per_point"] == close(271 / 48)
    assert found["model_loads_per_search"] == 1.0 and found["model_loads_per_point"] == close(56 / 48)
    assert "| busy share of the workers | 98% |" in bench.table(found, "config/ci_sample.txt", "typ")


@pytest.mark.parametrize("wall, workers", [(0.0, 2), (-1.0, 2), (10.0, 0)])
def test_figures_refuse_a_zero_wall_time_or_no_workers(wall, workers):
    with pytest.raises(ValueError, match="busy share"):
        bench.figures(wall, 10.0, workers, RUNS)


def test_figures_refuse_a_garbled_count():
    with pytest.raises(KeyError):
        bench.figures(10.0, 10.0, 2, {"arc_decks": 1})
