import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pytest


# Nothing is skipped: a test that skips (a missing tool, a skip mark) or an xfail fails the run,
# naming why. Targets not yet met live in the figures list (zapla/figures.py), never in a skip.
@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped or hasattr(rep, "wasxfail"):
        why = getattr(rep, "wasxfail", "") or (rep.longrepr[2] if isinstance(rep.longrepr, tuple) else rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"skipped or xfail tests are not allowed in zapla (it said: {why})"
        if hasattr(rep, "wasxfail"):
            del rep.wasxfail
