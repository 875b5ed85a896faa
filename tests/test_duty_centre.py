"""Error terms of the nominal die's duty"""

import numpy as np
import pytest

from riolock.bench_buffer import BufferError
from riolock.duty_centre import error_terms

VDD = 0.7
PERIOD = 400e-12
EDGE = 20e-12


def clock(time, high, delay=0.0, rise=EDGE, fall=EDGE):
    """Trapezoid clock of the given high time at vdd/2, its rising edge centred at delay."""
    phase = np.mod(time - delay + rise / 2, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high - (rise - fall) / 2) / fall, 0, 1)
    return VDD * (up - down)


def terms_for(duty, skew=0.0, offset=0.0):
    time = np.arange(0, 30 * PERIOD, 0.25e-12)
    high = duty * PERIOD
    out = clock(time, high)
    outb = clock(time, PERIOD - high + skew, high)
    return error_terms(time, out, outb, out + offset, outb, VDD)


def test_ideal_complement_gives_no_terms():
    print("error terms: ideal complement at 50 %")
    terms = terms_for(0.5)
    assert terms["duty"] == pytest.approx(50.0, abs=0.01)
    for key in ("offset", "skew", "shape"):
        assert terms[key] == pytest.approx(0.0, abs=0.01)


def test_terms_add_up_to_the_duty():
    print("error terms: skewed complement with the averages taken as they are")
    skew = 2e-12
    terms = terms_for(0.49, skew=skew)
    assert terms["skew"] == pytest.approx(skew / PERIOD * 50, abs=0.01)
    assert terms["offset"] == pytest.approx((0.49 - (0.51 + skew / PERIOD)) * 50, abs=0.01)
    assert terms["sum"] == pytest.approx(terms["duty"], abs=0.01)


def test_offset_of_the_averages_is_its_own_term():
    print("error terms: a detector offset on the averages")
    terms = terms_for(0.5, offset=-2e-3)
    assert terms["offset"] == pytest.approx(-2e-3 / VDD * 50, abs=0.01)
    assert terms["sum"] - terms["duty"] == pytest.approx(-2e-3 / VDD * 50, abs=0.01)


def test_short_run_is_refused():
    print("error terms: too few cycles")
    time = np.arange(0, 5 * PERIOD, 1e-12)
    out = clock(time, PERIOD / 2)
    with pytest.raises(BufferError):
        error_terms(time, out, VDD - out, out, VDD - out, VDD)
