"""Known-answer tests of benches/model_sweeps.py, the readers of the model's THD and tuning records."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_sweeps as sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_record(path, carrier, amplitudes, step=1e-9):
    """Ten periods of a tone and its harmonics, as the THD bench writes them."""
    time = 20e-6 + np.arange(int(round(10 / carrier / step)) + 1) * step
    vout = 1.65 + sum(amplitude * np.sin(2 * math.pi * (order + 1) * carrier * time)
                      for order, amplitude in enumerate(amplitudes))
    path.write_text("time vout\n" + "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, vout)) + "\n")


def test_thd_known_answer(tmp_path):
    path = tmp_path / "thd.txt"
    write_record(path, 1.25e6, [0.1, 0.001])
    thd, fundamental = sweeps.thd_of(path, 1.25e6)
    assert thd == pytest.approx(-40.0, abs=0.05)
    assert fundamental == pytest.approx(0.1, rel=1e-3)


def test_thd_factor_of_two(tmp_path):
    path = tmp_path / "thd.txt"
    write_record(path, 2.5e6, [0.1, 0.002])
    assert sweeps.thd_of(path, 2.5e6)[0] == pytest.approx(-33.98, abs=0.05)


def test_thd_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "thd.txt"
    path.write_text("time vt\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasureError):
        sweeps.thd_of(path, 1.25e6)
    with pytest.raises(MeasureError):
        sweeps.thd_of(tmp_path / "none.txt", 1.25e6)


def write_tuning(path, f0_of_code, rows=None):
    lines = ["range code itune f0 q"]
    for rng in (0, 1):
        for code in range(sweeps.CODES):
            itune = 5e-6 * 10 ** (code / 63)
            lines.append(f"{rng} {code} {itune:.6e} {f0_of_code(rng, code):.6e} 3.5")
    path.write_text("\n".join(lines[:rows]) + "\n")


def curve(rng, code):
    return (0.5e6 + 0.03e6 * code) * (1 + rng)


def test_tuning_reader_and_locking_code(tmp_path):
    path = tmp_path / "tuning.txt"
    write_tuning(path, curve)
    curves = sweeps.read_tuning(path)
    # 0.5 MHz + 30 kHz per code reaches 1.25 MHz at code 25 in range 0, and 2.5 MHz at code 25 in range 1
    assert sweeps.locking_code(curves[0], 1.25e6) == 25
    assert sweeps.locking_code(curves[1], 2.5e6) == 25
    assert sweeps.locking_code(curves[0], 10e6) is None


def test_tuning_reader_short_or_negative_fails(tmp_path):
    path = tmp_path / "tuning.txt"
    write_tuning(path, curve, rows=100)
    with pytest.raises(MeasureError):
        sweeps.read_tuning(path)
    write_tuning(path, lambda rng, code: -curve(rng, code))
    with pytest.raises(MeasureError):
        sweeps.read_tuning(path)


def test_tuning_table_lists_a_carrier_out_of_span(tmp_path):
    path = tmp_path / "tuning.txt"
    write_tuning(path, curve)
    good = sweeps.read_tuning(path)
    write_tuning(path, lambda rng, code: 3e6 + code)
    high = sweeps.read_tuning(path)
    curves = {"tt": good, "ss_hot": high, "ss_cold": good, "ff_cold": MeasureError("no run")}
    _, _, failures = sweeps.tuning_tables(curves)
    assert any(line.startswith("ss_hot, range 0") for line in failures)
    assert any(line.startswith("ff_cold") for line in failures)
    assert not any(line.startswith("tt") for line in failures)


def test_thd_table_keeps_failed_runs():
    results = {(corner, rng, mv): (-50.0, 0.1) for corner in sweeps.CORNERS for rng in (0, 1)
               for mv in sweeps.AMPLITUDES_MV}
    results[("ss_hot", 1, 300)] = MeasureError("vvp failed")
    table, failures = sweeps.thd_table(results)
    assert "failed" in table
    assert failures == ["ss_hot, range 1, 300 mV: vvp failed"]
