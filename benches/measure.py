#!/usr/bin/env python3
"""Figures of the ocobpf benches, from the vectors that each deck writes with wrdata."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


_integrate = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    """A figure that can't be taken from the data; the bench run must fail."""


# command benches

def fixture(root):
    """The benches' shared fixture; its include is made absolute, since ngspice runs in the run folder."""
    return (Path(root) / "benches" / "fixture.inc").read_text().replace(".include cells/", f".include {root}/cells/")


def run_ngspice(folder, name, harmless=None):
    """Runs NAME.sp in batch in folder into NAME.log; a non-zero exit or an error line fails the bench,
    except error lines that match the pattern harmless."""
    folder = Path(folder)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*Error", line) and not (harmless and re.search(harmless, line))]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {errors[:3]}")


# reading

def read_table(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames): the header names and an array of rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows don't match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds nan or inf")
    return names, rows


def read_ac(path):
    """Frequency and one complex vector per name, from an AC wrdata file."""
    names, rows = read_table(path)
    if names[0] != "frequency" or (len(names) - 1) % 2:
        raise MeasureError(f"{path}: not an AC table (frequency, then re and im of each vector)")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency is not rising")
    vectors = {}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise MeasureError(f"{path}: column {names[column]} has no imaginary part")
        vectors[names[column]] = rows[:, column] + 1j * rows[:, column + 1]
    return frequency, vectors


def read_tran(path):
    """Time and one real vector per name, from a transient wrdata file."""
    names, rows = read_table(path)
    if names[0] != "time":
        raise MeasureError(f"{path}: not a transient table")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: rows[:, column] for column, name in enumerate(names[1:], 1)}


def vector(vectors, name, path="data"):
    try:
        return vectors[name]
    except KeyError:
        raise MeasureError(f"{path}: no vector {name} (has {', '.join(vectors)})") from None


# frequency response

def _crossing(x, y, level, falling):
    """x where y first crosses level in the given direction, interpolated linearly; None if never."""
    above = y > level
    for index in range(len(y) - 1):
        if (above[index] and not above[index + 1]) if falling else (not above[index] and above[index + 1]):
            share = (level - y[index]) / (y[index + 1] - y[index])
            return x[index] + share * (x[index + 1] - x[index])
    return None


def zero_phase(frequency, response):
    """Resonance of a band-pass: the first frequency where its phase falls through zero."""
    phase = np.unwrap(np.angle(response))
    found = _crossing(np.log(frequency), phase, 0.0, falling=True)
    if found is None:
        raise MeasureError("the phase never falls through zero inside the sweep")
    return math.exp(found)


def at_frequency(frequency, values, where):
    """values interpolated on a log frequency axis; the point must lie inside the sweep."""
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasureError(f"{where:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(where), np.log(frequency), values))


def band(frequency, response):
    """Peak gain (dB), lower and upper -3 dB frequencies and Q = sqrt(fl*fh)/(fh - fl) of a band-pass."""
    gain = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(gain))
    level = gain[peak] - 3.0
    logf = np.log(frequency)
    lower = _crossing(logf[peak::-1], gain[peak::-1], level, falling=True)
    upper = _crossing(logf[peak:], gain[peak:], level, falling=True)
    if lower is None or upper is None:
        raise MeasureError("the -3 dB band is not inside the sweep")
    low, high = math.exp(lower), math.exp(upper)
    return float(gain[peak]), low, high, math.sqrt(low * high) / (high - low)


def gain_db(frequency, response, where):
    return at_frequency(frequency, 20 * np.log10(np.abs(response)), where)


# waveforms

