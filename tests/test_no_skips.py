"""The suite's own gate: a test that skips (a skip mark, pytest.skip, a missing tool) or is marked
xfail fails the run (tests/conftest.py); a plain pass still passes."""
import re
import subprocess
import sys
from pathlib import Path

CONFTEST = Path(__file__).resolve().parent / "conftest.py"


def _run(tmp_path, body: str):
    (tmp_path / "conftest.py").write_text(CONFTEST.read_text())
    (tmp_path / "test_case.py").write_text("import pytest\n\n" + body)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path)
    return p.returncode, p.stdout + p.stderr


def test_pass_passes(tmp_path):
    rc, out = _run(tmp_path, "def test_ok():\n    assert True\n")
    assert rc == 0 and "1 passed" in out, out


def test_skip_call_fails(tmp_path):
    rc, out = _run(tmp_path, "def test_s():\n    pytest.skip('openroad is not on PATH')\n")
    assert rc == 1 and "not allowed" in out and "openroad is not on PATH" in out and not re.search(r"\d+ skipped", out), out


def test_skipif_mark_fails(tmp_path):
    rc, out = _run(tmp_path, "@pytest.mark.skipif(True, reason='no tool')\ndef test_s():\n    pass\n")
    assert rc == 1 and "not allowed" in out and not re.search(r"\d+ skipped", out), out


def test_xfail_fails(tmp_path):
    rc, out = _run(tmp_path, "@pytest.mark.xfail(reason='later')\ndef test_x():\n    assert 0\n")
    assert rc == 1 and "not allowed" in out and not re.search(r"\d+ xfailed", out), out
