"""Block run helpers"""

import numpy as np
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


def block_result(charge_fc):
    volts = np.linspace(0.1, 0.65, 276)
    sweep = {"vctrl": volts, "up": 100e-6 * volts, "down": 90e-6 * volts,
             "vmid": 0.40, "vlow": 0.32, "vhigh": 0.48}
    table_vctrl = [0.29, 0.30, 0.40, 0.41, 0.52, 0.53]
    return {
        "vdd": 0.7, "pump": sweep, "span": (0.27, 0.55), "points": [0.298, 0.41, 0.522],
        "table": (table_vctrl, [[1e9 * (1 + 10 * (v - 0.29)) for v in table_vctrl]]),
        "hreg": ([], [-2e9]), "filter": {"r": 1e3, "c1": 32e-12, "c2": 320e-15},
        "pfd_reset": 44e-12, "wide_threshold": 60e-12, "reg_fall_rate": 11e6,
        "figures": {"pfd_charge_fc": charge_fc, "pfd_gain_up_ua": 45.1, "pfd_gain_dn_ua": 40.59},
    }


@pytest.mark.parametrize("charge_fc, side, scale", [(-0.55, "up", 45.1 / 41.0), (0.3, "dn", 40.59 / 36.9)])
def test_fit_params_takes_the_moving_side_at_the_pfd_point(charge_fc, side, scale):
    params = blocks.fit_params(block_result(charge_fc), "tt")
    assert params.pump_gain_side == side
    assert params.pump_gain_scale == pytest.approx(scale, rel=1e-6)
    print(f"zero-lag charge {charge_fc:+.2f} fC: {side} side, scale {params.pump_gain_scale:.4f}")


# Static phase error

def test_pfd_offset_balances_the_charge_at_zero_lag():
    figures = {"pfd_charge_fc": -0.526, "pfd_gain_up_ua": 52.6, "pfd_gain_dn_ua": 40.0}
    assert blocks.pfd_offset(figures) == pytest.approx(10e-12, rel=1e-9)
    figures["pfd_charge_fc"] = 0.4
    assert blocks.pfd_offset(figures) == pytest.approx(-10e-12, rel=1e-9)
    figures["pfd_gain_dn_ua"] = 0.0
    with pytest.raises(blocks.BlockError, match="gain"):
        blocks.pfd_offset(figures)
    print("static offset: net dn charge needs a lagging divider, net up charge a leading one")


def test_static_error_refuses_a_gain_of_zero():
    assert blocks.static_error(-0.5e-15, 50e-6) == pytest.approx(10e-12)
    with pytest.raises(blocks.BlockError, match="gain"):
        blocks.static_error(-0.5e-15, 0.0)
    print("static error: 10 ps at 50 uA, refused at no gain")