def window(time, values, start, stop):
    """Samples from start to stop on a uniform grid, interpolated from the simulator's own time points."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    count = max(64, int(round((stop - start) / np.min(np.diff(time)[np.diff(time) > 0]))))
    count = min(count, 200000)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, periods):
    """Peak amplitude of the component at frequency, over a whole number of its periods from start."""
    stop = start + periods / frequency
    grid, samples = window(time, values, start, stop)
    phasor = np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
    return 2 * abs(phasor)


def thd_dbc(time, values, fundamental, start, periods, harmonics=9):
    """Total harmonic distortion of harmonics 2 to harmonics, relative to the fundamental, in dBc."""
    first = tone(time, values, fundamental, start, periods)
    if first <= 0:
        raise MeasureError("no fundamental")
    rest = [tone(time, values, order * fundamental, start, periods * order) for order in range(2, harmonics + 1)]
    return 20 * math.log10(math.sqrt(sum(amplitude ** 2 for amplitude in rest)) / first)


def peak_to_peak(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.ptp(values[inside]))


def average(time, values, start, stop):
    grid, samples = window(time, values, start, stop)
    return float(np.mean(samples))


def settle_time(time, values, target, tolerance, start):
    """Time after start from which values stay within tolerance (a share) of target; inf if they never do."""
    if target == 0:
        raise MeasureError("a settling target of zero has no relative band")
    return settle_within(time, values - target, abs(target) * tolerance, start)


def settle_within(time, deviation, band, start):
    """Time after start from which |deviation| stays within band; inf if it is outside at the end."""
    outside = np.abs(deviation) > band
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"the run ends before {start:g} s")
    if outside[after][-1]:
        return math.inf
    last = np.nonzero(outside & after)[0]
    if len(last) == 0:
        return 0.0
    return float(time[last[-1] + 1] - start)


def larger_shift(reference, others):
    """Relative shift (%) from reference of the one of others that moves furthest, with its sign."""
    if reference <= 0:
        raise MeasureError("reference must be positive")
    return worst([100.0 * (value / reference - 1.0) for value in others])


# benches

def _directory():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


CARRIER = {"r0": 1.25e6, "r1": 2.5e6}
STEP_TIME = 1e-6


def bench_tune(folder):
    figures = {}
    for tag in ("r0_imin", "r0_imax", "r1_imin", "r1_imax"):
        frequency, vectors = read_ac(folder / f"tune_{tag}.txt")
        figures[f"f0_{tag}_mhz"] = zero_phase(frequency, vector(vectors, "v(xdut.t)")) / 1e6
    return figures


def bench_ac(folder):
    figures = {}
    for rng in ("r0", "r1"):
        carrier = CARRIER[rng]
        frequency, vectors = read_ac(folder / f"ac_{rng}.txt")
        placed = zero_phase(frequency, vector(vectors, "v(xdut.t)"))
        if abs(placed / carrier - 1) > 0.005:
            raise MeasureError(f"range {rng[1]}: f0 {placed:g} Hz is not within 0.5% of the carrier {carrier:g} Hz")
        out = vector(vectors, "v(out)")
        _, _, _, quality = band(frequency, out)
        figures[f"q_{rng}"] = quality
        figures[f"gain_{rng}_db"] = gain_db(frequency, out, carrier)
    return figures


def bench_main(folder):
    figures = {}
    for rng in ("r0", "r1"):
        carrier = CARRIER[rng]
        time, vectors = read_tran(folder / f"main_{rng}.txt")
        out, source = vector(vectors, "v(out)"), vector(vectors, "v(vin_src)")
        start = time[-1] - 8 * 2 / carrier
        carrier_in = tone(time, source, carrier, start, 16)
        tone_in = tone(time, source, carrier / 2, start, 8)
        carrier_out = tone(time, out, carrier, start, 16)
        tone_out = tone(time, out, carrier / 2, start, 8)
        if min(carrier_in, tone_in, carrier_out) <= 0 or tone_out <= 0:
            raise MeasureError(f"range {rng[1]}: a tone is missing")
        gain = 20 * math.log10(carrier_out / carrier_in)
        figures[f"carrier_{rng}_db"] = gain
        figures[f"reject_{rng}_db"] = gain - 20 * math.log10(tone_out / tone_in)
    return figures


def bench_thd(folder):
    figures = {}
    for rng in ("r0", "r1"):
        carrier = CARRIER[rng]
        time, vectors = read_tran(folder / f"thd_{rng}.txt")
        start = time[-1] - 10 / carrier
        figures[f"thd_{rng}_dbc"] = thd_dbc(time, vector(vectors, "v(out)"), carrier, start, 10)
    return figures


def ring_decay_db(time, out, step_time, early=2e-6, late=(40e-6, 50e-6), least=0.02):
    """Late over early peak-to-peak of a step response, in dB; a response without early ringing fails."""
    first = peak_to_peak(time, out, step_time, step_time + early)
    if first < least:
        raise MeasureError(f"early ringing {first * 1e3:.3g} mV is under {least * 1e3:g} mV: the tank did not ring")
    last = peak_to_peak(time, out, step_time + late[0], step_time + late[1])
    return 20 * math.log10(max(last, 1e-12) / first)


def bench_ring(folder):
    figures = {}
    for rng in ("r0", "r1"):
        time, vectors = read_tran(folder / f"ring_{rng}.txt")
        figures[f"decay_{rng}_db"] = ring_decay_db(time, vector(vectors, "v(out)"), STEP_TIME)
    return figures


def bench_psens(folder):
    figures = {}
    for rng in ("r0", "r1"):
        found = {}
        for supply in ("nom", "low", "high"):
            frequency, vectors = read_ac(folder / f"psens_{rng}_{supply}.txt")
            found[supply] = zero_phase(frequency, vector(vectors, "v(xdut.t)"))
        figures[f"f0_vdd_{rng}_pct"] = larger_shift(found["nom"], [found["low"], found["high"]])
    return figures


def bench_tdrift(folder):
    figures, shifts = {}, []
    for rng in ("r0", "r1"):
        found = {}
        for temperature in ("nom", "cold", "hot"):
            frequency, vectors = read_ac(folder / f"tdrift_{rng}_{temperature}.txt")
            found[temperature] = zero_phase(frequency, vector(vectors, "v(xdut.t)"))
        shifts.append(larger_shift(found["nom"], [found["cold"], found["hot"]]))
        figures[f"f0_temp_{rng}_pct"] = shifts[-1]
    figures["f0_temp_pct"] = worst(shifts)
    return figures


def bench_idd(folder):
    currents = []
    for rng in ("r0", "r1"):
        time, vectors = read_tran(folder / f"idd_{rng}.txt")
        supply = vector(vectors, "i(vdd)")
        currents.append(-average(time, supply, time[-1] - 5e-6, time[-1]))
    if min(currents) <= 0:
        raise MeasureError("the supply delivers no current")
    return {"idd_r0_ma": currents[0] * 1e3, "idd_r1_ma": currents[1] * 1e3, "idd_ma": max(currents) * 1e3}


def noise_uvrms(frequency, density, response, carrier):
    """Input-referred noise over the -3 dB band: output noise density (V/rtHz) integrated, over the gain at f0."""
    _, low, high, _ = band(frequency, response)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("too few noise points inside the band")
    power = _integrate(density[inside] ** 2, frequency[inside])
    gain = 10 ** (gain_db(frequency, response, carrier) / 20)
    return math.sqrt(power) / gain * 1e6


def bench_noise(folder):
    figures, found = {}, []
    for rng in ("r0", "r1"):
        carrier = CARRIER[rng]
        frequency, vectors = read_ac(folder / f"noise_ac_{rng}.txt")
        names, rows = read_table(folder / f"noise_{rng}.txt")
        if names[:2] != ["frequency", "onoise_spectrum"]:
            raise MeasureError(f"noise_{rng}.txt: expected frequency and onoise_spectrum, got {names}")
        density = np.interp(frequency, rows[:, 0], rows[:, 1])
        found.append(noise_uvrms(frequency, density, vector(vectors, "v(out)"), carrier))
        figures[f"vn_in_{rng}_uvrms"] = found[-1]
    figures["vn_in_uvrms"] = max(found)
    return figures


def least_margin(names, values):
    """The smallest Vds - Vdsat of the listed devices, in mV, and which device it is."""
    if len(names) != len(values) or not names:
        raise MeasureError("no devices to judge")
    index = int(np.argmin(values))
    return 1e3 * float(values[index]), names[index]


def bench_op(folder, labels=None):
    """Margins from op_placed.txt and op_imax.txt; with labels, each line starts with a device's index."""
    figures = {}
    for case in ("placed", "imax"):
        path = folder / f"op_{case}.txt"
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        names, margins = [], []
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            try:
                names.append(labels[int(words[0])] if labels is not None else words[0])
                margins.append(float(words[1]))
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: unreadable line {line!r}") from None
        if labels is not None and sorted(names) != sorted(labels):
            raise MeasureError(f"{path}: {len(names)} lines for {len(labels)} devices")
        figures[f"sat_margin_{case}_mv"], worst = least_margin(names, margins)
        print(f"* least margin, {case}: {worst}")
    figures["sat_margin_mv"] = min(figures["sat_margin_placed_mv"], figures["sat_margin_imax_mv"])
    return figures


