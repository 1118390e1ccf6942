import numpy as np
import pytest

from cuypll import lockdet_bench
from cuypll.measure import MeasureError

PERIOD = 1 / 640e6


def test_limits_from_two_vco_periods():
    assert lockdet_bench.BAD_LIMIT - lockdet_bench.GUARD == pytest.approx(2.0)
    assert lockdet_bench.GOOD_LIMIT + lockdet_bench.GUARD == pytest.approx(1.0)
    assert 0 < lockdet_bench.GUARD < 0.5


def test_arguments_carry_the_limits(tmp_path):
    found = lockdet_bench.arguments(tmp_path / "p.txt", "events", tmp_path / "events.log")
    assert "+good_limit=0.700000" in found
    assert "+bad_limit=2.300000" in found
    assert "+scenario=events" in found


def test_parse_counts_and_rises():
    text = "lock 0 at 0.0000 us\nlock 1 at 3.0658 us\nlock 0 at 7.1 us\nlock 1 at 9.25 us\nfailures 2\n"
    count, rises = lockdet_bench.parse(text)
    assert count == 2
    assert rises * 1e6 == pytest.approx([3.0658, 9.25])


@pytest.mark.parametrize("text", ["lock 1 at 3.0 us\n", "failures two\n", "failures 0\nfailures 1\n"])
def test_parse_without_one_count_fails(text):
    with pytest.raises(MeasureError):
        lockdet_bench.parse(text)


def record(stretch_at, stretch, error=2.1):
    """A ring at 640 MHz whose periods are stretch times longer from stretch_at, a divider edge every
    64 periods, and each reference edge error VCO periods after its divider edge."""
    periods = np.full(1000, PERIOD)
    periods[stretch_at:stretch_at + 4] *= stretch
    vco = np.cumsum(periods)
    fb = vco[100::64]
    return {"vco": vco, "fb": fb, "ref": fb + error * PERIOD}


def test_ruler_span_known_stretch():
    # four periods 5% long end just after the divider edge at 100 and cover the span up to its reference edge
    found = lockdet_bench.ruler_span(record(101, 1.05))
    assert found == pytest.approx(2.1, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.05, 1.02), (1.02, 1.05)])
def test_ruler_span_takes_the_longest(first, second):
    periods = np.full(1000, PERIOD)
    periods[101:105] *= first
    periods[165:169] *= second
    vco = np.cumsum(periods)
    fb = vco[100::64]
    found = lockdet_bench.ruler_span({"vco": vco, "fb": fb, "ref": fb + 2.1 * PERIOD})
    assert found == pytest.approx(2.1, abs=1e-9)


def test_ruler_span_skips_errors_away_from_the_limit():
    # the stretched periods sit at an edge whose error of 0.5 periods is not near the limit
    data = record(101, 1.3, error=0.5)
    data["ref"][5:] = data["fb"][5:] + 2.0 * PERIOD
    assert lockdet_bench.ruler_span(data) == pytest.approx(2.0, abs=1e-9)


def test_ruler_span_only_during_the_steps():
    data = record(101, 1.3)
    data["ref"][3:] = data["fb"][3:] + 2.0 * PERIOD
    assert lockdet_bench.ruler_span(data, during=(data["ref"][3], np.inf)) == pytest.approx(2.0, abs=1e-9)
    assert lockdet_bench.ruler_span(data, during=(0.0, data["ref"][2])) == pytest.approx(2.6, abs=1e-9)


def test_ruler_span_without_edges_near_the_limit_fails():
    with pytest.raises(MeasureError):
        lockdet_bench.ruler_span(record(101, 1.05, error=0.3))


def test_ruler_span_on_an_empty_record_fails():
    with pytest.raises(MeasureError):
        lockdet_bench.ruler_span({"vco": np.array([]), "fb": np.array([]), "ref": np.array([1e-6])})
