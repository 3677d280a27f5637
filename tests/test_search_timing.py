import re
from pathlib import Path

import pytest

from hoofold import bench

RTL = Path(__file__).resolve().parent.parent / "rtl" / "trim_seq.sv"


class Setup:
    vdd = 1.2


def rtl_tap_settle_clocks(text):
    found = re.findall(r"localparam\s+int\s+TAP_SETTLE_CLOCKS\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} TAP_SETTLE_CLOCKS parameters in the RTL")
    return int(found[0])


def test_benches_wait_as_trim_seq():
    assert bench.TAP_SETTLE_CLOCKS == rtl_tap_settle_clocks(RTL.read_text())


def test_missing_or_doubled_parameter_fails():
    text = RTL.read_text()
    with pytest.raises(ValueError):
        rtl_tap_settle_clocks(text.replace("TAP_SETTLE_CLOCKS", "TAP_WAIT"))
    line = next(line for line in text.splitlines() if "localparam int TAP_SETTLE_CLOCKS" in line)
    with pytest.raises(ValueError):
        rtl_tap_settle_clocks(text + "\n" + line + "\n")


def read_times(lines, start):
    """Times at which a search control block reads FINE, following its edge arithmetic."""
    edge, reads = start, []
    for line in lines:
        step = re.fullmatch(r"\s*let edge = edge \+ (\d+)\*period", line)
        if step:
            edge += int(step[1]) * bench.PERIOD
        if re.fullmatch(r"\s*let until = edge \+ [-+.0-9e]+", line):
            reads.append(edge + bench.SEARCH_READ_AFTER_EDGE)
    return reads


def test_first_code_waits_for_the_tap():
    # The search starts on the falling edge 2 ns after the rising edge held in edge.
    change = bench.SEARCH_READ_AFTER_EDGE
    first_read = read_times(bench.search_control(Setup(), 0), 0.0)[0]
    assert first_read - change == pytest.approx((bench.SEARCH_CLOCKS + bench.TAP_SETTLE_CLOCKS) * bench.PERIOD)


def test_first_judged_sample_is_the_one_the_search_reads():
    # The sample judged is taken 6 ns before the read, counted from the sample 2 ns after the change.
    read = (bench.SEARCH_CLOCKS + bench.TAP_SETTLE_CLOCKS) * bench.PERIOD
    sample = read - 1.5 * bench.PERIOD
    assert bench.first_judged_sample() == round((sample - bench.PERIOD / 2) / bench.PERIOD)


def settle_run(first):
    found = {f"first_sample_p{k}_mv": value for k, value in enumerate(first)}
    return found | {f"settled_sample_p{k}_mv": -350.0 + 100 * k for k in range(bench.PREAMPS)}


@pytest.mark.parametrize("first, worst", [([0.1, -0.6, 0.2, 0, 0, 0, 0, 0.3], 0.6),
                                          ([0.1, 0.6, -0.2, 0, 0, 0, 0, -0.3], 0.6),
                                          ([0.89, -0.32, -0.52, -0.55, -0.61, -0.47, -0.39, -0.17], 0.89)])
def test_trim_settle_takes_the_largest_either_way(first, worst):
    figures = bench.trim_settle_figures(settle_run(first))
    assert figures["first_sample_max_mv"] == pytest.approx(worst)
    assert figures["first_judged_sample"] == 1 + bench.TAP_SETTLE_CLOCKS


def test_trim_settle_missing_figure_fails():
    found = settle_run([0.1] * bench.PREAMPS)
    del found["first_sample_p5_mv"]
    with pytest.raises(bench.SpiceError):
        bench.trim_settle_figures(found)
