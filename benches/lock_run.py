#!/usr/bin/env python3
"""lock bench: the self-tuned filter from a VDD ramp, its controller in Icarus through d_cosim.

With a case name it runs one of the user sequences of `make lock-cases` instead."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path.cwd()
CONTROLLER = [ROOT / "benches" / "lock_cosim.sv", ROOT / "rtl" / "ocobpf_tune.sv"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CODE_BITS = 6
AC_SWEEP = {0: "ac dec 200 300k 6meg", 1: "ac dec 200 600k 12meg"}

# When ngspice rejects a step after Icarus has run ahead, the shim prints this and Icarus waits for
# ngspice to catch up, so the controller reads its inputs up to one analog step late.
TIME_REVERSAL = r"time reversal .* in Icarus Shim VPI"

# The controller's outputs reach the analog block over about 300 um of Metal2.
WIRE_OHMS = 200
WIRE_FARADS = "30f"

# XSPICE lowers trtol from 7 to 1 whenever an A device is present, which took about five times the
# time points; xtrtol puts back the sign-off's own. The AC run, which measures the lock, has no A device.
OPTIONS = """* truncation tolerance of the sign-off's other transients
.options xtrtol=7
* Sparse: with every block drawn, KLU stopped at an edge of REF in both ranges at tt, and Sparse carried
* range 0 through to DONE (range 1 still stops)
.options method=gear reltol=1e-4 sparse"""

# The controller's outputs leave d_cosim 40 ns after its clock edge, more than the largest analog step
# (MAX_STEP), so d_cosim never has to cut a step short for an output that Icarus made in the past. The
# bridges' edges are the plan's 1 ns for logic pins, which the kit's buffers sharpen. With 0.1 ns edges
# or the 1 ns default delay, ngspice stopped at an edge of REF in every search tried (design notes).
COSIM_DELAY = "40n"
BRIDGE_EDGE = "1n"
MAX_STEP = "20n"

# controller ports after the kit's buffers, as d_cosim orders them
OUTPUTS = (["ref", "tune", "pre"] + [f"c{bit}" for bit in reversed(range(CODE_BITS))]
           + ["done", "fail", "settled"])

HEAD = """* ocobpf {title}
.include {header}
.include {netlist}
.include {root}/cells/ocobpf.spice
.include {stdcells}
"""

PINS = """rref vref_src vref 100
rin vin_src vin 50
xdut vdd 0 vin vref itune range en out vddd auto tune_d ref_d pre_d c0_d c1_d c2_d c3_d c4_d c5_d en_d
+ range_d sign_d ocobpf
rload out adc 200
cadc adc 0 5p
"""

TRANSIENT = """
{options}

