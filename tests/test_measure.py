"""Known-answer tests of benches/measure.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

F0 = 2.5e6


def band_pass(frequency, f0=F0, quality=3.5, gain=1.0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return gain * (s * w0 / quality) / (s * s + s * w0 / quality + w0 * w0)


def sweep(start=2e5, stop=3e7, points=2000):
    return np.geomspace(start, stop, points)


def write_ac(path, frequency, vectors):
    names = ["frequency"] + [name for name in vectors for _ in (0, 1)]
    rows = [frequency]
    for values in vectors.values():
        rows += [values.real, values.imag]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(rows).T]
    path.write_text("\n".join(lines) + "\n")


def write_tran(path, time, vectors):
    names = ["time", *vectors]
    rows = np.array([time, *vectors.values()]).T
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")


# reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "none.txt")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 1\n1e-9 x.5\n2e-9 1\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(out)\n0 1\n1e-9\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time v(out)\n0 1\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.read_table(path)


def test_ac_without_imaginary_part_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(out) v(t)\n1 1 0\n2 1 0\n3 1 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(path)


def test_absent_vector_fails():
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.vector({"v(out)": np.zeros(3)}, "v(t)")


# frequency response

@pytest.mark.parametrize("f0", [1.25e6, 2.5e6])
def test_zero_phase_known_answer(f0):
    frequency = sweep()
    assert measure.zero_phase(frequency, band_pass(frequency, f0)) == pytest.approx(f0, rel=1e-3)


def test_zero_phase_needs_a_crossing():
    frequency = sweep(3e6, 3e7)
    with pytest.raises(measure.MeasureError, match="phase"):
        measure.zero_phase(frequency, band_pass(frequency))


def test_zero_phase_of_inverted_response_is_not_f0():
    frequency = sweep()
    with pytest.raises(measure.MeasureError):
        measure.zero_phase(frequency, -band_pass(frequency))


@pytest.mark.parametrize("quality", [2.5, 3.5, 7.0])
def test_band_known_q(quality):
    frequency = sweep()
    peak, low, high, found = measure.band(frequency, band_pass(frequency, quality=quality))
    assert found == pytest.approx(quality, rel=5e-3)
    assert peak == pytest.approx(0.0, abs=1e-3)
    assert math.sqrt(low * high) == pytest.approx(F0, rel=1e-3)


def test_band_unbracketed_fails():
    frequency = sweep(2.4e6, 2.6e6, 200)
    with pytest.raises(measure.MeasureError, match="band"):
        measure.band(frequency, band_pass(frequency))


def test_gain_factor_of_two():
    frequency = sweep()
    assert measure.gain_db(frequency, band_pass(frequency, gain=2.0), F0) == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert measure.gain_db(frequency, band_pass(frequency, gain=0.5), F0) == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_gain_outside_sweep_fails():
    frequency = sweep(3e6, 3e7)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.gain_db(frequency, band_pass(frequency), F0)


# waveforms

def test_tone_amplitudes_of_two_tones():
    time = np.linspace(0, 20e-6, 20001)
    values = 1.65 + 0.05 * np.sin(2 * math.pi * F0 * time) + 0.1 * np.sin(2 * math.pi * F0 / 2 * time + 0.3)
    assert measure.tone(time, values, F0, 10e-6, 16) == pytest.approx(0.05, rel=1e-3)
    assert measure.tone(time, values, F0 / 2, 10e-6, 8) == pytest.approx(0.1, rel=1e-3)


def test_tone_window_outside_run_fails():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.tone(time, np.sin(2 * math.pi * F0 * time), F0, 4e-6, 16)


@pytest.mark.parametrize("share, expected", [(0.01, -40.0), (0.02, -33.98), (0.001, -60.0)])
def test_thd_known_answer(share, expected):
    time = np.linspace(0, 8e-6, 40001)
    values = 0.1 * np.sin(2 * math.pi * F0 * time) + share * 0.1 * np.sin(2 * 2 * math.pi * F0 * time)
    assert measure.thd_dbc(time, values, F0, 4e-6, 10) == pytest.approx(expected, abs=0.05)


def test_thd_sums_harmonics():
    time = np.linspace(0, 8e-6, 40001)
    values = (np.sin(2 * math.pi * F0 * time) + 0.01 * np.sin(2 * 2 * math.pi * F0 * time)
              + 0.01 * np.cos(3 * 2 * math.pi * F0 * time))
    assert measure.thd_dbc(time, values, F0, 4e-6, 10) == pytest.approx(20 * math.log10(0.01 * math.sqrt(2)), abs=0.05)


def ringing(decay, early=0.1):
    time = np.linspace(0, 51e-6, 51001)
    after = time >= measure.STEP_TIME
    values = np.where(after, early * np.exp(-(time - measure.STEP_TIME) / decay) * np.cos(2 * math.pi * F0 * time), 0.0)
    return time, 1.65 + values


def test_ring_decay_known_answer():
    time, values = ringing(20e-6)
    expected = 20 * math.log10(math.exp(-40e-6 / 20e-6))
    assert measure.ring_decay_db(time, values, measure.STEP_TIME) == pytest.approx(expected, abs=0.3)


def test_ring_growing_is_positive():
    time, values = ringing(-40e-6, early=0.05)
    assert measure.ring_decay_db(time, values, measure.STEP_TIME) > 0


def test_ring_without_early_ringing_fails():
    time, values = ringing(1e-6, early=0.005)
    with pytest.raises(measure.MeasureError, match="did not ring"):
        measure.ring_decay_db(time, values, measure.STEP_TIME)


def test_average_sign():
    time = np.linspace(0, 10e-6, 101)
    assert measure.average(time, -1e-3 * np.ones_like(time), 5e-6, 10e-6) == pytest.approx(-1e-3)


def test_settle_time_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    values = 1.0 - np.exp(-time / 1e-6)
    assert measure.settle_time(time, values, 1.0, 0.1, 0.0) == pytest.approx(1e-6 * math.log(10), rel=1e-2)


def test_settle_time_never():
    time = np.linspace(0, 10e-6, 101)
    assert measure.settle_time(time, np.zeros_like(time), 1.0, 0.1, 0.0) == math.inf


# worst of unequal values

def test_larger_shift_both_orders():
    assert measure.larger_shift(100.0, [102.0, 97.0]) == pytest.approx(-3.0)
    assert measure.larger_shift(100.0, [97.0, 102.0]) == pytest.approx(-3.0)
    assert measure.larger_shift(100.0, [104.0, 97.0]) == pytest.approx(4.0)
    assert measure.larger_shift(100.0, [97.0, 104.0]) == pytest.approx(4.0)


def test_larger_shift_needs_reference():
    with pytest.raises(measure.MeasureError):
        measure.larger_shift(0.0, [1.0])


def test_least_margin_both_orders():
    assert measure.least_margin(["a", "b"], [0.3, 0.1]) == (pytest.approx(100.0), "b")
    assert measure.least_margin(["b", "a"], [0.1, 0.3]) == (pytest.approx(100.0), "b")
    assert measure.least_margin(["a", "b"], [0.2, -0.05]) == (pytest.approx(-50.0), "b")


def test_least_margin_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.least_margin([], [])


def test_noise_of_white_density():
    frequency = sweep()
    response = band_pass(frequency)
    density = 10e-9 * np.ones_like(frequency)
    _, low, high, _ = measure.band(frequency, response)
    assert measure.noise_uvrms(frequency, density, response, F0) == pytest.approx(10e-9 * math.sqrt(high - low) * 1e6, rel=1e-2)
    doubled = measure.noise_uvrms(frequency, density, 0.5 * response, F0)
    assert doubled == pytest.approx(2 * 10e-9 * math.sqrt(high - low) * 1e6, rel=1e-2)


def test_series_resistance_known_answer():
    frequency = sweep(1e5, 1e7)
    impedance = -150.0 + 2j * math.pi * frequency * 0.73e-3
    real, inductance = measure.series_resistance(frequency, impedance, F0)
    assert real == pytest.approx(-150.0, rel=1e-6)
    assert inductance == pytest.approx(0.73e-3, rel=1e-6)


# benches end to end

def ac_folder(tmp_path, f0_r0=1.25e6, f0_r1=2.5e6, quality=3.5):
    frequency = sweep(1e5, 2e7, 4000)
    for rng, f0 in (("r0", f0_r0), ("r1", f0_r1)):
        response = band_pass(frequency, f0, quality)
        write_ac(tmp_path / f"ac_{rng}.txt", frequency, {"v(out)": response, "v(xdut.t)": response})
    return tmp_path


def test_bench_ac_known_answer(tmp_path):
    figures = measure.bench_ac(ac_folder(tmp_path))
    assert figures["q_r0"] == pytest.approx(3.5, rel=5e-3)
    assert figures["q_r1"] == pytest.approx(3.5, rel=5e-3)
    assert figures["gain_r1_db"] == pytest.approx(0.0, abs=1e-3)


def test_bench_ac_unplaced_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="0.5%"):
        measure.bench_ac(ac_folder(tmp_path, f0_r1=2.55e6))


def test_bench_ac_missing_file_fails(tmp_path):
    ac_folder(tmp_path)
    (tmp_path / "ac_r0.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_ac(tmp_path)


def test_bench_main_known_answer(tmp_path):
    for rng, carrier in measure.CARRIER.items():
        time = np.linspace(0, 40e-6, 80001)
        source = 1.65 + 0.05 * np.sin(2 * math.pi * carrier * time) + 0.05 * np.sin(math.pi * carrier * time)
        out = 1.65 + 0.045 * np.sin(2 * math.pi * carrier * time) + 0.0125 * np.sin(math.pi * carrier * time)
        write_tran(tmp_path / f"main_{rng}.txt", time, {"v(out)": out, "v(vin_src)": source})
    figures = measure.bench_main(tmp_path)
    assert figures["carrier_r1_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    assert figures["reject_r0_db"] == pytest.approx(20 * math.log10(0.9 / 0.25), abs=1e-3)


def test_main_cli_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "ac"]) == 1
    assert measure.main(["measure.py", "nobench"]) == 2


def test_main_cli_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(ac_folder(tmp_path)))
    assert measure.main(["measure.py", "ac"]) == 0
    assert "q_r1 = 3.5" in capsys.readouterr().out


# loop gain and start-up

def two_pole_loop(frequency, dc=1000.0, first=1e4, second=60e6):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phase_margin_known_answer():
    frequency = np.geomspace(10, 2e9, 4000)
    unity, margin = measure.phase_margin(frequency, two_pole_loop(frequency))
    # unity near dc*first for a dominant pole; the margin follows from the second pole there
    expected_unity = 1e7 / math.sqrt(1 + (1e7 / 60e6) ** 2)
    assert unity == pytest.approx(expected_unity, rel=2e-2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 60e6)), abs=0.5)


def test_phase_margin_lower_second_pole_is_worse():
    frequency = np.geomspace(10, 2e9, 4000)
    _, wide = measure.phase_margin(frequency, two_pole_loop(frequency, second=60e6))
    _, narrow = measure.phase_margin(frequency, two_pole_loop(frequency, second=5e6))
    assert narrow < wide - 20


def test_phase_margin_inverted_loop_fails():
    frequency = np.geomspace(10, 2e9, 400)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin(frequency, -two_pole_loop(frequency))


def test_phase_margin_without_crossing_fails():
    frequency = np.geomspace(10, 1e5, 400)
    with pytest.raises(measure.MeasureError, match="never"):
        measure.phase_margin(frequency, two_pole_loop(frequency))


def test_start_time_settles_and_times_out():
    time = np.linspace(0, 60e-6, 6001)
    deviation = np.where(time < 15e-6, 0.5, 0.0)
    assert measure.start_time_us(time, deviation, 0.01, 10e-6) == pytest.approx(5.0, abs=0.02)
    stuck = np.full_like(time, 0.5)
    assert measure.start_time_us(time, stuck, 0.01, 10e-6) == pytest.approx(51.0)


def test_bench_startup_catches_a_dead_bias(tmp_path):
    time = np.linspace(0, 80e-6, 8001)
    write_tran(tmp_path / "startup_forced.txt", time[time <= 40e-6],
               {"i(vcbn)": np.full(4001, -10e-6), "i(vbiasdd)": np.full(4001, 70e-6), "i(vitune)": np.full(4001, 16e-6)})
    for case, event in measure.START_EVENTS.items():
        settled = np.where(time > event + 2e-6, 0.0, 0.2)
        columns = {"v(t)": 1.65 + settled, "v(vref)": np.full_like(time, 1.65)}
        if case in ("ramp1u", "ramp1ms", "en"):
            columns["i(vcbn)"] = np.full_like(time, -10e-6) if case != "en" else np.zeros_like(time)
        if case == "en":
            columns |= {"i(vbiasdd)": np.full_like(time, 16e-6), "i(vitune)": np.full_like(time, 16e-6)}
        stop = 1.05e-3 if case == "ramp1ms" else 80e-6
        grid = np.linspace(0, stop, 8001)
        write_tran(tmp_path / f"startup_{case}.txt", grid,
                   {name: np.interp(grid, time, values) if len(values) == len(time) else values for name, values in columns.items()})
    figures = measure.bench_startup(tmp_path)
    assert figures["bias_start_ramp1u_us"] == 0.0
    assert figures["bias_start_en_us"] > 20
    assert figures["bias_start_us"] == figures["bias_start_en_us"]


def test_bench_startup_with_a_dead_forced_start_reads_past_the_window(tmp_path):
    time = np.linspace(0, 80e-6, 8001)
    write_tran(tmp_path / "startup_forced.txt", time[time <= 40e-6],
               {"i(vcbn)": np.zeros(4001), "i(vbiasdd)": np.zeros(4001), "i(vitune)": np.zeros(4001)})
    for case in measure.START_EVENTS:
        stop = 1.05e-3 if case == "ramp1ms" else 80e-6
        grid = np.linspace(0, stop, 8001)
        columns = {"v(t)": np.full_like(grid, 1.65), "v(vref)": np.full_like(grid, 1.65)}
        if case in ("ramp1u", "ramp1ms", "en"):
            columns["i(vcbn)"] = np.zeros_like(grid)
        if case == "en":
            columns |= {"i(vbiasdd)": np.zeros_like(grid), "i(vitune)": np.zeros_like(grid)}
        write_tran(tmp_path / f"startup_{case}.txt", grid, columns)
    figures = measure.bench_startup(tmp_path)
    assert figures["bias_start_en_us"] == pytest.approx(71.0)
    assert figures["bias_start_us"] > 20


# command benches

@pytest.mark.parametrize("name, body", [
    ("bad", "v1 a 0 1\nx1 a 0 nosuchcell\n"),
    ("none", None),
])
def test_run_ngspice_fails_on_error_or_missing_deck(tmp_path, name, body):
    if body is not None:
        (tmp_path / f"{name}.sp").write_text(f"* {name}\n{body}.control\nop\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError):
        measure.run_ngspice(tmp_path, name)


def test_run_ngspice_passes_only_the_harmless_error_lines(tmp_path):
    deck = "* echo\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Error: time reversal from 2 to 1 in Icarus Shim VPI!\n.endc\n.end\n"
    (tmp_path / "echo.sp").write_text(deck)
    with pytest.raises(measure.MeasureError, match="time reversal"):
        measure.run_ngspice(tmp_path, "echo")
    measure.run_ngspice(tmp_path, "echo", harmless=r"time reversal .* in Icarus Shim VPI")
    (tmp_path / "other.sp").write_text(deck.replace("time reversal", "singular matrix"))
    with pytest.raises(measure.MeasureError, match="singular"):
        measure.run_ngspice(tmp_path, "other", harmless=r"time reversal .* in Icarus Shim VPI")


def test_run_ngspice_passes_a_clean_deck(tmp_path):
    (tmp_path / "good.sp").write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    measure.run_ngspice(tmp_path, "good")
    assert (tmp_path / "good.log").is_file()


def test_fixture_includes_cells_from_the_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.inc").write_text(".include cells/ocobpf.spice\nvdd vdd 0 3.3\n")
    assert measure.fixture(tmp_path).splitlines()[0] == f".include {tmp_path}/cells/ocobpf.spice"


# Rf of the drawn input

def rf_currents(frequency, r_drawn, r_kit, shunt, r_switch=100.0):
    w = 2 * math.pi * frequency
    through = np.full(frequency.shape, 1.0 / (r_drawn + r_switch), dtype=complex)
    # a uniform RC line driven with 1 V at one end and held at 0 V at the other loses about jwC/2
    return {"i(vt)": through, "i(vrt)": np.full(frequency.shape, 1.0 / r_kit, dtype=complex),
            "i(vin)": -(through + 0.5j * w * shunt), "v(xdut.a)": through * r_drawn}


def test_bench_rf_known_answer(tmp_path):
    frequency = np.array([1e5, 2.5e6, 4.9e6])
    write_ac(tmp_path / "rf.txt", frequency, rf_currents(frequency, 40.4e3, 40e3, 150e-15))
    figures = measure.bench_rf(tmp_path)
    assert figures["rf_kohm"] == pytest.approx(40.4)
    assert figures["rf_kit_kohm"] == pytest.approx(40.0)
    assert figures["rf_error_pct"] == pytest.approx(1.0)
    assert figures["c_shunt_ff"] == pytest.approx(150.0)


def test_bench_rf_switch_share(tmp_path):
    frequency = np.array([1e5, 2.5e6, 4.9e6])
    write_ac(tmp_path / "rf.txt", frequency, rf_currents(frequency, 40e3, 40e3, 150e-15, r_switch=400.0))
    figures = measure.bench_rf(tmp_path)
    assert figures["rf_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["switch_pct"] == pytest.approx(1.0)
    write_ac(tmp_path / "rf.txt", frequency, rf_currents(frequency, 40e3, 40e3, 150e-15, r_switch=800.0))
    assert measure.bench_rf(tmp_path)["switch_pct"] == pytest.approx(2.0)


def test_bench_rf_no_drop_across_switch_fails(tmp_path):
    frequency = np.array([1e5, 2.5e6, 4.9e6])
    currents = rf_currents(frequency, 40e3, 40e3, 150e-15)
    currents["v(xdut.a)"] = currents["v(xdut.a)"] * 1.01
    write_ac(tmp_path / "rf.txt", frequency, currents)
    with pytest.raises(measure.MeasureError, match="no drop"):
        measure.bench_rf(tmp_path)


def test_bench_rf_low_drawn_reads_negative(tmp_path):
    frequency = np.array([1e5, 2.5e6, 4.9e6])
    write_ac(tmp_path / "rf.txt", frequency, rf_currents(frequency, 20e3, 40e3, 150e-15))
    assert measure.bench_rf(tmp_path)["rf_error_pct"] == pytest.approx(-50.0)


def test_bench_rf_reversed_current_fails(tmp_path):
    frequency = np.array([1e5, 2.5e6, 4.9e6])
    currents = rf_currents(frequency, 40e3, 40e3, 150e-15)
    currents["i(vt)"] = -currents["i(vt)"]
    write_ac(tmp_path / "rf.txt", frequency, currents)
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.bench_rf(tmp_path)


def test_bench_rf_missing_vector_fails(tmp_path):
    frequency = np.array([1e5, 2.5e6, 4.9e6])
    currents = rf_currents(frequency, 40e3, 40e3, 150e-15)
    del currents["i(vrt)"]
    write_ac(tmp_path / "rf.txt", frequency, currents)
    with pytest.raises(measure.MeasureError):
        measure.bench_rf(tmp_path)


# bias start-up on the bias alone

def write_bias_cases(folder, forced, cases):
    time = np.linspace(0, 40e-6, 4001)
    write_tran(folder / "startup_forced.txt", time, {"i(vcbn)": np.full_like(time, forced)})
    for case, current in cases.items():
        stop = 1.05e-3 if case == "ramp1ms" else 60e-6
        grid = np.linspace(0, stop, 8001)
        write_tran(folder / f"startup_{case}.txt", grid, {"i(vcbn)": current(grid)})


def settles_at(when, level=-10e-6, start=0.0):
    return lambda time: np.where(time < when, start, level)


def test_bias_startup_known_answer(tmp_path):
    write_bias_cases(tmp_path, -10e-6, {"ramp1u": settles_at(4e-6), "ramp1ms": settles_at(1.002e-3),
                                        "en": settles_at(15e-6)})
    figures = measure.bench_bias_startup(tmp_path)
    assert figures["forced_ua"] == pytest.approx(10.0)
    assert figures["start_ramp1u_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["start_ramp1ms_us"] == pytest.approx(2.0, abs=0.3)
    assert figures["start_en_us"] == pytest.approx(5.0, abs=0.02)
    assert figures["start_us"] == figures["start_en_us"]


@pytest.mark.parametrize("first, second", [(3e-6, 12e-6), (12e-6, 3e-6)])
def test_bias_startup_takes_the_worst_in_both_orders(tmp_path, first, second):
    write_bias_cases(tmp_path, -10e-6, {"ramp1u": settles_at(1e-6 + first), "ramp1ms": settles_at(1e-3),
                                        "en": settles_at(10e-6 + second)})
    figures = measure.bench_bias_startup(tmp_path)
    assert figures["start_us"] == pytest.approx(12.0, abs=0.02)


def test_bias_startup_at_twice_the_current_never_starts(tmp_path):
    write_bias_cases(tmp_path, -10e-6, {"ramp1u": settles_at(2e-6, level=-20e-6), "ramp1ms": settles_at(1e-3),
                                        "en": settles_at(11e-6)})
    figures = measure.bench_bias_startup(tmp_path)
    assert figures["start_ramp1u_us"] == pytest.approx(60.0)
    assert figures["start_us"] == pytest.approx(60.0)


def test_bias_startup_of_a_dead_bias_reads_past_the_window(tmp_path):
    write_bias_cases(tmp_path, 0.0, {case: settles_at(0.0, level=0.0) for case in measure.BIAS_EVENTS})
    figures = measure.bench_bias_startup(tmp_path)
    assert figures["start_en_us"] == pytest.approx(51.0)
    assert figures["start_us"] > 20


def test_bias_startup_missing_case_fails(tmp_path):
    write_bias_cases(tmp_path, -10e-6, {"ramp1u": settles_at(2e-6), "ramp1ms": settles_at(1e-3)})
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_bias_startup(tmp_path)


def test_bias_startup_garbled_case_fails(tmp_path):
    write_bias_cases(tmp_path, -10e-6, {"ramp1u": settles_at(2e-6), "ramp1ms": settles_at(1e-3),
                                        "en": settles_at(11e-6)})
    (tmp_path / "startup_en.txt").write_text("time i(vcbn)\n0 1e-5\n1e-6 abc\n2e-6 1e-5\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.bench_bias_startup(tmp_path)


# range ratio of the banks

def write_bank(folder, farads, series=0.0):
    """One AC point per node and range: a capacitor (with an optional series R) driven from 1 V."""
    for (node, rng), value in farads.items():
        frequency = measure.CARRIER[rng] * np.array([0.99, 1.0, 1.01])
        w = 2 * math.pi * frequency
        admittance = 1.0 / (series + 1.0 / (1j * w * value))
        write_ac(folder / f"cbank_{node}_{rng}.txt", frequency,
                 {f"v({node})": np.ones(3, dtype=complex), f"i(v{node})": -admittance})


def test_bench_cbank_known_answer(tmp_path):
    write_bank(tmp_path, {("p", "r0"): 68e-12, ("p", "r1"): 34e-12, ("t", "r0"): 11e-12, ("t", "r1"): 5.5e-12})
    figures = measure.bench_cbank(tmp_path)
    assert figures["c_r0_pf"] == pytest.approx(68.0)
    assert figures["cf_r1_pf"] == pytest.approx(5.5)
    assert figures["c_ratio"] == pytest.approx(2.0)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("c_r1, cf_r1, worst", [(34e-12 / 1.01, 5.5e-12 / 1.02, 2.0),
                                                (34e-12 / 1.02, 5.5e-12 / 1.01, 2.0),
                                                (34e-12 / 0.97, 5.5e-12, 3.0)])
def test_bench_cbank_takes_the_worse_ratio_either_way(tmp_path, c_r1, cf_r1, worst):
    write_bank(tmp_path, {("p", "r0"): 68e-12, ("p", "r1"): c_r1,
                          ("t", "r0"): 11e-12, ("t", "r1"): cf_r1})
    figures = measure.bench_cbank(tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(worst, rel=1e-6)


def test_bench_cbank_unit_left_out_reads_a_ratio_of_one(tmp_path):
    write_bank(tmp_path, {("p", "r0"): 34e-12, ("p", "r1"): 34e-12, ("t", "r0"): 11e-12, ("t", "r1"): 5.5e-12})
    assert measure.bench_cbank(tmp_path)["ratio_error_pct"] == pytest.approx(50.0)


def test_bench_cbank_series_r_lowers_the_capacitance(tmp_path):
    write_bank(tmp_path, {("p", "r0"): 68e-12, ("p", "r1"): 34e-12, ("t", "r0"): 11e-12, ("t", "r1"): 5.5e-12},
               series=1e3)
    figures = measure.bench_cbank(tmp_path)
    assert figures["c_r0_pf"] < 68.0
    assert figures["c_r0_pf"] == pytest.approx(68.0 / (1 + (2 * math.pi * 1.25e6 * 1e3 * 68e-12) ** 2))


def test_bench_cbank_inductive_node_fails(tmp_path):
    write_bank(tmp_path, {("p", "r0"): -68e-12, ("p", "r1"): 34e-12, ("t", "r0"): 11e-12, ("t", "r1"): 5.5e-12})
    with pytest.raises(measure.MeasureError, match="no capacitance"):
        measure.bench_cbank(tmp_path)


def test_bench_cbank_wrong_frequency_or_missing_file_fails(tmp_path):
    write_bank(tmp_path, {("p", "r0"): 68e-12, ("p", "r1"): 34e-12, ("t", "r0"): 11e-12, ("t", "r1"): 5.5e-12})
    (tmp_path / "cbank_t_r1.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_cbank(tmp_path)
    write_ac(tmp_path / "cbank_t_r1.txt", np.array([1.2e6, 1.25e6]), {"v(t)": np.ones(2, dtype=complex),
                                                                     "i(vt)": np.full(2, -1e-4j)})
    with pytest.raises(measure.MeasureError, match="no point at the carrier"):
        measure.bench_cbank(tmp_path)


# the tuning reference at the filter's input

def refwave_vectors(vdd, loaded=(0.97, 0.0), opened=(1.02, 0.0), reference=None):
    """Both blocks' inputs as square waves, each at a share of VDD/60 in amplitude and an offset (V)."""
    time = np.arange(0.0, 2.4e-6, 1e-9)
    reference = vdd / 2 if reference is None else reference
    high = ((time - 0.2e-6) % measure.REFWAVE_PERIOD) < measure.REFWAVE_PERIOD / 2
    sign = np.where(high, 1.0, -1.0)
    vectors = {}
    for node, (share, offset) in (("v(xload.a)", loaded), ("v(xopen.a)", opened)):
        vectors[node] = reference + offset + sign * share * vdd / 60.0
    vectors["v(vref)"] = np.full(time.shape, reference)
    vectors["i(vdd)"] = np.full(time.shape, -40e-6)
    return time, vectors


