from concurrent.futures import Future

import pytest

from phorvel import harness, model_bench


class Pool:
    def close(self, cancel=False):
        pass


def done(value=None, error=None):
    future = Future()
    if error is None:
        future.set_result(value)
    else:
        future.set_exception(error)
    return future


def test_slowest_of_each_kind():
    runs = {("cold_start", 8): done(3.2e-6), ("cold_start", 16): done(4.1e-6),
            ("relock", (8, 9)): done(0.3e-6), ("relock", (9, 8)): done(0.9e-6)}
    figures = model_bench.harness_figures(Pool(), runs)
    assert figures == {"relock_us": pytest.approx(0.9), "cold_start_us": pytest.approx(4.1)}


def test_unsettled_relock_beyond_the_limit_is_its_reach():
    runs = {("cold_start", 8): done(3.2e-6), ("relock", (8, 9)): done(0.3e-6),
            ("relock", (13, 12)): done(error=harness.NotSettled(2.43e-6))}
    assert model_bench.harness_figures(Pool(), runs)["relock_us"] == pytest.approx(2.43)


def test_unsettled_run_too_short_to_decide_fails():
    runs = {("cold_start", 8): done(3.2e-6), ("relock", (8, 9)): done(error=harness.NotSettled(1.6e-6))}
    with pytest.raises(RuntimeError):
        model_bench.harness_figures(Pool(), runs)


def test_crashed_run_fails():
    runs = {("cold_start", 8): done(error=harness.HarnessError("run failed: crash"))}
    with pytest.raises(harness.HarnessError):
        model_bench.harness_figures(Pool(), runs)
