"""Test session settings: the ngspice run cache of the tests lives in a folder of the session,
so that test runs leave no entries in build/cache and read none made outside the session."""
import os

import pytest


@pytest.fixture(scope="session", autouse=True)
def session_run_cache(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice_cache")
    before = os.environ.get("DUTY_DRIFT_CACHE")
    os.environ["DUTY_DRIFT_CACHE"] = str(folder)
    yield folder
    if before is None:
        os.environ.pop("DUTY_DRIFT_CACHE", None)
    else:
        os.environ["DUTY_DRIFT_CACHE"] = before
