"""PFD window reading"""

import pytest

from riolock.pfd_window import window


def case(lag, up, dn, wide):
    return {"lag": lag * 1e-12, "up": up * 1e-12, "dn": dn * 1e-12, "charge": 0.0, "wide": wide}


def test_window_brackets_each_side():
    print("window: synthetic sweep, up flags above 34 ps and dn above 36 ps of difference")
    cases = [case(0, 38, 43, 0), case(30, 66, 37, 0), case(36, 72, 37, 1),
             case(-30, 35, 72, 1), case(-26, 35, 66, 0)]
    sides = window(cases)
    assert sides["up"] == pytest.approx((29e-12, 35e-12), abs=1e-15)
    assert sides["dn"] == pytest.approx((31e-12, 37e-12), abs=1e-15)


def test_window_not_bracketed_fails():
    print("window: a side with no clear case gives no window")
    cases = [case(0, 38, 43, 0), case(40, 76, 37, 1), case(-40, 35, 82, 1)]
    sides = window(cases)
    assert sides["up"] is None and sides["dn"] is None


def test_seed_sweep_names_the_extremes(monkeypatch, capsys):
    print("window: two seeds, the summary names the shortest and longest reset delay")
    from riolock import pfd_window
    readings = {1: (33e-12, 1.02, True), 2: (31e-12, 1.01, True)}
    monkeypatch.setattr(pfd_window, "measure", lambda args, seed: readings[seed])
    assert pfd_window.main(["--vctrl", "0.4", "--seed", "1", "2"]) == 0
    assert "31.0 ps (seed 2) to 33.0 ps (seed 1), lowest peak 1.010" in capsys.readouterr().out
    readings[2] = (31e-12, 1.01, False)
    assert pfd_window.main(["--vctrl", "0.4", "--seed", "1", "2"]) == 1
