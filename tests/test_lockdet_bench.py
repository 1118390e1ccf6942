import pytest

from cuypll import lockdet_bench
from cuypll.measure import MeasureError

PERIOD = 1 / 640e6


@pytest.mark.parametrize("delay, low, high", [(0.5e-9, -2.32, 2.68), (1.07e-9, -2.6848, 2.3152),
                                              (PERIOD, -3.0, 2.0), (PERIOD + 0.1e-9, -2.064, 2.936)])
def test_window_follows_the_divider_delay(delay, low, high):
    found = lockdet_bench.window(delay)
    assert found == pytest.approx((low, high), abs=1e-3)
    assert found[1] - found[0] == pytest.approx(5.0)


def test_parse_counts_and_rises():
    text = "lock 0 at 0.0000 us\nlock 1 at 3.0658 us\nlock 0 at 7.1 us\nlock 1 at 9.25 us\nfailures 2\n"
    count, rises = lockdet_bench.parse(text)
    assert count == 2
    assert rises * 1e6 == pytest.approx([3.0658, 9.25])


@pytest.mark.parametrize("text", ["lock 1 at 3.0 us\n", "failures two\n", "failures 0\nfailures 1\n"])
def test_parse_without_one_count_fails(text):
    with pytest.raises(MeasureError):
        lockdet_bench.parse(text)


@pytest.mark.parametrize("body", ["pfd_reset 3e-10\n", "divider_delay -1e-9\n", "divider_delay soon\n"])
def test_divider_delay_missing_or_garbled_fails(tmp_path, body):
    path = tmp_path / "tt.txt"
    path.write_text("# generated\n" + body)
    with pytest.raises(MeasureError):
        lockdet_bench.divider_delay(path)


def test_divider_delay_without_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        lockdet_bench.divider_delay(tmp_path / "nothing.txt")


def test_divider_delay_read(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("vco_control 2 0 1.8\ndivider_delay 1.069e-09\n")
    assert lockdet_bench.divider_delay(path) == pytest.approx(1.069e-9)
