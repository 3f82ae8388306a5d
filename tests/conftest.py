import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pytest

# Where a passing test leaves the evidence a row of the figures list reads (zapla.figures.Record).
RECORDS = ROOT / "build" / "records"


def pytest_configure(config):
    config.addinivalue_line("markers", "proves(key): this test shows what row `key` of the "
                            "figures list needs (a planted fault caught, a feature working)")
    config._proves = {}            # key -> {nodeid: passed}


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
    for mark in item.iter_markers("proves"):
        seen = item.config._proves.setdefault(mark.args[0], {})
        # a test proves its row only if every phase passed (a failing set-up or teardown counts)
        if rep.when == "call" or not rep.passed:
            seen[item.nodeid] = seen.get(item.nodeid, True) and rep.passed


def pytest_sessionfinish(session):
    """One record per key: holds when every test marked with it passed in this run."""
    for key, seen in session.config._proves.items():
        RECORDS.mkdir(parents=True, exist_ok=True)
        (RECORDS / f"{key}.json").write_text(json.dumps(
            {"holds": all(seen.values()), "tests": sorted(seen)}, indent=1) + "\n")