def series_resistance(frequency, impedance, where):
    """Re(Zin) and L = Im(Zin)/w at one frequency of an AC impedance."""
    real = at_frequency(frequency, impedance.real, where)
    inductance = at_frequency(frequency, impedance.imag / (2 * math.pi * frequency), where)
    return real, inductance


def bench_core(folder):
    figures = {}
    for rng, carrier in (("r0", 1.25e6), ("r1", 2.5e6)):
        frequency, vectors = read_ac(folder / f"core_{rng}.txt")
        voltage, current = vector(vectors, "v(t)"), vector(vectors, "i(vsense)")
        if np.any(np.abs(current) == 0):
            raise MeasureError("no current into the core")
        real, inductance = series_resistance(frequency, voltage / current, carrier)
        figures[f"rs_{rng}_ohm"] = real
        figures[f"l_{rng}_mh"] = inductance * 1e3
    return figures


START_EVENTS = {"ramp1u": 1e-6, "ramp1ms": 1e-3, "en": 10e-6, "p_low": 10e-6, "p_high": 10e-6,
                "range_low": 30e-6, "range_high": 30e-6}


def start_time_us(time, deviation, band, event):
    """Settling time after the event in us; a run that has not settled by its end reads its window plus 1 us."""
    found = settle_within(time, deviation, band, event)
    if math.isinf(found):
        return (time[-1] - event) * 1e6 + 1.0
    return found * 1e6


