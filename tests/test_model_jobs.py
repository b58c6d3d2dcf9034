import threading

import pytest

from model.jobs import Jobs


def test_jobs_start_in_order_once_their_needs_are_done():
    order = []
    jobs = Jobs(1)
    jobs.add("sum", lambda a, b: order.append("sum") or a + b, needs=("a", "b"))
    jobs.add("a", lambda: order.append("a") or 2)
    jobs.add("b", lambda: order.append("b") or 5)
    results = jobs.run()
    assert order == ["a", "b", "sum"]
    assert results == {"a": 2, "b": 5, "sum": 7}


def test_needs_are_passed_in_their_own_order():
    jobs = Jobs(2)
    jobs.add("low", lambda: 1)
    jobs.add("high", lambda: 10)
    jobs.add("difference", lambda high, low: high - low, needs=("high", "low"))
    assert jobs.run()["difference"] == 9


def test_job_added_first_runs_before_the_queue():
    order = []
    jobs = Jobs(1)
    jobs.add("guess", lambda: jobs.add("early", lambda: order.append("early"), first=True) or order.append("guess"))
    jobs.add("later", lambda: order.append("later"))
    jobs.run()
    assert order == ["guess", "early", "later"]


def test_two_workers_run_side_by_side():
    meeting = threading.Barrier(2, timeout=10)
    jobs = Jobs(2)
    jobs.add("one", lambda: meeting.wait() is not None)
    jobs.add("two", lambda: meeting.wait() is not None)
    assert jobs.run() == {"one": True, "two": True}


def test_first_error_stops_new_starts_and_is_raised():
    started, stopped = [], []
    jobs = Jobs(1)
    jobs.on_error.append(lambda: stopped.append(True))
    jobs.add("bad", lambda: 1 / 0)
    jobs.add("after", lambda: started.append("after"))
    with pytest.raises(ZeroDivisionError):
        jobs.run()
    assert started == []
    assert stopped == [True]


def test_need_that_never_comes_fails():
    jobs = Jobs(2)
    jobs.add("orphan", lambda missing: missing, needs=("missing",))
    with pytest.raises(RuntimeError, match="orphan"):
        jobs.run()


def test_name_taken_twice_fails():
    jobs = Jobs(1)
    jobs.add("pump", lambda: 1)
    with pytest.raises(ValueError):
        jobs.add("pump", lambda: 2)
