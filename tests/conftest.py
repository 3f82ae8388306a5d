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
    config._misses = {}            # key -> {nodeid: reason}: listed misses seen in this run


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
        # and it did not find its case on the list of misses (listed_miss below): then it passes,
        # since the miss is known, and its record holds false with the miss's reason
        missed = [r for k, key, r in item.user_properties if k == "listed_miss" and key == mark.args[0]]
        if rep.when == "call" or not rep.passed:
            seen[item.nodeid] = seen.get(item.nodeid, True) and rep.passed and not missed
        if missed:
            item.config._misses.setdefault(mark.args[0], {})[item.nodeid] = missed[0]


def pytest_sessionfinish(session):
    """One record per key: holds when every test marked with it passed in this run."""
    for key, seen in session.config._proves.items():
        RECORDS.mkdir(parents=True, exist_ok=True)
        rec = {"holds": all(seen.values()), "tests": sorted(seen)}
        if session.config._misses.get(key):
            rec["misses"] = session.config._misses[key]
        (RECORDS / f"{key}.json").write_text(json.dumps(rec, indent=1) + "\n")


def listed_miss(request, key: str, reason: str) -> None:
    """The test found its case on the list of misses: it passes (the miss is known), and its
    record for `key` holds false with `reason`, so the figures list shows the row not built."""
    request.node.user_properties.append(("listed_miss", key, reason))
