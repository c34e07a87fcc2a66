#!/usr/bin/env python3
"""model bench: block runs give the biquad model's parameters at this corner; the model's f0 against the filter's."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_params as params  # noqa: E402

ROOT = Path.cwd()

# Itune points of the parameter tables, log-spaced over the stated span
ITUNE_POINTS = [5e-6 * 10 ** (k / 6) for k in range(7)]
BREAKDOWN_POINT = 3

# The filter is compared at the span's ends and halfway between the table's points, where the model
# interpolates, so the comparison covers the interpolation as well as the tables.
COMPARE_POINTS = [5e-6] + [5e-6 * 10 ** ((k + 0.5) / 6) for k in range(6)] + [50e-6]

# DC sweeps of the core's ports around their operating point, for the large signal. T is swept at five
# values of P as well, for P's current as a joint function of both. P swings about a third of T at
# resonance, so those rows span less. They share the T sweep's DC run, which saves an operating point:
# every analysis of the core starts with one, at about a thousand Newton iterations.
SWEEP_P = 0.30
SWEEP_T = 0.45
SWEEP_STEPS = 40
ROWS_P = 0.15
ROWS_STEPS = 4

# A short transient of the core, T and P driven as at resonance, gives the skew of the voltage
# follower's halves. A quarter period settles the core's inner nodes and the whole period after it is
# measured.
SKEW_DRIVE = (2.5e6, 0.1, 0.036)
SKEW_PERIODS = 1.25
SKEW_STEP = 4e-9

AC_SWEEP = "dec 50 150k 15meg"

# the bank at each Itune point, three AC points within this share of the carrier
BANK_BAND = 0.02

# The model holds the core off this long after EN rises: the worst core start-up of the startup bench
# (6.2 us at ss_hot, extracted core), rounded up.
STARTUP = 7e-6

SUPPLY = """vdd vdd 0 {{vdd}}
vref_src vref_src 0 {{vdd/2}}
rref vref_src vref 100
ven en 0 {{vdd}}
vrange range 0 0
"""


def guess():
    return (ROOT / "benches" / "nominal_guess.inc").read_text()


def head(title, header, netlist):
    return f"* ocobpf model: {title}\n.include {header}\n.include {netlist}\n"


def range_high():
    """Control lines that set RANGE to the rail, read from the operating point."""
    return "op\nlet rail = v(vdd)\nset rail = \"$&rail\"\nalter vrange dc = $rail\n"


def op_deck(header, netlist):
    """Operating point of the whole filter at each Itune point: the DC of T, P and OUT."""
    lines = [head("filter operating points", header, netlist), measure.fixture(ROOT), "vsig vin_src vin_dc 0\n",
             "ven en 0 {vdd}\n", guess(), ".control\n", "echo \"* filter operating points\" > op_points.txt\n"]
    for current in ITUNE_POINTS:
        lines.append(f"alter iitune dc = {current:.6e}\nop\n")
        lines.append(f"echo \"itune = {current:.6e}\" >> op_points.txt\n")
        lines.append("print v(xdut.t) v(xdut.p) v(out) >> op_points.txt\n")
    lines.append("rusage time\n.endc\n.end\n")
    return "".join(lines)


def filter_deck(header, netlist):
    """The transistor reference: AC of the whole filter at each Itune point, both ranges."""
    lines = [head("filter AC at the Itune points", header, netlist), measure.fixture(ROOT), "vsig vin_src vin_dc 0\n",
             "ven en 0 {vdd}\n", guess(), ".control\nset wr_singlescale\nset wr_vecnames\n",
             "save v(xdut.t) v(out) v(vdd)\n"]
    for rng in (0, 1):
        if rng:
            lines.append(range_high())
        for index, current in enumerate(COMPARE_POINTS):
            lines.append(f"alter iitune dc = {current:.6e}\nac {AC_SWEEP}\n")
            lines.append(f"wrdata filter_r{rng}_{index}.txt v(xdut.t) v(out)\n")
    lines.append("rusage time\n.endc\n.end\n")
    return "".join(lines)


def force_point(point):
    """Itune and the bank's forced T and P of one operating point."""
    current, vt0, vp0, _ = point
    return f"alter iitune dc = {current:.6e}\nalter vtb dc = {vt0:.9g}\nalter vpb dc = {vp0:.9g}\n"


def bank_sweeps(points, rng):
    """The bank at every Itune point near its range's carrier: the C units' triode follows Itune."""
    carrier = params.CARRIER[rng]
    lines = []
    for index, point in enumerate(points):
        lines.append(force_point(point))
        lines.append(f"ac lin 3 {carrier * (1 - BANK_BAND):g} {carrier * (1 + BANK_BAND):g}\n")
        lines.append(f"wrdata bank_r{rng}_{index}.txt i(vtb) i(vpb)\n")
    return "".join(lines)