def bias_start_times(folder, events):
    """The VBN copy's current in the forced start (A) and the start time (us) of each case of events that
    records it, from startup_forced.txt and startup_CASE.txt."""
    time, vectors = read_tran(folder / "startup_forced.txt")
    reference = average(time, np.abs(vector(vectors, "i(vcbn)")), 30e-6, 40e-6)
    # A bias that does not run even when forced has not started: each case then reads its window plus 1 us.
    dead = reference < 1e-6
    if dead:
        print(f"* the forced start gives {reference * 1e6:.3g} uA of bias current")
    times = {}
    for case, event in events.items():
        time, vectors = read_tran(folder / f"startup_{case}.txt")
        if "i(vcbn)" not in vectors:
            continue
        if dead:
            times[case] = (time[-1] - event) * 1e6 + 1.0
        else:
            current = np.abs(vector(vectors, "i(vcbn)"))
            times[case] = start_time_us(time, current - reference, 0.1 * reference, event)
    return reference, times


def bench_startup(folder):
    reference, bias_times = bias_start_times(folder, START_EVENTS)
    time, vectors = read_tran(folder / "startup_forced.txt")
    block = np.abs(vector(vectors, "i(vbiasdd)")) - np.abs(vector(vectors, "i(vitune)"))
    figures = {"bias_forced_ua": reference * 1e6, "bias_idd_ua": average(time, block, 30e-6, 40e-6) * 1e6}
    bias, core, ranges = [], [], []
    for case, event in START_EVENTS.items():
        time, vectors = read_tran(folder / f"startup_{case}.txt")
        if case in bias_times:
            bias.append(bias_times[case])
            figures[f"bias_start_{case}_us"] = bias[-1]
        error = vector(vectors, "v(t)") - vector(vectors, "v(vref)")
        (ranges if case.startswith("range") else core).append(start_time_us(time, error, 0.01, event))
        figures[f"core_start_{case}_us"] = (ranges if case.startswith("range") else core)[-1]
        if case == "en":
            off = np.abs(vector(vectors, "i(vbiasdd)")) - np.abs(vector(vectors, "i(vitune)"))
            figures["bias_off_na"] = average(time, off, 5e-6, 9.9e-6) * 1e9
    figures.update(bias_start_us=max(bias), core_start_us=max(core), core_range_us=max(ranges))
    return figures


# the cases of the bias alone, timed as the filter's start-up bench times them
BIAS_EVENTS = {case: START_EVENTS[case] for case in ("ramp1u", "ramp1ms", "en")}


def bench_bias_startup(folder):
    reference, times = bias_start_times(folder, BIAS_EVENTS)
    missing = [case for case in BIAS_EVENTS if case not in times]
    if missing:
        raise MeasureError(f"no i(vcbn) in the cases {missing}")
    figures = {"forced_ua": reference * 1e6}
    figures |= {f"start_{case}_us": times[case] for case in BIAS_EVENTS}
    figures["start_us"] = max(times.values())
    return figures


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain whose DC phase is near zero."""
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if gain[0] <= 0:
        raise MeasureError("the loop gain starts below 0 dB")
    if abs(phase[0]) > 30:
        raise MeasureError(f"the loop phase starts at {phase[0]:.3g} deg, so its sign is wrong")
    logf = np.log(frequency)
    crossing = _crossing(logf, gain, 0.0, falling=True)
    if crossing is None:
        raise MeasureError("the loop gain never falls through 0 dB")
    unity = math.exp(crossing)
    if np.any(gain[frequency > 1.25 * unity] > 0):
        raise MeasureError("the loop gain comes back above 0 dB")
    return unity, 180.0 + float(np.interp(crossing, logf, phase))


def bench_buf_pm(folder):
    frequency, vectors = read_ac(folder / "buf_pm.txt")
    unity, margin = phase_margin(frequency, -vector(vectors, "v(out)") / vector(vectors, "v(fb)"))
    return {"ugb_mhz": unity / 1e6, "pm_deg": margin}


def resistance_error(frequency, drawn, reference):
    """Resistance (ohm) of the drawn and the reference path from their low-frequency currents at a 1 V
    drive, and the drawn one's error against the reference in percent."""
    if not (np.real(drawn[0]) > 0 and np.real(reference[0]) > 0):
        raise MeasureError("no current through the resistors at the lowest frequency")
    r_drawn, r_reference = 1.0 / np.real(drawn[0]), 1.0 / np.real(reference[0])
    return r_drawn, r_reference, (r_drawn / r_reference - 1.0) * 100.0


