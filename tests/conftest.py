import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def main_build(tmp_path_factory):
    """main_build(*targets): build/<default size> with those make targets up to date (tests/mainbuild.py)."""
    from mainbuild import main_build as build
    home = tmp_path_factory.mktemp("main_build")
    return lambda *targets: build(*targets, tmp=home)


# Outcomes of this session's tests, by node id, for the deliverables' evidence (below).
OUTCOMES = {}


def pytest_collection_finish(session):
    for item in session.items:
        OUTCOMES[item.nodeid] = "not run"


def pytest_runtest_logreport(report):
    """A test passes when its call passed and neither its set-up nor its tear-down failed."""
    if report.failed:
        OUTCOMES[report.nodeid] = "failed"
    elif report.skipped and OUTCOMES.get(report.nodeid) != "failed":
        OUTCOMES[report.nodeid] = "skipped"
    elif report.when == "call" and report.passed and OUTCOMES.get(report.nodeid) not in ("failed", "skipped"):
        OUTCOMES[report.nodeid] = "passed"


def pytest_sessionfinish(session, exitstatus):
    """`make test` (GAPASS_WHOLE_SUITE=1) runs the whole suite: then every test that spec.yaml's
    deliverables name for an item marked built must have passed, or the session fails."""
    if os.environ.get("GAPASS_WHOLE_SUITE") != "1":
        return
    from gapass.deliverables import audit_evidence
    from gapass.design import load_spec
    failures = audit_evidence(load_spec(), OUTCOMES)
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    for f in failures:
        (tr.write_line if tr else print)(f"deliverables: {f}")
    if failures:
        session.exitstatus = 1