def test_bench_refwave_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    time, vectors = refwave_vectors(3.3, loaded=(0.95, 0.5e-3), opened=(1.02, -0.2e-3))
    write_tran(tmp_path / "refwave.txt", time, vectors)
    figures = measure.bench_refwave(tmp_path)
    assert figures["amplitude_error_pct"] == pytest.approx(-5.0, abs=0.01)
    assert figures["mean_offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["amplitude_loaded_mv"] == pytest.approx(0.95 * 55.0, abs=0.01)
    assert figures["tune_current_ua"] == pytest.approx(20.0)


def test_bench_refwave_worst_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    time, vectors = refwave_vectors(2.7, loaded=(1.03, -1e-3), opened=(0.92, 0.2e-3))
    write_tran(tmp_path / "refwave.txt", time, vectors)
    figures = measure.bench_refwave(tmp_path)
    assert figures["amplitude_error_pct"] == pytest.approx(-8.0, abs=0.01)
    assert figures["mean_offset_mv"] == pytest.approx(-1.0, abs=0.01)


def test_bench_refwave_half_amplitude(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    time, vectors = refwave_vectors(3.3, loaded=(0.5, 0.0), opened=(0.5, 0.0))
    write_tran(tmp_path / "refwave.txt", time, vectors)
    assert measure.bench_refwave(tmp_path)["amplitude_error_pct"] == pytest.approx(-50.0, abs=0.01)


def test_bench_refwave_upside_down_reads_minus_200(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    time, vectors = refwave_vectors(3.3, loaded=(-1.0, 0.0))
    write_tran(tmp_path / "refwave.txt", time, vectors)
    assert measure.bench_refwave(tmp_path)["amplitude_error_pct"] == pytest.approx(-200.0, abs=0.01)


def test_square_wave_needs_an_amplitude():
    assert measure.square_wave(1.7, 1.6, 1.65, 0.05)[0] == pytest.approx(0.0)
    assert measure.square_wave(1.6, 1.7, 1.65, 0.05)[0] == pytest.approx(-200.0)
    with pytest.raises(measure.MeasureError, match="no square wave"):
        measure.square_wave(float("nan"), 1.6, 1.65, 0.05)
    with pytest.raises(measure.MeasureError, match="no square wave"):
        measure.square_wave(1.7, 1.6, 1.65, 0.0)


def test_bench_refwave_missing_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    time, vectors = refwave_vectors(3.3)
    del vectors["v(xopen.a)"]
    write_tran(tmp_path / "refwave.txt", time, vectors)
    with pytest.raises(measure.MeasureError, match="v\\(xopen.a\\)"):
        measure.bench_refwave(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_VDD"):
        measure.bench_refwave(tmp_path)


# Itune DAC law

def write_law(folder, current, supply=None, name="dac_law.txt"):
    codes = np.arange(len(current))
    rows = [f"{code:.10e} {value:.10e}" for code, value in zip(codes, current)]
    (folder / name).write_text("code current\n" + "\n".join(rows) + "\n")
    if supply is not None:
        write_law(folder, supply, name="dac_supply.txt")


def exponential_law(step=0.035, start=8e-6):
    return start * (1 + step) ** np.arange(64)


def test_bench_dac_known_answer(tmp_path):
    current = exponential_law()
    write_law(tmp_path, current, 0.3 * current)
    figures = measure.bench_dac(tmp_path)
    assert figures["dac_min_step_pct"] == pytest.approx(3.5)
    assert figures["dac_max_step_pct"] == pytest.approx(3.5)
    assert figures["dac_low_ua"] == pytest.approx(8.0)
    assert figures["dac_high_ua"] == pytest.approx(8.0 * 1.035 ** 63)
    assert figures["dac_supply_ratio_max"] == pytest.approx(0.3)


def test_bench_dac_doubled_step_and_falling_law(tmp_path):
    write_law(tmp_path, exponential_law(0.07), exponential_law(0.07))
    assert measure.bench_dac(tmp_path)["dac_max_step_pct"] == pytest.approx(7.0)
    write_law(tmp_path, exponential_law()[::-1], exponential_law())
    figures = measure.bench_dac(tmp_path)
    assert figures["dac_min_step_pct"] == pytest.approx(100 * (1 / 1.035 - 1))
    assert figures["dac_max_step_pct"] < 0


@pytest.mark.parametrize("low, high", [(15, 47), (47, 15)])
def test_bench_dac_takes_the_worst_steps_in_either_order(tmp_path, low, high):
    steps = np.full(63, 0.035)
    steps[low] = -0.01
    steps[high] = 0.045
    current = 8e-6 * np.concatenate(([1.0], np.cumprod(1 + steps)))
    write_law(tmp_path, current, 0.3 * current)
    figures = measure.bench_dac(tmp_path)
    assert figures["dac_min_step_pct"] == pytest.approx(-1.0)
    assert figures["dac_max_step_pct"] == pytest.approx(4.5)


def test_bench_dac_bad_tables_fail(tmp_path):
    current = exponential_law()
    write_law(tmp_path, current)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_dac(tmp_path)
    write_law(tmp_path, current[:63], current[:63])
    with pytest.raises(measure.MeasureError, match="64 codes"):
        measure.bench_dac(tmp_path)
    write_law(tmp_path, current, current)
    text = (tmp_path / "dac_law.txt").read_text().splitlines()
    text[3], text[4] = text[4], text[3]
    (tmp_path / "dac_law.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="in order"):
        measure.bench_dac(tmp_path)
    current[10] = 0.0
    write_law(tmp_path, current, current)
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.bench_dac(tmp_path)
    (tmp_path / "dac_law.txt").write_text("code current\n0 1e-6\n1 nan5\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_dac(tmp_path)


# level shifters

def ramp_signal(time, edges, high, start_high=False, edge=0.4e-9):
    """A logic waveform that toggles at each time of edges (50 % points), with linear edges."""
    points, level = [0.0], [high if start_high else 0.0]
    state = start_high
    for at in edges:
        points += [at - edge / 2, at + edge / 2]
        level += [level[-1], 0.0 if state else high]
        state = not state
    points.append(time[-1])
    level.append(level[-1])
    return np.interp(time, points, level)


def lvl_time(stop, edges):
    fine = [np.linspace(at - 20e-9, at + 20e-9, 401) for at in edges]
    return np.unique(np.concatenate([np.linspace(0, stop, 2001), *fine]))


LVL_IN = 40e-6, 50e-6
LVL_AUTO = 10e-6, 55e-6, 60e-6


def write_lvl(folder, delays=None, stuck=(), never=(), vgood_at=2.5, total=12e-6, idle=50e-9, idle_low_side=2e-9):
    """Bench files with every output a copy of its input, late by delays[name] (seconds, rise and fall)."""
    delays = delays or {}
    vdd, vddd = 3.3, 1.2
    edges = [*LVL_IN, *LVL_AUTO]
    edges += [at + delays.get(name, 1e-9) for name in ("tune", "sign_d", "act", "en_d") for at in edges]
    time = lvl_time(65e-6, sorted(set(edges)))
    flat = np.ones_like(time)
    vectors = {"v(vdd)": vdd * flat, "v(vddd)": vddd * flat, "v(auto)": ramp_signal(time, LVL_AUTO, vdd)}
    for name in measure.LVL_UP:
        source = f"v({name}_d)" if not name.startswith("code") else f"v(code_d{name[-1]})"
        vectors[source] = ramp_signal(time, LVL_IN, vddd)
        late = delays.get(name, 1e-9)
        vectors[f"v({name})"] = ramp_signal(time, [at + late for at in LVL_IN], vdd)
    for name in measure.LVL_DOWN:
        vectors[f"v({name})"] = ramp_signal(time, LVL_IN, vdd)
        late = delays.get(f"{name}_d", 1e-9)
        vectors[f"v({name}_d)"] = ramp_signal(time, [at + late for at in LVL_IN], vddd)
    for name, high in (("act", vdd), ("en_d", vddd)):
        late = delays.get(name, 1e-9)
        vectors[f"v({name})"] = ramp_signal(time, [at + late for at in LVL_AUTO], high)
    vectors["vlvl#branch"] = total * flat
    vectors["vdlvl#branch"] = 2e-9 * flat
    write_tran(folder / "lvl_edges.txt", time, vectors)
    time = lvl_time(45e-6, [35e-6])
    flat = np.ones_like(time)
    write_tran(folder / "lvl_idle.txt", time, {"vlvl#branch": idle * flat, "vdlvl#branch": idle_low_side * flat,
                                               "v(vdd)": vdd * flat, "v(vddd)": vddd * flat})

    time = np.linspace(0, 58e-6, 2321)
    off = {name: ramp_signal(time, [40e-6] if name in stuck else [40e-6, 46e-6], vdd)
           for name in ("v(tune)", "v(ref)", "v(pre)", "v(act)", *(f"v(code{bit})" for bit in range(6)))}
    off |= {name: np.zeros_like(time) for name in never}
    off["v(vdd)"] = vdd * np.ones_like(time)
    off["v(vddd)"] = np.interp(time, [0, 45e-6, 46e-6, 58e-6], [vddd, vddd, 0, 0])
    write_tran(folder / "lvl_vdddoff.txt", time, off)

    time = np.linspace(0, 1.05e-3, 4201)
    supply = np.interp(time, [0, 1e-3, 1.05e-3], [0, vdd, vdd])
    on = np.interp(vgood_at, supply[time <= 1e-3], time[time <= 1e-3])
    flag = ramp_signal(time, [on], 1.0) * supply
    write_tran(folder / "lvl_ramp.txt", time, {"v(vdd)": supply, "v(xdut.vgood)": flag,
                                               "v(en_d)": ramp_signal(time, [on + 1e-6], vddd),
                                               "v(vddd)": vddd * np.ones_like(time)})


def test_edge_delay_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    source = ramp_signal(time, [2e-9], 1.2)
    target = ramp_signal(time, [4.5e-9], 3.3)
    assert measure.edge_delay(time, source, target, 0.6, 1.65, 0, 10e-9, True) == pytest.approx(2.5e-9, abs=1e-12)
    early = ramp_signal(time, [1.5e-9], 3.3)
    assert measure.edge_delay(time, source, early, 0.6, 1.65, 0, 10e-9, True) == pytest.approx(-0.5e-9, abs=1e-12)


def test_edge_delay_of_an_inverted_output_fails():
    time = np.linspace(0, 10e-9, 10001)
    source = ramp_signal(time, [2e-9], 1.2)
    inverted = ramp_signal(time, [4.5e-9], 3.3, start_high=True)
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.edge_delay(time, source, inverted, 0.6, 1.65, 0, 10e-9, True)


def test_rising_at_reads_the_last_rise_and_fails_undecided():
    time = np.linspace(0, 1e-3, 1001)
    supply = 3.3 * time / 1e-3
    flag = ramp_signal(time, [0.1e-3, 0.2e-3, 0.75e-3], 1.0) * supply
    assert measure.rising_at(time, flag, supply / 2, supply) == pytest.approx(2.475, abs=0.01)
    with pytest.raises(measure.MeasureError, match="ends below"):
        measure.rising_at(time, ramp_signal(time, [0.5e-3, 0.9e-3], 1.0) * supply, supply / 2, supply)
    with pytest.raises(measure.MeasureError, match="from the start"):
        measure.rising_at(time, np.full_like(time, 3.3), 1.65, supply)


def test_bench_lvl_static_takes_the_worse_side_of_the_idle_run(tmp_path):
    write_lvl(tmp_path, idle=30e-9, idle_low_side=80e-9)
    figures = measure.bench_lvl(tmp_path)
    assert figures["static_na"] == pytest.approx(80.0, rel=1e-3)
    assert figures["shifters_vdd_inputs_high_na"] == pytest.approx(30.0, rel=1e-3)


def test_bench_lvl_static_waits_for_the_idle_run_to_settle(tmp_path):
    write_lvl(tmp_path, idle=30e-9)
    path = tmp_path / "lvl_idle.txt"
    names, rows = measure.read_table(path)
    column = names.index("vlvl#branch")
    rows[rows[:, 0] < 30e-6, column] = 90e-9
    write_tran(path, rows[:, 0], {name: rows[:, index] for index, name in enumerate(names) if index})
    assert measure.bench_lvl(tmp_path)["static_na"] == pytest.approx(30.0, rel=1e-3)


def test_bench_lvl_known_answer(tmp_path):
    write_lvl(tmp_path, {"tune": 2e-9, "sign_d": 0.5e-9, "act": 1.5e-9})
    figures = measure.bench_lvl(tmp_path)
    assert figures["tune_rise_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["tune_fall_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["ref_rise_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["sign_fall_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["act_rise_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["static_na"] == pytest.approx(50.0, rel=1e-3)
    assert figures["detectors_high_ua"] == pytest.approx(11.95, rel=1e-3)
    assert figures["undefined"] == 0
    assert figures["vgood_on_v"] == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("first, second", [("tune", "act"), ("act", "tune")])
def test_bench_lvl_takes_the_slowest_edge_in_both_orders(tmp_path, first, second):
    write_lvl(tmp_path, {first: 4e-9, second: 3e-9})
    assert measure.bench_lvl(tmp_path)["delay_ns"] == pytest.approx(4.0, abs=0.01)


def test_bench_lvl_counts_an_output_left_high(tmp_path):
    write_lvl(tmp_path, stuck=("v(code3)",))
    assert measure.bench_lvl(tmp_path)["undefined"] == 1


def test_bench_lvl_vdddoff_without_a_high_state_fails(tmp_path):
    write_lvl(tmp_path, never=("v(pre)",))
    with pytest.raises(measure.MeasureError, match="not high before"):
        measure.bench_lvl(tmp_path)


def test_bench_lvl_missing_or_garbled_input_fails(tmp_path):
    write_lvl(tmp_path)
    (tmp_path / "lvl_ramp.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_lvl(tmp_path)
    write_lvl(tmp_path)
    path = tmp_path / "lvl_edges.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.bench_lvl(tmp_path)


def test_bench_lvl_early_pulse_of_en_d_fails(tmp_path):
    write_lvl(tmp_path)
    path = tmp_path / "lvl_ramp.txt"
    names, rows = measure.read_table(path)
    column = names.index("v(en_d)")
    rows[100:110, column] = 1.2
    write_tran(path, rows[:, 0], {name: rows[:, index] for index, name in enumerate(names) if index})
    with pytest.raises(measure.MeasureError, match="rises 2 times"):
        measure.bench_lvl(tmp_path)


# comparator

def _cases(read_of=lambda target: 1.0 if target > 0 else 0.0, delay=47.0):
    cases = []
    for rng in (0, 1):
        for slope in (1, -1):
            for target in (2.5, -2.5):
                read = read_of(target)
                cases.append((rng, slope, target, target + 0.01, read, 1.0 - read, delay, -1.0 * slope))
    return cases


def _aperture_lines(rise=2.0, fall=4.0, slew=2.0):
    lines = ["aperture_rise_early = 1", "aperture_rise_late = 0", "aperture_fall_early = 0", "aperture_fall_late = 1"]
    for slope, flip in (("rise", rise), ("fall", fall)):
        lines += [f"aperture_{slope}_ns = {flip}", f"aperture_{slope}_width_ns = 0.01",
                  f"aperture_{slope}_slew_mv_ns = {slew}"]
    return lines


def _values(lines):
    return {line.split()[0]: float(line.split()[2]) for line in lines}


def test_offset_mv_bracketed_keeps_sign():
    assert measure.offset_mv(5, 6, -1.25, 0.01) == -1.25
    assert measure.offset_mv(6, 5, 0.7, 0.01) == 0.7


def test_offset_mv_unbracketed_or_open_fails():
    with pytest.raises(measure.MeasureError, match="bracket"):
        measure.offset_mv(0, 12, 0.0, 0.01)
    with pytest.raises(measure.MeasureError, match="bracket"):
        measure.offset_mv(12, 0, 0.0, 0.01)
    with pytest.raises(measure.MeasureError, match="end of the bracket"):
        measure.offset_mv(1, 11, 19.995, 0.01)
    with pytest.raises(measure.MeasureError, match="wide"):
        measure.offset_mv(5, 6, 0.5, 2.0)


def _offset_lines(runs=13, complete=13, sign=0):
    return ["offset_trip_mv = -0.9", "offset_width_mv = 0.01", "offset_trials_low = 6", "offset_trials_high = 6",
            "idd_active_ua = 19.7", "idd_idle_ua = 0.001", f"sign_idle = {sign}", f"offset_runs = {runs}",
            f"offset_runs_complete = {complete}"]


def test_bench_cmp_offset_reads_run_log(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(_offset_lines()) + "\n")
    figures = measure.bench_cmp_offset(tmp_path)
    assert figures == {"offset_mv": -0.9, "idd_active_ua": 19.7, "idd_idle_ua": 0.001}
    (tmp_path / "run.log").write_text("\n".join(_offset_lines(sign=1)) + "\n")
    with pytest.raises(measure.MeasureError, match="ACT low"):
        measure.bench_cmp_offset(tmp_path)
    (tmp_path / "run.log").write_text("offset_trials_low = 0\noffset_trip_mv = x\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_cmp_offset(tmp_path)


def test_bench_cmp_offset_stopped_transient_fails(tmp_path):
    # a transient that stopped early still leaves its trial's figures behind, so it must be caught
    (tmp_path / "run.log").write_text("\n".join(_offset_lines(complete=12)) + "\n")
    with pytest.raises(measure.MeasureError, match="1 of 13 transients"):
        measure.bench_cmp_offset(tmp_path)
    (tmp_path / "run.log").write_text("\n".join(_offset_lines(runs=0, complete=0)) + "\n")
    with pytest.raises(measure.MeasureError, match="stopped"):
        measure.bench_cmp_offset(tmp_path)
    (tmp_path / "run.log").write_text("\n".join(line for line in _offset_lines() if "runs_complete" not in line) + "\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_cmp_offset(tmp_path)


def test_aperture_is_the_mean_flip_and_offset_has_its_sign():
    # flips at 2 and 4 ns on 2 mV/ns: 3 ns of delay and +2 mV of offset (the falling flip is the later one)
    delay, dynamic = measure.aperture(_values(_aperture_lines()))
    assert delay == pytest.approx(3.0)
    assert dynamic == pytest.approx(2.0)
    delay, dynamic = measure.aperture(_values(_aperture_lines(rise=4.0, fall=2.0)))
    assert delay == pytest.approx(3.0)
    assert dynamic == pytest.approx(-2.0)


def test_aperture_refuses_unbracketed_or_open_flips():
    values = _values(_aperture_lines())
    values["aperture_fall_late"] = 0.0
    with pytest.raises(measure.MeasureError, match="bracket"):
        measure.aperture(values)
    values = _values(_aperture_lines())
    values["aperture_rise_width_ns"] = 2000.0
    with pytest.raises(measure.MeasureError):
        measure.aperture(values)
    values = _values(_aperture_lines())
    del values["aperture_fall_ns"]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.aperture(values)


def test_decision_figures_counts_wrong_and_worst_delay():
    assert measure.decision_figures(_cases()) == (0, 47.0)
    swapped = _cases(read_of=lambda target: 0.0 if target > 0 else 1.0)
    assert measure.decision_figures(swapped)[0] == 8
    cases = _cases()
    cases[1] = cases[1][:6] + (120.0,) + cases[1][7:]
    cases[5] = cases[5][:6] + (60.0,) + cases[5][7:]
    assert measure.decision_figures(cases)[1] == 120.0
    assert measure.decision_figures(list(reversed(cases)))[1] == 120.0


def test_decision_figures_unprimed_edge_is_an_error():
    cases = _cases()
    rng, slope, target, diff, read, before, delay, ripple = cases[0]
    cases[0] = (rng, slope, target, diff, read, read, delay, ripple)
    assert measure.decision_figures(cases)[0] == 1


def test_decision_figures_missing_delay_is_slow():
    cases = _cases()
    cases[2] = cases[2][:6] + (-1e9,) + cases[2][7:]
    assert measure.decision_figures(cases)[1] == measure.DECISION_WINDOW_NS


def test_decision_figures_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.decision_figures(_cases()[:-1])
    cases = _cases()
    cases[3] = cases[3][:3] + (1.2,) + cases[3][4:]
    with pytest.raises(measure.MeasureError):
        measure.decision_figures(cases)


def test_bench_cmp_reads_run_log(tmp_path):
    lines = _aperture_lines()
    lines += ["decision " + " ".join(f"{value:g}" for value in case) for case in _cases()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    figures = measure.bench_cmp(tmp_path)
    assert figures["aperture_ns"] == pytest.approx(3.0)
    assert figures["decision_errors"] == 0.0
    assert figures["ripple_r0_mv"] == -1.0
    (tmp_path / "run.log").write_text("\n".join(lines + ["decision 0 1 2.5 2.5 1 0 40"]) + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.bench_cmp(tmp_path)
