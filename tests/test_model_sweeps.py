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


# the thd bench beside the model

def write_bench(folder, corner, r0="-46.3314", r1="-44.8065"):
    path = folder / "spec" / "thd" / corner / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"thd_r0_dbc = {r0}\nthd_r1_dbc = {r1}\n")


def test_bench_thd_from_one_or_several_folders(tmp_path):
    for corner in sweeps.CORNERS:
        write_bench(tmp_path / "whole", corner)
    figures, sources = sweeps.bench_thd([tmp_path / "whole"])
    assert figures["ss_cold"] == {0: -46.3314, 1: -44.8065}
    assert sources["tt"] == tmp_path / "whole"
    for corner in sweeps.CORNERS:
        write_bench(tmp_path / f"thd_{corner}", corner, r1="-43.4214")
    figures, sources = sweeps.bench_thd([tmp_path / f"thd_{corner}" for corner in sweeps.CORNERS])
    assert figures["ff_cold"][1] == -43.4214
    assert sources["ss_hot"] == tmp_path / "thd_ss_hot"


def test_bench_thd_missing_twice_or_garbled_fails(tmp_path):
    for corner in sweeps.CORNERS[:3]:
        write_bench(tmp_path / "a", corner)
    with pytest.raises(MeasureError, match="ff_cold"):
        sweeps.bench_thd([tmp_path / "a"])
    with pytest.raises(MeasureError):
        sweeps.bench_thd([tmp_path / "none"])
    write_bench(tmp_path / "b", "ff_cold")
    write_bench(tmp_path / "b", "tt")
    with pytest.raises(MeasureError, match="both"):
        sweeps.bench_thd([tmp_path / "a", tmp_path / "b"])
    write_bench(tmp_path / "c", "ff_cold", r1="nan")
    with pytest.raises(MeasureError):
        sweeps.bench_thd([tmp_path / "a", tmp_path / "c"])
    (tmp_path / "c" / "spec" / "thd" / "ff_cold" / "post.log").write_text("thd_r0_dbc = -47.1\n")
    with pytest.raises(MeasureError):
        sweeps.bench_thd([tmp_path / "a", tmp_path / "c"])


def test_comparison_gap_sign_and_limit():
    results = {(corner, rng, sweeps.BENCH_MV): (-50.0, 0.1) for corner in sweeps.CORNERS for rng in (0, 1)}
    bench = {corner: {0: -48.0, 1: -46.5} for corner in sweeps.CORNERS}
    bench["ss_hot"] = {0: -53.5, 1: -50.0}
    results[("tt", 1, sweeps.BENCH_MV)] = MeasureError("vvp failed")
    table, outside = sweeps.comparison(results, bench)
    assert "| tt | 0 | -50.0 | -48.0 | -2.0 |" in table
    assert "| ss_hot | 0 | -50.0 | -53.5 | +3.5 |" in table
    assert outside == ["tt, range 1: the model's run failed", "ss_hot, range 0: +3.5 dB",
                       "ss_cold, range 1: -3.5 dB", "ff_cold, range 1: -3.5 dB"]


def test_comparison_prints_no_negative_zero():
    results = {(corner, rng, sweeps.BENCH_MV): (-43.45, 0.1) for corner in sweeps.CORNERS for rng in (0, 1)}
    bench = {corner: {0: -43.42, 1: -43.42} for corner in sweeps.CORNERS}
    table, outside = sweeps.comparison(results, bench)
    assert "| ff_cold | 1 | -43.5 | -43.4 | +0.0 |" in table
    assert outside == []