def bench_rf(folder):
    """Rf between the switch and T against the kit's bars, and the closed input switch's share of Rf."""
    frequency, vectors = read_ac(folder / "rf.txt")
    through = vector(vectors, "i(vt)")
    across = vector(vectors, "v(xdut.a)")
    r_drawn, r_kit, error = resistance_error(frequency, through / across, vector(vectors, "i(vrt)"))
    switch = switch_share(across[0], through[0], r_kit)
    # The bars see half of VIN's drive on average, so the current lost to VSS is doubled for their capacitance.
    lost = -vector(vectors, "i(vin)") - through
    shunt = 2.0 * np.imag(lost[-1]) / (2 * math.pi * frequency[-1])
    return {"rf_kohm": r_drawn / 1e3, "rf_kit_kohm": r_kit / 1e3, "rf_error_pct": error,
            "switch_pct": switch, "c_shunt_ff": shunt * 1e15}


def switch_share(across, through, resistance):
    """The input switch's resistance in percent of resistance, from the voltage across Rf at a 1 V drive
    and the current through it."""
    if not (0.0 < np.real(across) < 1.0 and np.real(through) > 0.0):
        raise MeasureError(f"no drop across the input switch: v(a) = {across:.4g}, i = {through:.4g}")
    return float((1.0 - np.real(across)) / np.real(through) / resistance * 100.0)


# The tuning reference at the filter's input: REF rises at 0.2 us and every 400 ns after it.
REFWAVE_PERIOD = 400e-9
REFWAVE_EDGES = (1.0e-6, 1.4e-6, 1.8e-6)


def plateaus(time, values, edges, period):
    """Mean high and low levels of a square wave over the second half of each half period after edges."""
    highs = [average(time, values, edge + period / 4, edge + period / 2) for edge in edges]
    lows = [average(time, values, edge + 3 * period / 4, edge + period) for edge in edges]
    return float(np.mean(highs)), float(np.mean(lows))


def worst(values):
    """The value furthest from zero, with its sign."""
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(values, key=abs)


def square_wave(high, low, reference, amplitude):
    """Amplitude error (%) against amplitude, and mean offset (mV) from reference, of one square wave.
    The amplitude is signed by REF's phase, so a wave upside down reads near -200 % and a flat one -100 %."""
    if not (amplitude > 0 and np.isfinite(high) and np.isfinite(low)):
        raise MeasureError(f"no square wave to judge: high {high!r}, low {low!r}, amplitude {amplitude!r}")
    return ((high - low) / 2.0 / amplitude - 1.0) * 100.0, ((high + low) / 2.0 - reference) * 1e3


