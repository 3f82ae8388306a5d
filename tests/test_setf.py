"""zapla_setf's filter on its extracted netlist (build/pex, `make pex`): a pulse of 0.8 x the
measured filter width is removed and one of 1.5 x passes, at typ and slow, both polarities; the
shipped width lies in the 0.2-0.4 ns aimed at; requests outside physical sense are refused."""
import math

import pytest

from zapla.cells import harden
from zapla.cells.draw import DesignError
from zapla.char import setf_bench as sb


@pytest.fixture(scope="module")
def widths():
    return {(w.corner, w.polarity): w for w in sb.measure()}


@pytest.mark.parametrize("corner", sb.BENCH_CORNERS)
@pytest.mark.parametrize("polarity", sb.POLARITIES)
def test_filter_removes_narrow_and_passes_wide(widths, corner, polarity):
    w = widths[(corner, polarity)]
    assert w.passed_ps - w.filtered_ps <= sb.RESOLUTION_PS
    assert w.check_passes
    narrow = sb.pulse(corner, polarity, round(0.8 * w.filtered_ps, 1))
    assert narrow.filtered, narrow
    wide = sb.pulse(corner, polarity, round(1.5 * w.filtered_ps, 1))
    assert wide.passed, wide


def test_shipped_width_at_typ(widths):
    for p in sb.POLARITIES:
        assert 200 <= widths[("typ_1p20V_25C", p)].filtered_ps <= 400


def test_section_is_only_ours(widths):
    lines = sb.section(list(widths.values()))
    assert lines[0] == sb.HEADING
    assert sum(1 for l in lines if l.startswith("#")) == 1


@pytest.mark.parametrize("args, words", [
    (("typ_1p20V_25C", "positive", -100.0), ["below", "negative"]),
    (("typ_1p20V_25C", "positive", 0.0), ["below"]),
    (("typ_1p20V_25C", "positive", math.nan), ["finite"]),
    (("typ_1p20V_25C", "positive", "200"), ["finite"]),
    (("typ_1p20V_25C", "positive", 1e9), ["above"]),
    (("typ_1p20V_25C", "sideways", 200.0), ["polarity"]),
    (("tt", "positive", 200.0), ["corner"]),
])
def test_bad_pulse_refused(args, words):
    with pytest.raises(sb.SetfError) as e:
        sb.pulse(*args)
    for w in words:
        assert w in str(e.value)


@pytest.mark.parametrize("res", [0, -5, math.inf, 5000])
def test_bad_resolution_refused(res):
    with pytest.raises(sb.SetfError):
        sb.filter_width("typ_1p20V_25C", "positive", resolution_ps=res)


@pytest.mark.parametrize("kw, words", [
    (dict(ld=0.13), ["ld", "0.13"]),
    (dict(ld=-0.3), ["ld"]),
    (dict(lk=0.2), ["lk"]),
    (dict(ld=0.333), ["grid"]),
    (dict(ld=math.nan), ["ld"]),
    (dict(width=3.84), ["width"]),
    (dict(width=5.0), ["0.48"]),
])
def test_bad_setf_drawing_refused(kw, words):
    with pytest.raises(DesignError) as e:
        harden.setf("bad_setf", **kw)
    for w in words:
        assert w in str(e.value), str(e.value)


def test_longer_delay_widens_the_cell():
    assert harden.setf("s", ld=0.60).w > harden.setf("s").w
