import pytest

from imprint_pins.runner import duration, progress


def test_estimate_from_the_mean_cpu_of_finished_jobs():
    # 4 jobs took 200 s of CPU, so each of the 36 left takes 50 s, on 6 workers
    assert progress(4, 40, 1, 200.0, 6, 75.0) == "4 of 40 jobs done, 1 failed, 75 s elapsed, about 5 min to go"


def test_fewer_jobs_left_than_workers():
    # two jobs left on eight workers run side by side, so the estimate is one job's mean
    assert progress(8, 10, 0, 400.0, 8, 30.0) == "8 of 10 jobs done, 0 failed, 30 s elapsed, about 50 s to go"


def test_last_job_done():
    assert progress(10, 10, 2, 400.0, 8, 4000.0) == "10 of 10 jobs done, 2 failed, 67 min elapsed, about 0 s to go"


@pytest.mark.parametrize("seconds, text", [
    (0.4, "0 s"), (99.4, "99 s"), (100, "2 min"), (7199, "120 min"), (7200, "2.0 h"), (100000, "27.8 h"),
])
def test_duration(seconds, text):
    assert duration(seconds) == text