def bench_refwave(folder):
    time, vectors = read_tran(folder / "refwave.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    reference = average(time, vector(vectors, "v(vref)", "refwave"), REFWAVE_EDGES[0], REFWAVE_EDGES[-1] + REFWAVE_PERIOD)
    errors, offsets, figures = [], [], {}
    for name, node in (("loaded", "v(xload.a)"), ("open", "v(xopen.a)")):
        high, low = plateaus(time, vector(vectors, node, "refwave"), REFWAVE_EDGES, REFWAVE_PERIOD)
        error, offset = square_wave(high, low, reference, vdd / 60.0)
        figures[f"amplitude_{name}_mv"] = (high - low) / 2.0 * 1e3
        errors.append(error)
        offsets.append(offset)
    supply = -average(time, vector(vectors, "i(vdd)", "refwave"), REFWAVE_EDGES[0], REFWAVE_EDGES[-1] + REFWAVE_PERIOD)
    figures.update({"amplitude_error_pct": worst(errors), "mean_offset_mv": worst(offsets),
                    "tune_current_ua": supply / 2.0 * 1e6})
    return figures


def capacitance(frequency, voltage, current):
    """Im(Y)/w of a node driven by a source whose branch current flows out of the node."""
    admittance = -current / voltage
    farads = np.imag(admittance) / (2 * math.pi * frequency)
    if not farads > 0:
        raise MeasureError(f"no capacitance at {frequency:.4g} Hz: Y = {admittance:.4g} S")
    return float(farads)


def ratio_error(ratios, target=2.0):
    """The largest deviation (%) of the ratios from target, either way."""
    return max(abs(ratio / target - 1.0) * 100.0 for ratio in ratios)


def bench_cbank(folder):
    """C and Cf in each range at the range's carrier, and the worse deviation of their ratios from two."""
    farads = {}
    for node, current in (("p", "i(vp)"), ("t", "i(vt)")):
        for rng in ("r0", "r1"):
            frequency, vectors = read_ac(folder / f"cbank_{node}_{rng}.txt")
            pick = int(np.argmin(np.abs(frequency - CARRIER[rng])))
            if abs(frequency[pick] / CARRIER[rng] - 1.0) > 1e-3:
                raise MeasureError(f"cbank_{node}_{rng}.txt has no point at the carrier")
            farads[node, rng] = capacitance(frequency[pick], vector(vectors, f"v({node})")[pick],
                                            vector(vectors, current)[pick])
    c_ratio = farads["p", "r0"] / farads["p", "r1"]
    cf_ratio = farads["t", "r0"] / farads["t", "r1"]
    return {"c_r0_pf": farads["p", "r0"] * 1e12, "c_r1_pf": farads["p", "r1"] * 1e12,
            "cf_r0_pf": farads["t", "r0"] * 1e12, "cf_r1_pf": farads["t", "r1"] * 1e12,
            "c_ratio": c_ratio, "cf_ratio": cf_ratio, "ratio_error_pct": ratio_error((c_ratio, cf_ratio))}


def code_law(path, codes=64):
    """Currents (A) of a DAC table with one row for each code from 0 up, in order."""
    names, rows = read_table(path)
    if len(names) != 2 or rows.shape[0] != codes:
        raise MeasureError(f"{path}: expected two columns and {codes} codes, found {len(names)} and {rows.shape[0]}")
    if np.any(rows[:, 0] != np.arange(codes)):
        raise MeasureError(f"{path}: codes are not 0 to {codes - 1} in order")
    return rows[:, 1]


def law_steps(current):
    """The smallest and largest step from each code to the next, in % of the lower code's current."""
    if not np.all(current > 0):
        raise MeasureError("the law holds a code with no current into the DAC")
    steps = 100.0 * (current[1:] / current[:-1] - 1.0)
    return float(np.min(steps)), float(np.max(steps))


def bench_dac(folder):
    current = code_law(folder / "dac_law.txt")
    supply = code_law(folder / "dac_supply.txt")
    smallest, largest = law_steps(current)
    return {"dac_min_step_pct": smallest, "dac_max_step_pct": largest, "dac_low_ua": current[0] * 1e6,
            "dac_high_ua": current[-1] * 1e6, "dac_supply_ratio_max": float(np.max(supply / current))}


# level shifters

def edge_delay(time, source, target, source_level, target_level, start, stop, rising):
    """Delay from source crossing source_level to target crossing target_level, both in the same direction,
    each the first such crossing between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    found = []
    for values, level in ((source, source_level), (target, target_level)):
        crossing = _crossing(time[inside], values[inside], level, falling=not rising)
        if crossing is None:
            edge = "rise" if rising else "fall"
            raise MeasureError(f"no {edge} through {level:g} V between {start:g} and {stop:g} s")
        found.append(crossing)
    return found[1] - found[0]


def rising_at(time, values, level, reference):
    """reference at the last upward crossing of values through level (a vector or a number); the values
    must end above level, else the flag never stays up."""
    margin = values - level
    if margin[-1] <= 0:
        raise MeasureError("the signal ends below its threshold")
    crossing = _crossing(time[::-1], margin[::-1], 0.0, falling=True)
    if crossing is None:
        raise MeasureError("the signal is above its threshold from the start")
    return float(np.interp(crossing, time, reference))


def upward_crossings(values, level):
    """How many times values pass upward through level (a vector or a number)."""
    above = values > level
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def undefined_count(vectors, names, limit):
    """Outputs whose highest value exceeds limit."""
    return sum(1 for name in names if float(np.max(vector(vectors, name))) > limit)


LVL_UP = ("tune", "ref", "pre", "code0", "code1", "code2", "code3", "code4", "code5")
LVL_DOWN = ("sign", "range")
LVL_STATES = {"low": (8e-6, 9.9e-6), "enabled": (37e-6, 39.9e-6), "high": (47e-6, 49.9e-6)}
# the run with EN low, on its own shorter timeline (inputs up at 35 us)
LVL_IDLE_STATES = {"enabled": ("inputs_low", (32e-6, 34.9e-6)), "high": ("inputs_high", (42e-6, 44.9e-6))}


def bench_lvl(folder):
    time, vectors = read_tran(folder / "lvl_edges.txt")
    vdd = average(time, vector(vectors, "v(vdd)"), 37e-6, 39.9e-6)
    vddd = average(time, vector(vectors, "v(vddd)"), 37e-6, 39.9e-6)
    figures = {}

    # edges
    edges = []
    for name in LVL_UP:
        source = vector(vectors, f"v({name}_d)" if not name.startswith("code") else f"v(code_d{name[-1]})")
        for start, rising in ((39.9e-6, True), (49.9e-6, False)):
            edges.append((f"{name}_{'rise' if rising else 'fall'}_ns", source, vector(vectors, f"v({name})"),
                          vddd / 2, vdd / 2, start, rising))
    for name in LVL_DOWN:
        for start, rising in ((39.9e-6, True), (49.9e-6, False)):
            edges.append((f"{name}_{'rise' if rising else 'fall'}_ns", vector(vectors, f"v({name})"),
                          vector(vectors, f"v({name}_d)"), vdd / 2, vddd / 2, start, rising))
    for name, level in (("act", vdd / 2), ("en_d", vddd / 2)):
        for start, rising in ((59.9e-6, True), (54.9e-6, False)):
            edges.append((f"{name}_{'rise' if rising else 'fall'}_ns", vector(vectors, "v(auto)"),
                          vector(vectors, f"v({name})"), vdd / 2, level, start, rising))
    for label, source, target, source_level, target_level, start, rising in edges:
        figures[label] = edge_delay(time, source, target, source_level, target_level, start, start + 5e-6,
                                    rising) * 1e9
    figures["delay_ns"] = max(figures[label] for label, *_ in edges)

    # static states
    # The VDD side of the shifters is read from the run with EN low, where the bias and the detectors are
    # off. The VDDD side carries no detector and is read in both runs.
    totals = {}
    worst = 0.0
    for state, (start, stop) in LVL_STATES.items():
        totals[state] = abs(average(time, vector(vectors, "vlvl#branch"), start, stop))
        low_side = abs(average(time, vector(vectors, "vdlvl#branch"), start, stop))
        figures[f"idd_{state}_ua"] = totals[state] * 1e6
        figures[f"shifters_vddd_{state}_na"] = low_side * 1e9
        worst = max(worst, low_side)
    idle_time, idle = read_tran(folder / "lvl_idle.txt")
    for state, (label, (start, stop)) in LVL_IDLE_STATES.items():
        high_side = abs(average(idle_time, vector(idle, "vlvl#branch"), start, stop))
        low_side = abs(average(idle_time, vector(idle, "vdlvl#branch"), start, stop))
        figures[f"shifters_vdd_{label}_na"] = high_side * 1e9
        figures[f"shifters_vddd_idle_{label}_na"] = low_side * 1e9
        figures[f"detectors_{state}_ua"] = (totals[state] - high_side) * 1e6
        worst = max(worst, high_side, low_side)
    figures["static_na"] = worst * 1e9

    # VDDD lost
    # The outputs must be high before the drop, or the case would prove nothing.
    time, vectors = read_tran(folder / "lvl_vdddoff.txt")
    outputs = [f"v({name})" for name in LVL_UP if not name.startswith("code")] + ["v(act)"]
    outputs += [f"v(code{bit})" for bit in range(6)]
    before = (time >= 43e-6) & (time <= 44.9e-6)
    late = time >= 55e-6
    if np.count_nonzero(before) < 2 or np.count_nonzero(late) < 2:
        raise MeasureError("the VDDD-lost run does not cover its windows")
    supply = float(np.min(vector(vectors, "v(vdd)")[before]))
    low_before = [name for name in outputs if float(np.min(vector(vectors, name)[before])) < 0.9 * supply]
    if low_before:
        raise MeasureError(f"outputs not high before VDDD is lost: {low_before}")
    if float(np.max(vector(vectors, "v(vddd)")[late])) > 0.05:
        raise MeasureError("VDDD is not down in the check window")
    held = {name: vector(vectors, name)[late] for name in outputs}
    figures["undefined"] = undefined_count(held, outputs, 0.1 * float(np.min(vector(vectors, "v(vdd)")[late])))

    # slow VDD ramp
    time, vectors = read_tran(folder / "lvl_ramp.txt")
    supply = vector(vectors, "v(vdd)")
    figures["vgood_on_v"] = rising_at(time, vector(vectors, "v(xdut.vgood)"), supply / 2, supply)
    enable, threshold = vector(vectors, "v(en_d)"), vector(vectors, "v(vddd)") / 2
    figures["en_d_on_v"] = rising_at(time, enable, threshold, supply)
    # Each rise of EN_D restarts the controller, so an early pulse is a failure even if it falls again.
    rises = upward_crossings(enable, threshold)
    if rises != 1:
        raise MeasureError(f"EN_D rises {rises} times on the ramp")
    return figures


def read_printed(path, fields=8):
    """The name = value lines and the decision lines that the cmp decks echo."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values, cases = {}, []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: unreadable value in '{line}'") from None
        elif words and words[0] == "decision":
            try:
                cases.append(tuple(float(word) for word in words[1:]))
            except ValueError:
                raise MeasureError(f"{path}: unreadable decision line '{line}'") from None
            if len(cases[-1]) != fields:
                raise MeasureError(f"{path}: decision line with {len(cases[-1])} fields, not {fields}")
    return values, cases


