import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock_record  # noqa: E402
import lock_run  # noqa: E402
import measure  # noqa: E402


def digital(time, edges, high=1.2):
    """A 0/high waveform that toggles at each of edges."""
    level = np.zeros_like(time)
    for edge in edges:
        level = np.where(time >= edge, high - level, level)
    return level


def waveforms(code_before, code_after, done_at, fail_end=False, vddd=1.2):
    time = np.linspace(0.0, 200e-6, 20001)
    vectors = {"v(done_d)": digital(time, [done_at], vddd) if done_at else np.zeros_like(time),
               "v(fail_d)": np.full(time.shape, vddd if fail_end else 0.0),
               "v(xdut.tune)": np.zeros_like(time)}
    for bit in range(6):
        before, after = code_before >> bit & 1, code_after >> bit & 1
        column = np.full(time.shape, vddd * before)
        if done_at:
            column[time >= done_at] = vddd * after
        vectors[f"v(c{bit}_d)"] = column
    return time, vectors


def test_locks_reads_the_code_after_done():
    time, vectors = waveforms(28, 27, 120e-6)
    found, failed = lock_run.locks(time, vectors, 1.2)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(120e-6, abs=2e-8)
    assert found[0][1] == 27
    assert not failed


def test_locks_counts_each_lock_and_reads_fail():
    time, vectors = waveforms(5, 6, 50e-6, fail_end=True)
    vectors["v(done_d)"] = digital(time, [50e-6, 90e-6, 150e-6])
    found, failed = lock_run.locks(time, vectors, 1.2)
    assert [moment for moment, _ in found] == pytest.approx([50e-6, 150e-6], abs=2e-8)
    assert failed


def test_locks_without_done_finds_none():
    time, vectors = waveforms(12, 12, None)
    assert lock_run.locks(time, vectors, 1.2) == ([], False)


def test_locks_fails_when_the_run_ends_at_done():
    time, vectors = waveforms(28, 27, 199.8e-6)
    with pytest.raises(measure.MeasureError, match="ends within"):
        lock_run.locks(time, vectors, 1.2)


def test_locks_fails_on_a_missing_code_bit():
    time, vectors = waveforms(28, 27, 120e-6)
    del vectors["v(c3_d)"]
    with pytest.raises(measure.MeasureError, match="c3_d"):
        lock_run.locks(time, vectors, 1.2)


def test_tune_while_off_takes_the_highest_inside_the_windows():
    time = np.linspace(0.0, 100e-6, 10001)
    tune = np.where((time > 30e-6) & (time < 31e-6), 0.4, 0.01)
    tune = np.where(time > 70e-6, 3.3, tune)
    vectors = {"v(xdut.tune)": tune}
    assert lock_run.tune_while_off(time, vectors, [(0, 40)]) == pytest.approx(0.4)
    assert lock_run.tune_while_off(time, vectors, [(50, 60), (0, 20)]) == pytest.approx(0.01)
    assert lock_run.tune_while_off(time, vectors, [(0, 20), (65, 80)]) == pytest.approx(3.3)
    with pytest.raises(measure.MeasureError, match="no samples"):
        lock_run.tune_while_off(time, vectors, [(150, 160)])


def test_carrier_error_known_answer_and_sign():
    frequency = np.geomspace(0.5e6, 5e6, 801)
    for f0, rng, expected in ((2.55e6, 1, +2.0), (1.225e6, 0, -2.0)):
        s = 1j * frequency / f0
        tank = (s / 3.5) / (s * s + s / 3.5 + 1)
        found, error = lock_run.carrier_error(frequency, tank, rng)
        assert found == pytest.approx(f0, rel=1e-4)
        assert error == pytest.approx(expected, abs=0.01)


def test_range_at_follows_the_case():
    case = {"range": [(0, 1), (200, 0)]}
    assert lock_run.range_at(case, 150.0) == 1
    assert lock_run.range_at(case, 250.0) == 0


def test_every_ci_case_stops_after_one_search():
    for name in lock_run.CI_CASES:
        assert len(lock_run.CASES[name]["range"]) == 1


# record

def write_log(folder, bench, corner, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(text)


def test_figures_of_reads_signoff_line(tmp_path):
    write_log(tmp_path, "lock_r1", "tt", "lock_r1 tt: fail_r1=0, locks_r1=1, lock_time_r1_us=121.5, code_r1=27, "
              "lock_error_r1_pct=0.42\nNot a sign-off.\n")
    found, reason = lock_record.figures_of(tmp_path, "lock_r1", "tt")
    assert reason is None
    assert found["code_r1"] == 27
    assert found["lock_error_r1_pct"] == pytest.approx(0.42)


def test_figures_of_gives_the_reason_of_a_failed_run(tmp_path):
    write_log(tmp_path, "lock_r0", "ss_hot", "lock_r0 ss_hot: the command of bench lock_r0 exited with 1\n")
    found, reason = lock_record.figures_of(tmp_path, "lock_r0", "ss_hot")
    assert found is None
    assert "exited with 1" in reason
    found, reason = lock_record.figures_of(tmp_path / "nothing", "lock_r0", "ss_hot")
    assert found is None and "no log" in reason


def test_figures_of_fails_on_garbled_figures(tmp_path):
    write_log(tmp_path, "lock_r0", "tt", "lock_r0 tt: fail_r0=zero, code_r0=3\n")
    found, reason = lock_record.figures_of(tmp_path, "lock_r0", "tt")
    assert found is None and "garbled" in reason


def test_replace_section_needs_both_markers():
    text = "a\n<!-- lock-corners begin -->\nold\n<!-- lock-corners end -->\nb\n"
    assert lock_record.replace_section(text, "lock-corners", "new") == (
        "a\n<!-- lock-corners begin -->\nnew\n<!-- lock-corners end -->\nb\n")
    with pytest.raises(lock_record.RecordError):
        lock_record.replace_section("a\nb\n", "lock-corners", "new")


def test_supply_currents_split_at_done():
    time = np.linspace(0.0, 100e-6, 100001)
    current = np.where(time < 80e-6, 0.95e-3, 0.8e-3)
    vectors = {"i(vdd)": -current}
    figures = lock_run.supply_currents(time, vectors, 80e-6)
    assert figures["idd_tune_ua"] == pytest.approx(950.0)
    assert figures["idd_locked_ua"] == pytest.approx(800.0)
    with pytest.raises(measure.MeasureError):
        lock_run.supply_currents(time, vectors, 99.8e-6)
