import math
import subprocess

import pytest

from cuypll import netlist

SOURCES = [netlist.ROOT / "rtl/lockdet.sv", netlist.ROOT / "rtl/tb/lockdet_window_tb.sv"]
STEP = 0.02

# d2 high for 0.9, 1 and 1.1 VCO periods, and divider delays over more than one d2 cycle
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


@pytest.mark.parametrize("high", HIGHS)
def test_window_inside_two_periods_and_holds_the_shorter_half(binary, high):
    shorter = min(high, 2 - high)
    for delay in DELAYS:
        for error, good in verdicts(binary, high, delay).items():
            if abs(error) >= 2.0:
                assert not good, f"error {error} taken at high {high} delay {delay}"
            if abs(error) < shorter:
                assert good, f"error {error} refused at high {high} delay {delay}"


def test_window_with_equal_halves_follows_the_divider_delay(binary):
    for delay in DELAYS:
        fraction = delay - math.ceil(delay) + 1
        low, high = -(1 + fraction), 2 - fraction
        for error, good in verdicts(binary, 1.0, delay).items():
            if low + STEP < error < high - STEP:
                assert good, f"error {error} refused at delay {delay}"
            if error < low - STEP or error > high + STEP:
                assert not good, f"error {error} taken at delay {delay}"
