import subprocess

import pytest

from cuypll import netlist

SOURCES = [netlist.ROOT / "rtl/lockdet.sv", netlist.ROOT / "rtl/tb/lockdet_window_tb.sv"]
STEP = 0.02

# d2 high for 0.9, 1 and 1.1 VCO periods, and divider edges at every phase of d2
HIGHS = (0.9, 1.0, 1.1)
DELAYS = tuple(0.15 + 0.16 * index for index in range(13))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("window") / "window.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    return path


def verdicts(binary, high, delay):
    result = subprocess.run(["vvp", "-n", str(binary), f"+high={high}", f"+delay={delay}"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "edge":
            good, bad = int(fields[3]), int(fields[5])
            assert good + bad == 1, line
            found[float(fields[1])] = bool(good)
    assert len(found) == 300
    return found


def samples_inside(error, high, delay):
    """Edges of d2 strictly between the divider edge and a reference edge error VCO periods from it; d2 rises
    delay periods before the divider edge and every two periods after, and falls high periods after each rise."""
    low, top = sorted((0.0, error))
    count = 0
    for start in range(-4, 5):
        for edge in (2 * start - delay, 2 * start - delay + high):
            count += low < edge < top
    return count


def test_samples_inside_counts_both_edges_of_d2():
    assert samples_inside(0.8, 1.0, 0.25) == 1
    assert samples_inside(-0.5, 1.0, 0.25) == 1
    assert samples_inside(1.9, 1.0, 0.5) == 2
    assert samples_inside(-1.9, 1.1, 0.5) == 2
    assert samples_inside(0.2, 1.0, 0.5) == 0


@pytest.mark.parametrize("high", HIGHS)
def test_window_inside_two_periods_and_holds_the_shorter_half(binary, high):
    shorter = min(high, 2 - high)
    for delay in DELAYS:
        for error, good in verdicts(binary, high, delay).items():
            if abs(error) >= 2.0:
                assert not good, f"error {error} taken at high {high} delay {delay}"
            if abs(error) < shorter:
                assert good, f"error {error} refused at high {high} delay {delay}"


@pytest.mark.parametrize("high", HIGHS)
def test_window_refuses_two_samples_of_the_error(binary, high):
    for delay in DELAYS:
        for error, good in verdicts(binary, high, delay).items():
            assert good == (samples_inside(error, high, delay) <= 1), f"error {error} at high {high} delay {delay}"

