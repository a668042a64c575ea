import pytest

from tools.crossings import RunError, outcome

RUN = """clocks ss_cold_high: gap_ns=27.1, advance_ns=8.69, level_errors=0
row clocks_az_gap_max, missed on the schematic: 11.8 ns (at most 10) at ss_cold_high
Not a sign-off. Schematic of clockgen; runs in build/crossings/clocks_ss_cold_high/spec
"""


def test_figures_and_missed_rows():
    figures, missed = outcome("clocks", RUN)
    assert figures == ["gap_ns=27.1, advance_ns=8.69, level_errors=0"]
    assert missed == ["row clocks_az_gap_max, missed on the schematic: 11.8 ns (at most 10) at ss_cold_high"]


def test_swept_runs_each_count():
    text = "startup ff_hot_low ramp=1u: settle_us=4.6\nstartup ff_hot_low ramp=1m: settle_us=0\n"
    figures, missed = outcome("startup", text)
    assert figures == ["settle_us=4.6", "settle_us=0"]
    assert missed == []


def test_another_bench_is_not_taken():
    with pytest.raises(RunError):
        outcome("ota", RUN)


@pytest.mark.parametrize("text", ["", "Traceback (most recent call last):\n", "clocks ss_cold_high gap_ns\n"])
def test_run_without_figures_fails(text):
    with pytest.raises(RunError):
        outcome("clocks", text)