* VREF and VIN sit at mid-supply; the ITUNE pin is left open
evref vref_src 0 vdd 0 0.5
evin vin_src 0 vdd 0 0.5
{stimulus}
* controller
abridge_in [sign_d en_d range_d start rst_n] [sign_q en_q range_q start_q rst_q] from_vddd
.model from_vddd adc_bridge in_low={half} in_high={half}
acontroller [sign_q en_q range_q start_q rst_q] [{digital}] controller
.model controller d_cosim simulation="ivlng" delay={delay} sim_args=["{vvp}"]
abridge_out [{digital}] [{bridged}] to_vddd
.model to_vddd dac_bridge out_low=0 out_high={vddd} t_rise={edge} t_fall={edge}
{buffers}
.control
set wr_singlescale
set wr_vecnames
save {saved}
{stop_when}
tran 5n {stop}u 0 {max_step}
wrdata {name}.txt {saved}
rusage time
.endc
.end
"""

AC = """
* the code held, the filter in normal mode
vdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vref_src vref_src 0 {vdd_half}
vbias vin_src 0 dc {vdd_half} ac 1
ven en 0 {vdd}
vauto auto 0 {vdd}
vrange range 0 {range_level}
vtune tune_d 0 0
vref_d ref_d 0 0
vpre pre_d 0 0
{code_sources}
.include {root}/benches/nominal_guess.inc
.control
set wr_singlescale
set wr_vecnames
save v(xdut.t)
op
{sweep}
wrdata {name}.txt v(xdut.t)
rusage time
.endc
.end
"""

# Sources of each sequence: VDD, VDDD, EN, AUTO, RANGE, START and the controller's reset, which
# follows VDDD as a power-on reset would. Times in us.
RAMP = "vdd vdd 0 pwl(0 0 10u {vdd})"
VDDD_FIRST = "vvddd vddd 0 {vddd}\nvrst rst_n 0 pwl(0 0 0.1u 0 0.101u {vddd})"
TIED = "ven en vdd 0\nvauto auto vdd 0"
RANGE_LOW = "vrange range 0 0"
RANGE_HIGH = "vrange range vdd 0"
NO_START = "vstart start 0 0"


CASES = {
    # the CI bench: both ranges from a VDD ramp
    "lock_r0": {"stimulus": [RAMP, VDDD_FIRST, TIED, RANGE_LOW, NO_START], "stop": 330, "range": [(0, 0)]},
    "lock_r1": {"stimulus": [RAMP, VDDD_FIRST, TIED, RANGE_HIGH, NO_START], "stop": 330, "range": [(0, 1)]},
    # VDDD comes up 40 us after VDD, its reset released 1 us later
    "vddd_late": {"stimulus": [RAMP, "vvddd vddd 0 pwl(0 0 40u 0 41u {vddd})",
                               "vrst rst_n 0 pwl(0 0 42u 0 42.01u {vddd})", TIED, RANGE_HIGH, NO_START],
                  "stop": 330, "range": [(0, 1)], "off": [(0, 40)]},
    # a 1 ms VDD ramp with EN rising with it
    "slow_ramp": {"stimulus": ["vdd vdd 0 pwl(0 0 1000u {vdd})", VDDD_FIRST, TIED, RANGE_HIGH, NO_START],
                  "stop": 1300, "range": [(0, 1)]},
    # AUTO low for 20 us in the first search, EN low for 20 us in the second
    "drops": {"stimulus": [RAMP, VDDD_FIRST,
                           "ven en 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0 220u 0 220.01u {vdd})",
                           "vauto auto 0 pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vdd})",
                           "vrange range en 0", NO_START],
              "stop": 450, "range": [(0, 1)], "off": [(60.1, 80), (200.1, 220)]},
    # RANGE falls after a lock in range 1
    "range_change": {"stimulus": [RAMP, VDDD_FIRST, TIED,
                                  "vrange range 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0)", NO_START],
                     "stop": 500, "range": [(0, 1), (200, 0)]},
    # START pulsed after a lock
    "start": {"stimulus": [RAMP, VDDD_FIRST, TIED, RANGE_HIGH,
                           "vstart start 0 pwl(0 0 200u 0 200.01u {vddd} 200.2u {vddd} 200.21u 0)"],
              "stop": 350, "range": [(0, 1)]},
}
CI_CASES = ("lock_r0", "lock_r1")


class BenchError(Exception):
    pass


def stdcells():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    path = Path(kit) / STDCELLS
    if not path.is_file():
        raise BenchError(f"no standard-cell netlist at {path}")
    return path


def transient_deck(header, netlist, vvp, vdd, vddd, name):
    case = CASES[name]
    digital = " ".join(f"{port}_q" for port in OUTPUTS)
    bridged = " ".join(f"{port}_x" for port in OUTPUTS)
    buffers = "\n".join(f"xbuf_{port} {port}_b {port}_x vddd 0 sg13g2_buf_1\n"
                        f"rwire_{port} {port}_b {port}_d {WIRE_OHMS}\ncwire_{port} {port}_d 0 {WIRE_FARADS}"
                        for port in OUTPUTS)
    stimulus = "\n".join(case["stimulus"]).format(vdd=vdd, vddd=vddd)
    saved = " ".join(["v(done_d)", "v(fail_d)", "v(settled_d)", "v(xdut.tune)", "v(vdd)", "v(ref_d)", "v(sign_d)",
                      "v(en_d)", "i(vdd)"]
                     + [f"v(c{bit}_d)" for bit in range(CODE_BITS)])
    # A single search ends a microsecond after DONE or FAIL, once the code has settled.
    stop_when = f"stop when v(settled_d) > {vddd / 2}" if name in CI_CASES else ""
    return (HEAD.format(title=f"lock: {name}", header=header, netlist=netlist, root=ROOT, stdcells=stdcells())
            + PINS + TRANSIENT.format(options=OPTIONS, stimulus=stimulus, half=vddd / 2, digital=digital,
                                      bridged=bridged, vvp=vvp, delay=COSIM_DELAY, edge=BRIDGE_EDGE,
                                      max_step=MAX_STEP, vddd=vddd, buffers=buffers, saved=saved,
                                      stop_when=stop_when, stop=case["stop"], name=name))


def ac_deck(header, netlist, vdd, vddd, rng, code, name):
    sources = "\n".join(f"vcode{bit} c{bit}_d 0 {vddd if code >> bit & 1 else 0}" for bit in range(CODE_BITS))
    return (HEAD.format(title=f"lock: f0 at code {code}, range {rng}", header=header, netlist=netlist, root=ROOT,
                        stdcells=stdcells()) + PINS
            + AC.format(vdd=vdd, vddd=vddd, vdd_half=vdd / 2, range_level=vdd if rng else 0, code_sources=sources,
                        root=ROOT, sweep=AC_SWEEP[rng], name=name))


def locks(time, vectors, vddd, settle=0.5e-6):
    """(time, code) of each rise of DONE, the code read settle after it, and FAIL at the end."""
    done = measure.vector(vectors, "v(done_d)", "lock") > vddd / 2
    fail = measure.vector(vectors, "v(fail_d)", "lock")
    bits = [measure.vector(vectors, f"v(c{bit}_d)", "lock") > vddd / 2 for bit in range(CODE_BITS)]
    found = []
    for index in np.nonzero(done[1:] & ~done[:-1])[0] + 1:
        after = np.searchsorted(time, time[index] + settle)
        if after >= len(time):
            raise measure.MeasureError(f"the run ends within {settle * 1e6:g} us of DONE's rise")
        found.append((float(time[index]), sum(int(bits[bit][after]) << bit for bit in range(CODE_BITS))))
    return found, bool(fail[-1] > vddd / 2)


def tune_while_off(time, vectors, windows):
    """The highest TUNE (V) inside the windows (us) where the mode or the controller's supply is off."""
    tune = measure.vector(vectors, "v(xdut.tune)", "lock")
    highest = 0.0
    for start, stop in windows:
        inside = (time >= start * 1e-6) & (time <= stop * 1e-6)
        if not np.any(inside):
            raise measure.MeasureError(f"no samples between {start} and {stop} us")
        highest = max(highest, float(np.max(tune[inside])))
    return highest


