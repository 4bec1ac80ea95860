"""make's job slots (duty_drift.jobslots): a target's sessions beyond the first run side by side
only on slots taken from make's jobserver, a named pipe that each test makes and fills with the
tokens of its free slots; every token goes back, a failure too; MAKEFLAGS read as make writes it.

The jobs are functions of this module run in worker processes. Each marks itself running with a
file and waits until the count of running marks reaches the expected count, polling RENDEZVOUS
times at most, then returns the count that it saw: more running than slots, or fewer when more
were free, shows."""
import os
import time
from pathlib import Path

import pytest

from duty_drift import jobslots
from duty_drift.jobslots import SlotError

RENDEZVOUS, POLL_S = 400, 0.01


def fifo_with(tmp_path: Path, tokens: int) -> tuple[str, int]:
    """A named pipe holding `tokens` tokens, as make's jobserver holds its free slots, and
    the descriptor that keeps it open."""
    path = tmp_path / "jobserver"
    os.mkfifo(path)
    keep = os.open(path, os.O_RDWR | os.O_NONBLOCK)     # held open, as make holds it
    os.write(keep, b"+" * tokens)
    return str(path), keep


def tokens_left(keep: int) -> int:
    count = 0
    while True:
        try:
            got = os.read(keep, 64)
        except BlockingIOError:
            return count
        count += len(got)


def rendezvous(job):
    """Mark this job running, wait until `want` jobs run, and return the count seen at most."""
    folder, k, want = job
    mark = Path(folder) / f"running-{k}"
    mark.write_text(str(os.getpid()))
    seen = 0
    for _ in range(RENDEZVOUS):
        seen = max(seen, len(list(Path(folder).glob("running-*"))))
        if seen >= want:
            break
        time.sleep(POLL_S)
    time.sleep(0.05)
    seen = max(seen, len(list(Path(folder).glob("running-*"))))
    mark.unlink()
    return k, seen


def fails_at_two(job):
    folder, k, _ = job
    if k == 2:
        raise ValueError("job 2 fails")
    return k


def slow_first(job):
    k, count = job
    time.sleep(0.02 * (count - k))
    return k * 10


@pytest.mark.parametrize("free, workers, most", [
    (2, 5, 3),      # two free slots: three sessions side by side, no more
    (4, 3, 3),      # more free slots than workers: workers
    (0, 4, 1),      # no free slot: the target's own only
])
def test_sessions_side_by_side_are_own_slot_plus_free_slots(tmp_path, free, workers, most):
    path, keep = fifo_with(tmp_path, free)
    jobs = [(str(tmp_path), k, most) for k in range(6)]
    got = jobslots.run_each(rendezvous, jobs, workers, f" -j9 --jobserver-auth=fifo:{path}")
    assert [k for k, _ in got] == list(range(6))
    assert max(seen for _, seen in got) == most
    assert tokens_left(keep) == free
    os.close(keep)


def test_every_token_goes_back_when_a_job_fails(tmp_path):
    path, keep = fifo_with(tmp_path, 3)
    jobs = [(str(tmp_path), k, 0) for k in range(6)]
    with pytest.raises(ValueError, match="job 2 fails"):
        jobslots.run_each(fails_at_two, jobs, 4, f"-j4 --jobserver-auth=fifo:{path}")
    assert tokens_left(keep) == 3
    os.close(keep)


def test_results_keep_the_jobs_order_and_each_end_is_reported():
    ended = []
    jobs = [(k, 4) for k in range(4)]        # the first job ends last
    got = jobslots.run_each(slow_first, jobs, 4, "",
                            on_done=lambda job, result: ended.append((job[0], result)))
    assert got == [0, 10, 20, 30]
    assert sorted(ended) == [(0, 0), (1, 10), (2, 20), (3, 30)]


def test_outside_make_workers_run_side_by_side(tmp_path):
    jobs = [(str(tmp_path), k, 3) for k in range(3)]
    got = jobslots.run_each(rendezvous, jobs, 3, "")
    assert [seen for _, seen in got] == [3, 3, 3]


@pytest.mark.parametrize("makeflags", [
    " -j4 --jobserver-auth=3,4",                              # an older make's descriptors
    " -j4 --jobserver-auth=3,4 --jobserver-auth=-2,-2",       # none handed to this recipe
])
def test_another_kind_of_jobserver_keeps_to_the_own_slot(makeflags):
    """One job at a time, in this process: a lambda, which no worker process could take."""
    ended = []
    got = jobslots.run_each(lambda job: job * 2, [1, 2, 3], 4, makeflags,
                            on_done=lambda job, result: ended.append(job))
    assert got == [2, 4, 6] and ended == [1, 2, 3]


def test_the_last_jobserver_named_counts(tmp_path):
    path, keep = fifo_with(tmp_path, 1)
    server = jobslots.jobserver_of(f"-j2 --jobserver-auth=3,4 --jobserver-auth=fifo:{path}")
    assert isinstance(server, jobslots.Jobserver)
    assert server.take() == b"+" and server.take() is None
    server.give(b"+")
    server.close()
    assert tokens_left(keep) == 1
    assert jobslots.jobserver_of(f"-j2 --jobserver-auth=fifo:{path} "
                                 "--jobserver-auth=3,4") == "own slot"
    assert jobslots.jobserver_of("-j2 -k") is None and jobslots.jobserver_of(None) is None
    os.close(keep)


def test_a_missing_jobserver_is_an_error(tmp_path):
    with pytest.raises(SlotError, match="jobserver .*nokit"):
        jobslots.run_each(slow_first, [(0, 1), (1, 1)], 2,
                          f"-j2 --jobserver-auth=fifo:{tmp_path / 'nokit'}")


@pytest.mark.parametrize("workers", [0, -1, 1.5, True, "2"])
def test_workers_is_a_count(workers):
    with pytest.raises(SlotError, match="count"):
        jobslots.run_each(slow_first, [(0, 1)], workers, "")


def hands_back(job):
    """Job 1 ends at once; job 0 waits for its end, then for a token in the jobserver: the slot
    of the session that ended, which must go back while job 0 still runs."""
    folder, k, path = job
    (Path(folder) / f"started-{k}").touch()
    for _ in range(RENDEZVOUS):
        if len(list(Path(folder).glob("started-*"))) == 2:
            break
        time.sleep(POLL_S)
    if k == 1:
        return False
    fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    try:
        for _ in range(RENDEZVOUS):
            try:
                token = os.read(fd, 1)
            except BlockingIOError:
                time.sleep(POLL_S)
                continue
            os.write(fd, token)
            return True
        return False
    finally:
        os.close(fd)


def test_a_slot_goes_back_as_soon_as_its_session_ends(tmp_path):
    path, keep = fifo_with(tmp_path, 1)
    jobs = [(str(tmp_path), k, path) for k in range(2)]
    got = jobslots.run_each(hands_back, jobs, 2, f"-j2 --jobserver-auth=fifo:{path}")
    assert got == [True, False]
    assert tokens_left(keep) == 1
    os.close(keep)