def passives_deck(header, netlist, points):
    """The bank with its nodes forced at every Itune point, and at the middle one the buffer driven at its
    input and Rf alone, both ranges."""
    middle = points[len(points) // 2]
    current, vt0, vp0, _ = middle
    text = head("bank, buffer and Rf", header, netlist) + SUPPLY + f"""
* bank, its nodes forced at the filter's operating point
xbank vdd 0 range vref vc tb pb ocobpf_cbank
vtb tb 0 dc {vt0:.9g} ac 1
vpb pb 0 dc {vp0:.9g} ac 1

* buffer into the ADC load, its bias from the bias cell
iitune itune 0 dc {current:.6e}
xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias
xbuf vdd 0 en vbn bin out out ocobpf_buf
vbin bin 0 dc {vt0:.9g} ac 1
rload out adc 200
cadc adc 0 5p

* Rf, the input block
xin vdd 0 0 0 rfa vref rfb ocobpf_input
vrfa rfa 0 dc {{vdd/2}} ac 1
vrfb rfb 0 dc {vt0:.9g} ac 0

.control
set wr_singlescale
set wr_vecnames
save i(vtb) i(vpb) i(vbin) i(vrfa) v(out) v(vdd)
op
let vo = v(out)
echo "$&vo" > buffer_op.txt
ac {AC_SWEEP}
wrdata passives_r0.txt i(vbin) i(vrfa) v(out)
{bank_sweeps(points, 0)}{force_point(middle)}{range_high()}ac {AC_SWEEP}
wrdata passives_r1.txt i(vbin) i(vrfa) v(out)
{bank_sweeps(points, 1)}rusage time
.endc
.end
"""
    return text


def core_deck(header, netlist, points):
    """The drawn core with T and P forced at the filter's operating point: two-port AC, DC sweeps, and a
    short transient with both driven."""
    lines = [head("core two-port", header, netlist), SUPPLY, """
iitune itune 0 dc 16u
xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias
xcore vdd 0 en vc vref vcasp vcasn tc pc ocobpf_core
vtc tc 0 dc {vdd/2} ac 0 sin({vdd/2} 0 1meg)
vpc pc 0 dc {vdd/2} ac 0 sin({vdd/2} 0 1meg)

.control
set wr_singlescale
set wr_vecnames
save i(vtc) i(vpc) v(tc) v(pc)
"""]
    for index, (current, vt0, vp0, _) in enumerate(points):
        lines.append(f"alter iitune dc = {current:.6e}\nalter vtc dc = {vt0:.9g}\nalter vpc dc = {vp0:.9g}\n")
        lines.append(f"alter vtc ac = 1\nalter vpc ac = 0\nac {AC_SWEEP}\nwrdata core_t_{index}.txt i(vtc) i(vpc)\n")
        lines.append(f"alter vtc ac = 0\nalter vpc ac = 1\nac {AC_SWEEP}\nwrdata core_p_{index}.txt i(vtc) i(vpc)\n")
        step = 2 * SWEEP_P / SWEEP_STEPS
        lines.append(f"dc vpc {vp0 - SWEEP_P:.9g} {vp0 + SWEEP_P + step / 2:.9g} {step:.9g}\n")
        lines.append(f"wrdata sweep_p_{index}.txt i(vtc) i(vpc)\n")
        step = 2 * SWEEP_T / SWEEP_STEPS
        row = 2 * ROWS_P / ROWS_STEPS
        lines.append(f"alter vpc dc = {vp0:.9g}\n")
        lines.append(f"dc vtc {vt0 - SWEEP_T:.9g} {vt0 + SWEEP_T + step / 2:.9g} {step:.9g} "
                     f"vpc {vp0 - ROWS_P:.9g} {vp0 + ROWS_P + row / 2:.9g} {row:.9g}\n")
        lines.append(f"wrdata sweep_t_{index}.txt i(vtc) i(vpc)\n")

        # The transient starts from the operating point at P's DC value, so P's DC is moved to where
        # its sine starts.
        frequency, swing_t, swing_p = SKEW_DRIVE
        lines.append(f"alter @vtc[sin] = [ {vt0:.9g} {swing_t:g} {frequency:g} 0 0 0 ]\n")
        lines.append(f"alter @vpc[sin] = [ {vp0:.9g} {swing_p:g} {frequency:g} 0 0 -90 ]\n")
        lines.append(f"alter vpc dc = {vp0 - swing_p:.9g}\n")
        lines.append(f"tran {SKEW_STEP:g} {SKEW_PERIODS / frequency:g} 0 {SKEW_STEP:g}\n")
        lines.append(f"wrdata skew_{index}.txt v(tc) v(pc) i(vtc) i(vpc)\n")
    lines.append("rusage time\n.endc\n.end\n")
    return "".join(lines)


def followers_deck(header, netlist, point):
    """The followers' schematics alone, for the breakdown: CF driven at X, VF driven at X and at Y."""
    current, vt0, vp0, _ = point
    schematics = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in ("ocobpf_cf", "ocobpf_vf")
                         if f".subckt {cell} " not in Path(netlist).read_text().lower())
    return head("schematic followers", header, netlist) + SUPPLY + schematics + f"""iitune itune 0 dc {current:.6e}
xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias

* CF: X forced and driven, Z+ and Z- held at the nodes' own DC
xcf vdd 0 en vc vref vcasp vcasn cx czp czn ocobpf_cf
vcx cx 0 dc {vp0:.9g} ac 1
vczp czp 0 dc {vt0:.9g}
vczn czn 0 dc {vp0:.9g}

* VF driven at X, and a second one driven at Y
xvfx vdd 0 en vc vy1 vx1 ocobpf_vf
vvy1 vy1 0 dc {vt0:.9g}
vvx1 vx1 0 dc {vp0:.9g} ac 1
xvfy vdd 0 en vc vy2 vx2 ocobpf_vf
vvy2 vy2 0 dc {vt0:.9g} ac 1
vvx2 vx2 0 dc {vp0:.9g}

.control
set wr_singlescale
set wr_vecnames
save i(vcx) i(vczp) i(vczn) i(vvx1) i(vvx2)
ac dec 10 100k 200k
wrdata followers.txt i(vcx) i(vczp) i(vczn) i(vvx1) i(vvx2)
rusage time
.endc
.end
"""