def supply_currents(time, vectors, done_at):
    """VDD current (uA) over the last 20 us of the search and over the 0.4 us after DONE, the code
    settled, while the run still lasts."""
    supply = -measure.vector(vectors, "i(vdd)", "lock")
    tuning = measure.average(time, supply, done_at - 20e-6, done_at - 0.1e-6)
    locked = measure.average(time, supply, done_at + 0.1e-6, done_at + 0.5e-6)
    return {"idd_tune_ua": tuning * 1e6, "idd_locked_ua": locked * 1e6}


def range_at(case, moment_us):
    """The range in force at a moment (us) of a case."""
    return [rng for start, rng in case["range"] if start <= moment_us][-1]


def carrier_error(frequency, tank, rng):
    """f0 (zero phase from VIN to T) and its error against the range's carrier in percent."""
    f0 = measure.zero_phase(frequency, tank)
    return f0, (f0 / measure.CARRIER[f"r{rng}"] - 1.0) * 100.0


def f0_at(folder, header, netlist, vdd, vddd, rng, code):
    name = f"ac_r{rng}_code{code}"
    (folder / f"{name}.sp").write_text(ac_deck(header, netlist, vdd, vddd, rng, code, name))
    measure.run_ngspice(folder, name)
    frequency, response = measure.read_ac(folder / f"{name}.txt")
    return carrier_error(frequency, measure.vector(response, "v(xdut.t)", name), rng)


def run_case(folder, header, netlist, vvp, vdd, vddd, name):
    """Figures of one sequence: each lock's time, code and error against the carrier, and FAIL."""
    case = CASES[name]
    (folder / f"{name}.sp").write_text(transient_deck(header, netlist, vvp, vdd, vddd, name))
    measure.run_ngspice(folder, name, harmless=TIME_REVERSAL)
    time, vectors = measure.read_tran(folder / f"{name}.txt")
    found, failed = locks(time, vectors, vddd)
    suffix = name.removeprefix("lock")
    figures = {f"fail{suffix}": int(failed), f"locks{suffix}": len(found)}
    if "off" in case:
        figures[f"tune_off{suffix}_v"] = tune_while_off(time, vectors, case["off"])
    if name == "slow_ramp":
        tune = measure.vector(vectors, "v(xdut.tune)", "lock")
        rising = np.nonzero(tune > vdd / 2)[0]
        supply = measure.vector(vectors, "v(vdd)", "lock")
        figures["tune_vdd_v"] = float(supply[rising[0]]) if len(rising) else 0.0
    if name in CI_CASES and found:
        figures.update(supply_currents(time, vectors, found[0][0]))
    for index, (moment, code) in enumerate(found, 1):
        rng = range_at(case, moment * 1e6)
        f0, error = f0_at(folder, header, netlist, vdd, vddd, rng, code)
        label = suffix if len(case["range"]) == 1 and name in CI_CASES else f"{suffix}_{index}"
        figures[f"lock_time{label}_us"] = moment * 1e6
        figures[f"code{label}"] = code
        figures[f"lock_error{label}_pct"] = error
    return figures


def dac_ends(folder, header, netlist, vdd, vddd):
    """f0 at the DAC's bottom and top codes against each range's carrier."""
    figures = {}
    for rng in (0, 1):
        for code in (0, 2 ** CODE_BITS - 1):
            _, error = f0_at(folder, header, netlist, vdd, vddd, rng, code)
            figures[f"code{code}_r{rng}_error_pct"] = error
    return figures


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = argv[1:] or list(CI_CASES)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        print(f"lock: no corner from signoff ({error})", file=sys.stderr)
        return 1

    figures = {}
    try:
        unknown = [name for name in names if name not in CASES and name != "dac_ends"]
        if unknown:
            raise BenchError(f"no case {', '.join(unknown)}")
        vvp = folder / "controller.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "ocobpf_lock_cosim",
                                *map(str, CONTROLLER)], capture_output=True, text=True)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed:\n{built.stderr.strip()}")
        for name in names:
            if name == "dac_ends":
                figures.update(dac_ends(folder, header, netlist, vdd, vddd))
            else:
                figures.update(run_case(folder, header, netlist, vvp, vdd, vddd, name))
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
