"""Control monitor offset tests."""

import numpy as np
import pytest

from riolock import monitor_offset
from riolock.monitor_offset import seed_range, summary, trip_offsets

VDD = 0.7
VLOW = 0.32
VHIGH = 0.48
COLUMNS = ["v(vctrl)", "v(vlow)", "v(vhigh)", "v(above)", "v(below)", "v(vdd)"]


def write_sweep(path, above_trip, below_trip, rising=True):
    """A wrdata sweep with a steep flag at each trip point, up or down in vctrl."""
    vctrl = np.arange(0.25, 0.55 + 1e-9, 0.25e-3)
    if not rising:
        vctrl = vctrl[::-1]
    width = 0.05e-3
    above = VDD / 2 * (1 + np.tanh((vctrl - above_trip) / width))
    below = VDD / 2 * (1 - np.tanh((vctrl - below_trip) / width))
    table = np.column_stack([vctrl, np.full_like(vctrl, VLOW), np.full_like(vctrl, VHIGH),
                             above, below, np.full_like(vctrl, VDD)])
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, up, down):
    write_sweep(folder / "monitor_up.txt", *up, rising=True)
    write_sweep(folder / "monitor_down.txt", *down, rising=False)


# Offsets and hysteresis

def test_offset_and_hysteresis_of_each_comparator(tmp_path):
    write_pair(tmp_path, up=(0.4850, 0.3180), down=(0.4830, 0.3160))
    result = trip_offsets(tmp_path)
    assert result["above_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["above_hysteresis_mv"] == pytest.approx(2.0, abs=0.05)
    assert result["below_mv"] == pytest.approx(-3.0, abs=0.05)
    assert result["below_hysteresis_mv"] == pytest.approx(2.0, abs=0.05)


def test_negative_hysteresis_keeps_its_sign(tmp_path):
    write_pair(tmp_path, up=(0.4770, 0.3230), down=(0.4790, 0.3250))
    result = trip_offsets(tmp_path)
    assert result["above_mv"] == pytest.approx(-2.0, abs=0.05)
    assert result["above_hysteresis_mv"] == pytest.approx(-2.0, abs=0.05)
    assert result["below_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["below_hysteresis_mv"] == pytest.approx(-2.0, abs=0.05)


def test_comparator_without_trip_gives_none(tmp_path):
    write_pair(tmp_path, up=(0.4800, 0.7000), down=(0.4800, 0.7000))
    result = trip_offsets(tmp_path)
    assert result["above_mv"] == pytest.approx(0.0, abs=0.05)
    assert result["below_mv"] is None
    assert result["below_hysteresis_mv"] is None


# Figures over the seeds

def row(above, below):
    return {"above_mv": above, "above_hysteresis_mv": 0.0 if above is not None else None,
            "below_mv": below, "below_hysteresis_mv": 0.0 if below is not None else None}


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_summary_takes_the_worst_magnitude_in_either_order(order):
    values = {1: row(3.0, 1.0), 2: row(-7.0, -2.0), 3: row(5.0, 6.0)}
    figures = dict(summary({seed: values[seed] for seed in order}))
    assert figures["above_offset_worst_mv"] == pytest.approx(7.0)
    assert figures["below_offset_worst_mv"] == pytest.approx(6.0)
    assert figures["above_offset_mean_mv"] == pytest.approx(1 / 3)
    assert figures["above_offset_sigma_mv"] == pytest.approx(np.std([3.0, -7.0, 5.0], ddof=1))
    assert figures["seeds_failed"] == 0


def test_summary_counts_failed_seeds_and_missing_trips():
    figures = dict(summary({1: row(1.0, None), 2: None, 3: row(-1.0, 2.0), 4: row(2.0, None)}))
    assert figures["seeds_failed"] == 1
    assert figures["above_seeds_without_trip"] == 0
    assert figures["below_seeds_without_trip"] == 2
    assert "below_offset_sigma_mv" not in figures


# Missing and garbled sweeps

def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path / "monitor_up.txt", 0.48, 0.32)
    with pytest.raises(RuntimeError):
        trip_offsets(tmp_path)


@pytest.mark.parametrize("damage", ["nan", "letter", "short", "empty", "row"])
def test_garbled_sweep_fails(tmp_path, damage):
    write_pair(tmp_path, up=(0.48, 0.32), down=(0.48, 0.32))
    path = tmp_path / "monitor_down.txt"
    lines = path.read_text().splitlines()
    if damage == "nan":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan")
    elif damage == "letter":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "short":
        lines = lines[:5]
    elif damage == "empty":
        lines = []
    else:
        lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        trip_offsets(tmp_path)


# Seed ranges

def test_seed_range():
    assert seed_range("1-20") == range(1, 21)
    assert seed_range("7") == range(7, 8)
    with pytest.raises(Exception):
        seed_range("5-2")


def test_default_seeds_are_one_to_twenty():
    assert monitor_offset.SEEDS == range(1, 21)
