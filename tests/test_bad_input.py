"""A cell asked for something off the grid or below a rule raises an error naming the rule and the
value, and no GDS is written for it."""
import pytest

from zapla.cells import logic, template
from zapla.cells.draw import DesignError
from zapla.library import GDS


@pytest.mark.parametrize("call, words", [
    (lambda: logic.inv("bad_w", 0.74, 1.12, 1, width=1.50), ["1.5", "0.48"]),
    (lambda: logic.inv("bad_w", 0.74, 1.12, 1, width=0.96), ["pSD.c"]),
    (lambda: logic.inv("bad_w", 0.10, 1.12, 1, width=1.44), ["Act.a", "0.1"]),
    (lambda: logic.inv("bad_w", 0.20, 1.12, 1, width=1.44), ["Cnt.c", "0.2"]),
    (lambda: logic.inv("bad_w", 1.60, 1.12, 1, width=1.44), ["pSD.j", "1.6"]),
    (lambda: logic.inv("bad_w", 0.74, 2.00, 1, width=1.44), ["pSD.i", "2.0"]),
    (lambda: logic.inv("bad_w", 0.74, 1.123, 1, width=1.44), ["grid"]),
    (lambda: template.tie("bad_w", True, wn=0.12), ["Act.a"]),
])
def test_bad_cell_raises_and_writes_nothing(call, words):
    with pytest.raises(DesignError) as e:
        call().write(GDS / "bad_w.gds")
    for w in words:
        assert w in str(e.value), str(e.value)
    assert not (GDS / "bad_w.gds").exists()


def test_wrong_kit_name_refused():
    """zapla draws for one kit; a made-up name is refused by name, before any tool runs."""
    from zapla.checks.kit import KIT_NAME, KitError, kit_dir
    with pytest.raises(KitError) as e:
        kit_dir("nokit")
    assert "'nokit' refused" in str(e.value) and KIT_NAME in str(e.value)
    assert kit_dir().is_dir()


def test_missing_kit_refused(tmp_path):
    from zapla.checks.kit import KIT_NAME, KitError, kit_dir
    with pytest.raises(KitError) as e:
        kit_dir(KIT_NAME, tmp_path)
    assert f"{KIT_NAME} not found under PDK_ROOT={tmp_path}" in str(e.value)
