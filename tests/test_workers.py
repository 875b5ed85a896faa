"""Worker split tests."""

import os

import pytest

from riolock import workers
from riolock.workers import WorkerError


def lines():
    said = []
    return said, said.append


def test_deal_in_turn():
    assert workers.deal(range(1, 11), 3) == [[1, 4, 7, 10], [2, 5, 8], [3, 6, 9]]
    assert workers.deal([4, 2], 3) == [[4], [2]]
    with pytest.raises(WorkerError):
        workers.deal([1, 2], 0)
    print("seeds dealt to workers in turn")


def test_results_come_back_in_seed_order(tmp_path, capsys):
    def task(folder, share):
        print(f"worker in {folder.name} runs {share} in {os.getpid()}")
        return {seed: {"square": seed * seed, "folder": folder.name} for seed in reversed(share)}, []

    said, say = lines()
    results = workers.run(tmp_path, [5, 1, 3, 2, 4], 2, task, say)
    out = capsys.readouterr().out
    assert list(results) == [1, 2, 3, 4, 5]
    assert results[3] == {"square": 9, "folder": "worker1"} and results[1]["folder"] == "worker2"
    assert "worker in worker1 runs [5, 3, 4]" in out and str(os.getpid()) not in out
    assert said[0] == f"worker 1: seeds 5 3 4, folder {tmp_path / 'worker1'}"
    with capsys.disabled():
        print(f"two workers: {results}")


def test_a_reported_failure_names_the_log(tmp_path):
    def task(folder, share):
        return {seed: seed for seed in share if seed != 2}, ["seed 2: no operating point"] if 2 in share else []

    with pytest.raises(WorkerError, match=r"worker 2 exited with 1: seed 2: no operating point; see .*worker2/worker.log"):
        workers.run(tmp_path, [1, 2, 3, 4], 2, task, lines()[1])
    print("reported failure: raised with the log named")


@pytest.mark.parametrize("how", ["crash", "exit", "garbled", "short"])
def test_a_broken_worker_fails(tmp_path, how):
    def task(folder, share):
        if 3 in share:
            if how == "crash":
                raise ValueError("bad reading")
            if how == "exit":
                os._exit(4)
            if how == "garbled":
                return {seed: object() for seed in share}, []
            if how == "short":
                return {}, []
        return {seed: seed for seed in share}, []

    with pytest.raises(WorkerError, match="worker 1") as raised:
        workers.run(tmp_path, [1, 2, 3], 2, task, lines()[1])
    assert str(tmp_path / "worker1" / "worker.log") in str(raised.value)
    if how == "crash":
        assert "ValueError: bad reading" in (tmp_path / "worker1" / "worker.log").read_text()
    print(f"{how} worker: raised with its log named")


def test_stale_results_are_not_read(tmp_path):
    (tmp_path / "worker1").mkdir()
    (tmp_path / "worker1" / "results.json").write_text('{"results": {"1": 1}, "failed": []}')

    def task(folder, share):
        os._exit(0)

    with pytest.raises(WorkerError, match="left no results"):
        workers.run(tmp_path, [1], 1, task, lines()[1])
    print("stale results of an earlier run: not read")
