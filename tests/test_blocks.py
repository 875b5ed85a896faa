"""Block run helpers"""

import pytest

from riolock import blocks


def workspace(fails_above):
    space = object.__new__(blocks.Workspace)
    tried = []

    def run(name, text):
        step = float(text)
        tried.append(step)
        if step > fails_above:
            raise RuntimeError("ngspice failed on deck: doAnalyses: TRAN:  Timestep too small")
        return "log"

    space.run = run
    return space, tried


def test_step_halves_to_1_ps_then_tries_the_last_step():
    space, tried = workspace(fails_above=0.9e-12)
    assert space.run_stepped("ring", lambda step: repr(step), 3e-12) == "log"
    assert tried == pytest.approx([3e-12, 1.5e-12, 1e-12, 0.8e-12])
    print("blocks: a stopped deck runs at 3, 1.5, 1 and 0.8 ps")


def test_stopped_at_the_last_step_fails():
    space, tried = workspace(fails_above=0.1e-12)
    with pytest.raises(RuntimeError, match="Timestep too small"):
        space.run_stepped("ring", lambda step: repr(step), 1e-12)
    assert tried == pytest.approx([1e-12, 0.8e-12])
    print("blocks: a deck stopped at 0.8 ps fails")


def test_other_errors_are_not_retried():
    space = object.__new__(blocks.Workspace)
    tried = []

    def run(name, text):
        tried.append(text)
        raise RuntimeError("ngspice failed on deck: no operating point; timestep too small")

    space.run = run
    with pytest.raises(RuntimeError):
        space.run_stepped("ring", lambda step: repr(step), 3e-12)
    assert len(tried) == 1
    print("blocks: an operating point failure is not retried")
