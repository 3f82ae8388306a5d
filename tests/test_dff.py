"""zapla_dff after extraction (build/pex from `make pex`): Q takes D at each CLK rise and holds while D
changes with CLK steady, at typ and slow; a copy with CLK and D swapped inside fails the same check."""
import re

import pytest

from zapla.char.dff_check import CELL, check, readings
from zapla.char.run import pex_path
from zapla.char.spice import CHECK_CORNERS, CORNERS


@pytest.mark.parametrize("corner", CHECK_CORNERS)
def test_dff_extracted_clocks_d(corner, tmp_path):
    bad, got = check(CORNERS[corner], pex_path(CELL), tmp_path)
    assert not bad, bad
    assert len(got) == len(readings())


def test_dff_check_catches_swapped_clock(tmp_path):
    text = pex_path(CELL).read_text()
    head = re.search(rf"^\.SUBCKT {CELL}\b.*$", text, re.M)
    body = text[head.end():]
    # the body's nets follow the port names: swap the two nets, keep the .SUBCKT line
    body = re.sub(r"(?<![\w$.])CLK(?!\w)", "@@", body)
    body = re.sub(r"(?<![\w$.])D(?!\w)", "CLK", body).replace("@@", "D")
    assert body != text[head.end():]
    net = tmp_path / "swapped.pex.spice"
    net.write_text(text[:head.end()] + body)
    bad, _ = check(CORNERS[CHECK_CORNERS[0]], net, tmp_path)
    assert bad
