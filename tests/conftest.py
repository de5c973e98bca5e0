"""A test that never ran is a failure: a skipped test is reported as failed. A known miss is
marked xfail with its reason (strict, so that it fails once it passes) and stays listed."""

import pytest


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if report.skipped and not hasattr(report, "wasxfail"):
        report.outcome = "failed"
        report.longrepr = f"test did not run (a skip counts as a failure): {report.longrepr}"
