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


def _run_measured_uncached(kit, folder, deck, deck_name, measure_fn, what, on_line=None,
                           op_stepping=False):
    """characterise.run_measured without the run cache: for tests whose ngspice is a stand-in
    (spice.run replaced), whose decks name files that do not exist. Its cost counts no
    stepping (op_stepped 0)."""
    from duty_drift import characterise
    res = characterise.spice.run(kit, folder, deck, deck_name, op_stepping=op_stepping,
                                 on_line=on_line)
    return measure_fn(folder), {"user_s": res.user_s, "wall_s": res.wall_s, "cached": False,
                                "tran_s": characterise.transient_seconds(res.log),
                                "op_stepped": 0}


@pytest.fixture
def no_run_cache(monkeypatch):
    """Characterisation sessions run without the run cache (a stand-in ngspice)."""
    from duty_drift import characterise
    monkeypatch.setattr(characterise, "run_measured", _run_measured_uncached)