def require(values, names, source="run.log"):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing from {source}")
    return [values[name] for name in names]


# The offset bench bisects a step within +/- this bracket (mV).
OFFSET_BRACKET_MV = 20.0


def offset_mv(lows, highs, trip, width):
    """The bisection's trip point, only when trials fell on both sides of it and it ended inside the bracket."""
    if lows < 1 or highs < 1:
        raise MeasureError(f"the bisection did not bracket the trip point ({lows:g} trials low, {highs:g} high)")
    if not 0 <= width < 0.1:
        raise MeasureError(f"the bisection ended {width:.3g} mV wide")
    if abs(trip) >= OFFSET_BRACKET_MV - 0.1:
        raise MeasureError(f"trip point {trip:.4g} mV at the end of the bracket")
    return trip


def bench_cmp_offset(folder):
    values, _ = read_printed(folder / "run.log")
    runs, complete, lows, highs, trip, width, active, idle, sign = require(values, (
        "offset_runs", "offset_runs_complete", "offset_trials_low", "offset_trials_high", "offset_trip_mv",
        "offset_width_mv", "idd_active_ua", "idd_idle_ua", "sign_idle"))
    if runs < 1 or complete != runs:
        raise MeasureError(f"{runs - complete:g} of {runs:g} transients stopped before their end")
    if sign > 0.2:
        raise MeasureError(f"SIGN sits at {sign:.3g} of VDD with ACT low")
    return {"offset_mv": offset_mv(lows, highs, trip, width), "idd_active_ua": active, "idd_idle_ua": idle}


