"""Regulator datasheet figure tests."""

import math

import numpy as np
import pytest

from riolock.noise import Spectrum
from riolock.regulator_sheet import (SheetError, integrated_noise, read_loop_table, seed_list,
                                     write_loop_table)


def flat(density, low=1e4, high=1e10):
    freqs = np.geomspace(low, high, 61)
    return Spectrum(freqs, np.full(freqs.size, density), {"regulator": np.full(freqs.size, density)})


def test_white_noise_integrates_to_its_band():
    print("regulator: 4 nV/rtHz white over 100 kHz to 200 MHz")
    rms = integrated_noise(flat(16e-18))
    assert rms == pytest.approx(math.sqrt(16e-18 * (2e8 - 1e5)), rel=1e-3)


def test_falling_noise_weights_the_low_end():
    print("regulator: 1/f noise integrates to a logarithm")
    freqs = np.geomspace(1e4, 1e10, 61)
    spectrum = Spectrum(freqs, 1e-12 / freqs)
    rms = integrated_noise(spectrum, points=2000)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(2e8 / 1e5)), rel=1e-3)


def test_noise_outside_the_run_fails():
    print("regulator: a band past the run's sweep must fail")
    with pytest.raises(Exception, match="noise asked"):
        integrated_noise(flat(1e-18, low=1e6))
    with pytest.raises(SheetError):
        integrated_noise(flat(1e-18), band=(2e8, 1e5))


def test_loop_table_round_trip(tmp_path):
    print("regulator: loop table written and read back")
    freqs = np.array([1e3, 1e6, 1e9])
    columns = [np.array([30.0, 10.0, -20.0]), np.array([0.0, -90.0, -200.0])]
    path = tmp_path / "loop.txt"
    write_loop_table(path, "a title", ["span10"], freqs, columns)
    title, read = read_loop_table(path)
    assert title == "a title"
    assert list(read) == ["frequency", "span10_db", "span10_deg"]
    assert np.allclose(read["span10_deg"], columns[1])


@pytest.mark.parametrize("text", [
    "",
    "frequency a_db a_deg\n1 2 3\n",
    "# title\nfrequency a_db\n1 2\n",
    "# title\nfrequency a_db a_deg\n1 2\n",
    "# title\nfrequency a_db a_deg\n1 2 x\n",
])
def test_garbled_loop_table_fails(tmp_path, text):
    print("regulator: a garbled loop table must fail")
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(SheetError):
        read_loop_table(path)


def test_seed_list():
    assert seed_list("1-10") == list(range(1, 11))
    assert seed_list("3,1") == [3, 1]