def ngspice(folder, name, text):
    """Runs one deck in the run folder; a non-zero exit or an error line fails the bench."""
    (folder / f"{name}.sp").write_text(text)
    measure.run_ngspice(folder, name)


def icarus(folder, parameter_file, points):
    """Runs the model's impulse bench in Icarus for each Itune point and range."""
    build = folder / "model.vvp"
    sources = [ROOT / "model" / "ocobpf_biquad.sv", ROOT / "model" / "ocobpf_biquad_impulse.sv"]
    compile_log = subprocess.run(["iverilog", "-g2012", f"-Pocobpf_biquad_impulse.PARAMS=\"{parameter_file}\"",
                                  "-s", "ocobpf_biquad_impulse", "-o", str(build)] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {compile_log.stderr.strip()[:400]}")
    cases = [(rng, index, current) for rng in (0, 1) for index, current in enumerate(points)]

    def one(case):
        rng, index, current = case
        out = folder / f"model_r{rng}_{index}.txt"
        args = ["vvp", "-n", str(build), f"+range={rng}",
                f"+itune={current:.6e}", f"+out={out}"]
        result = subprocess.run(args, capture_output=True, text=True)
        if result.returncode != 0 or "impulse done" not in result.stdout:
            raise measure.MeasureError(f"model run r{rng} point {index} failed: {result.stdout[-300:]}{result.stderr[-300:]}")
        return case, out

    with ThreadPoolExecutor(max_workers=3) as pool:
        return list(pool.map(one, cases))


def main():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise measure.MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    top = params.top_cell((ROOT / "cells" / "ocobpf.spice").read_text())

    # the filter's reference runs start at once, the block runs once the operating points are known
    with ThreadPoolExecutor(max_workers=3) as pool:
        reference = pool.submit(ngspice, folder, "filter", filter_deck(header, netlist))
        ngspice(folder, "op", op_deck(header, netlist))
        points = params.read_op_points(folder / "op_points.txt", len(ITUNE_POINTS))
        jobs = [pool.submit(ngspice, folder, "core", core_deck(header, netlist, points)),
                pool.submit(ngspice, folder, "passives", passives_deck(header, netlist, points))]
        ngspice(folder, "followers", followers_deck(header, netlist, points[BREAKDOWN_POINT]))
        for job in jobs + [reference]:
            job.result()

    table = params.extract(folder, points, top, corner, SWEEP_P, SWEEP_T, SWEEP_STEPS, STARTUP,
                           (ROWS_STEPS, ROWS_P), SKEW_DRIVE[0])
    parameter_file = folder / "model_params.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise measure.MeasureError("SIGNOFF_VDD must be set")
    parameter_file.write_text(params.format_file(table, f"benches/model_run.py at corner {corner}", vdd))

    model_runs = icarus(folder, parameter_file, COMPARE_POINTS)
    figures = params.compare(folder, model_runs, len(COMPARE_POINTS))
    figures.update(params.breakdown(folder / "followers.txt"))
    figures["skew_left"] = max(point["skew_left"] for point in table["points"])
    figures["skew_lag_ns"] = max(1e9 * point["skew_lag"] for point in table["points"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