# The bisection of the flip must end this narrow, in ns, or it was not a clean flip.
FLIP_WIDTH_NS = 0.05


def aperture(values):
    """Aperture delay and dynamic offset from the flips on the rising and the falling slope."""
    flips, slews = {}, {}
    for slope, early_high in (("rise", True), ("fall", False)):
        early, late, flip, width, slew = require(values, tuple(f"aperture_{slope}_{name}" for name in (
            "early", "late", "ns", "width_ns", "slew_mv_ns")))
        if early_high and not (early > 0.8 and late < 0.2) or not early_high and not (early < 0.2 and late > 0.8):
            raise MeasureError(f"the {slope} slope's bisection did not bracket the flip (SIGN {early:.3g}, {late:.3g})")
        if not 0 <= width <= FLIP_WIDTH_NS:
            raise MeasureError(f"the {slope} slope's flip was found only to {width:.3g} ns")
        if not slew > 0:
            raise MeasureError(f"no slew on the {slope} slope")
        flips[slope], slews[slope] = flip, slew
    delay = (flips["rise"] + flips["fall"]) / 2
    dynamic = (slews["rise"] + slews["fall"]) / 2 * (flips["fall"] - flips["rise"]) / 2
    return delay, dynamic


# The decision window ends 300 ns after the edge, so a SIGN that never crossed is reported at that bound.
DECISION_WINDOW_NS = 300.0


def decision_figures(cases, tolerance_mv=0.15):
    """Wrong decisions and the slowest decision over ranges, slopes and both signs of the input."""
    wanted = {(rng, slope, target) for rng in (0, 1) for slope in (1, -1) for target in (2.5, -2.5)}
    found = {(case[0], case[1], case[2]) for case in cases}
    if found != wanted or len(cases) != len(wanted):
        raise MeasureError(f"decision cases {sorted(found)} are not the eight expected")
    errors, slowest = 0, 0.0
    for rng, slope, target, diff, read, before, delay, ripple in cases:
        if abs(diff - target) > tolerance_mv:
            raise MeasureError(f"range {rng:g}, slope {slope:g}: IN - mean was {diff:.4g} mV, not {target:g} mV")
        right = read > 0.8 if target > 0 else read < 0.2
        primed = before < 0.2 if target > 0 else before > 0.8
        if not (right and primed):
            errors += 1
        slowest = max(slowest, delay if delay > 0 else DECISION_WINDOW_NS)
    return errors, slowest


def bench_cmp(folder):
    values, cases = read_printed(folder / "run.log")
    delay, dynamic = aperture(values)
    errors, slowest = decision_figures(cases)
    figures = {"aperture_ns": delay, "dynamic_offset_mv": dynamic,
               "decision_errors": float(errors), "decision_ns": slowest}
    for rng in (0, 1):
        rising = [case[7] for case in cases if case[0] == rng and case[1] == 1]
        figures[f"ripple_r{rng}_mv"] = sum(rising) / len(rising)
    return figures


BENCHES = {"startup": bench_startup, "bias_startup": bench_bias_startup, "buf_pm": bench_buf_pm, "tune": bench_tune,
           "ac": bench_ac, "main": bench_main, "thd": bench_thd, "ring": bench_ring, "psens": bench_psens,
           "tdrift": bench_tdrift, "idd": bench_idd, "noise": bench_noise, "op": bench_op, "core": bench_core,
           "rf": bench_rf, "cbank": bench_cbank, "refwave": bench_refwave, "dac": bench_dac, "lvl": bench_lvl,
           "cmp": bench_cmp, "cmp_offset": bench_cmp_offset}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](_directory())
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
