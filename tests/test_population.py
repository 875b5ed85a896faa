"""Mismatch rows over several bench folders"""

import json

import pytest

from riolock import population


def die(seed):
    return {"static_phase_ps": 0.1 * seed, "wide_at_lock": 0, "reg_pm_deg": 60.0 + seed % 3,
            "reg_bw_mhz": 150.0 + seed, "pll_bw_min_mhz": 15.0 + 0.01 * seed, "pll_bw_max_mhz": 25.0,
            "pll_pm_deg": 56.0, "pump_mismatch_pct": -1.0, "tracking_mv": 2.0,
            "supply_sens_pct": 0.20 + 0.001 * seed}


def bench_folder(root, name, shares, failed=()):
    folder = root / name
    for index, seeds in enumerate(shares, 1):
        worker = folder / f"worker{index}"
        worker.mkdir(parents=True)
        text = {"results": {str(seed): die(seed) for seed in seeds}, "failed": list(failed)}
        (worker / "results.json").write_text(json.dumps(text))
    return folder


def test_two_runs_make_one_population(tmp_path, capsys):
    first = bench_folder(tmp_path, "first", [range(1, 6), range(6, 11)])
    second = bench_folder(tmp_path, "second", [range(11, 31)])
    assert population.main([str(first), str(second)]) == 0
    out = capsys.readouterr().out
    assert "seeds 1 to 30, 30 dies" in out
    assert "reg_bw_mhz: worst +151.0 (seed 1)" in out
    assert "supply_sens_pct: worst +0.2300 (seed 30)" in out


def test_a_failed_seed_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path, "run", [range(1, 4)], failed=["seed 4: no operating point"])
    assert population.main([str(folder)]) == 1
    assert "failed seeds" in capsys.readouterr().err


def test_a_seed_in_two_folders_fails(tmp_path):
    first = bench_folder(tmp_path, "first", [range(1, 4)])
    second = bench_folder(tmp_path, "second", [range(3, 6)])
    with pytest.raises(population.PopulationError, match="also in another folder"):
        population.combine([first, second])


def test_an_empty_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(population.PopulationError, match="no worker results"):
        population.folder_results(tmp_path / "empty")


def test_a_failed_seed_run_again_counts(tmp_path, capsys):
    first = bench_folder(tmp_path, "first", [range(1, 4)], failed=["seed 4: no operating point"])
    again = bench_folder(tmp_path, "again", [[4]])
    assert population.main([str(first), str(again)]) == 0
    out = capsys.readouterr().out
    assert "seed 4 failed in one run and was run again" in out
    assert "seeds 1 to 4, 4 dies" in out
