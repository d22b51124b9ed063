import pytest

from homir import loop


@pytest.mark.parametrize("cores, jobs, spare, expected", [
    (8, 5, 0, 5),
    (8, 2, 1, 2),
    (2, 5, 0, 2),
    (2, 2, 1, 1),
    (1, 2, 1, 1),
])
def test_workers_stay_within_the_cores(monkeypatch, cores, jobs, spare, expected):
    monkeypatch.setattr(loop.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert loop.workers(jobs, spare) == expected
