"""The PLA critical path: both drivers correct at tt and ss at 200 MHz; the zero-stage delay chain
shows the race (planted fault); bad requests are refused."""
import pytest

from zapla.char.array_bench import (MIN_STAGES, ArrayError, check_stages, required_stages, run)


@pytest.mark.parametrize("driver", ["condeval", "blair"])
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_critical_path_correct(driver, corner):
    r = run(driver, corner)
    assert r.ok, (r.outs, r.want)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_zero_stage_chain_shows_the_race(corner):
    r = run("condeval", corner, stages=0)
    assert not r.ok, "a zero-stage delay chain must cut the pull-up before a rises"


def test_min_stages_is_what_the_slow_corner_needs():
    assert required_stages("slow_1p08V_125C") == MIN_STAGES


def test_condeval_delay_within_10_percent_of_blair():
    a, b = run("condeval", "typ_1p20V_25C"), run("blair", "typ_1p20V_25C")
    assert a.delay_ns <= 1.10 * b.delay_ns, (a.delay_ns, b.delay_ns)


def test_bad_requests_refused():
    with pytest.raises(ArrayError, match="race"):
        check_stages(MIN_STAGES - 1)
    with pytest.raises(ArrayError, match="unknown driver"):
        run("wang", "typ_1p20V_25C")
