"""Blocks bench prints of the regulator by device"""

import numpy as np

from riolock import bench_blocks, blocks, noise


class Point:
    vctrl = 0.3405

    def __str__(self):
        return "N = 6, band 7, vctrl 0.3405 V"


def found(devices):
    spectrum = noise.Spectrum(np.array([1e6, 1e7, 1e8]), np.full(3, 1e-17), {}, devices)
    worst = object()
    return {"estimates": [object(), worst], "worst": worst, "points": [None, Point()],
            "standins": [None, (0.02, 40.0)], "regulated": [None, spectrum]}


def test_regulator_parts_print_each_group(tmp_path, monkeypatch, capsys):
    devices = {"n.xreg.nina[1]": np.full(3, 3e-18), "n.xreg.nina[2]": np.full(3, 3e-18),
               "n.xreg.nlda3[1]": np.full(3, 4e-18), "n.xbias.noff": np.full(3, 1e-30), "nload": np.full(3, 1e-20)}
    paths = [("xreg.nldb3", 0.88 + 0j), ("xreg.nlda3", -0.87 + 0j), ("xbias.noff", 1e-9 + 0j)]
    monkeypatch.setattr(blocks, "supply_paths", lambda *args, **kwargs: (paths, 0.01 + 1e-9 + 0j))
    bench_blocks.regulator_parts(found(devices), tmp_path, "", "", 0.735)
    out = capsys.readouterr().out
    assert "xreg.nina 60.00 %" in out and "xreg.nlda3 40.00 %" in out
    assert "1 more groups" in out and "nload" in out and "xbias.noff 0" not in out
    assert "|vreg/vdd| 0.01000 at 100 MHz" in out and "xreg.nldb3 0.88000 at +0.0 deg" in out
    assert "xreg.nlda3 0.87000 at +180.0 deg" in out
    print(out)


def test_failed_reads_print_failed_not_zero(tmp_path, monkeypatch, capsys):
    def stopped(*args, **kwargs):
        raise blocks.BlockError("ngspice failed on supply_paths.sp")

    monkeypatch.setattr(blocks, "supply_paths", stopped)
    bench_blocks.regulator_parts(found({}), tmp_path, "", "", 0.735)
    out = capsys.readouterr().out
    assert "regulator noise by device: failed: the noise run holds no device" in out
    assert "supply path by device: failed: ngspice failed" in out
    assert " 0.00 %" not in out
    print(out)


def test_missing_worst_point_prints_failed(tmp_path, capsys):
    bench_blocks.regulator_parts({"estimates": []}, tmp_path, "", "", 0.735)
    out = capsys.readouterr().out
    assert out.count("failed: no worst point") == 2
    print(out)
