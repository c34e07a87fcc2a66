#!/usr/bin/env python3
"""Input-referred noise over the -3 dB band, broken down by source, and doc/noise-sources.md from the runs."""

import argparse
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise_sources.sp"
RUNS = ROOT / "build" / "noise-sources"
DOC = ROOT / "doc" / "noise-sources.md"
CONFIG = "signoff/ocobpf.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RANGES = ("r0", "r1")
BOLTZMANN = 1.380649e-23

# how far the groups' sum may sit from the total before the breakdown is refused
SUM_TOLERANCE = 1e-3

# how far Rf's share may sit from 4kT*Rf before the kit's rppd is taken to make the wrong noise
RF_TOLERANCE = 0.1

# how far the breakdown's total may sit from the sign-off noise bench's at the same corner
TOTAL_TOLERANCE = 0.005


# netlist

@dataclass
class Element:
    name: str
    nets: list
    model: str
    value: str = ""


@dataclass
class Device:
    path: str
    block: str
    kind: str
    nets: list
    group: str = ""

    @property
    def gate(self):
        return self.nets[1] if self.kind == "mos" else None


def read_netlist(text):
    """Top-level elements under '' and each subcircuit's ports and elements, all in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    scopes = {"": {"ports": [], "elements": {}}}
    current, in_control = "", False
    for line in lines:
        words = line.split()
        keyword = words[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"unreadable subcircuit line: {line}")
            current = words[1]
            scopes[current] = {"ports": [w for w in words[2:] if "=" not in w], "elements": {}}
        elif keyword == ".ends":
            current = ""
        elif keyword.startswith("."):
            continue
        else:
            scopes[current]["elements"][keyword] = element(words, line)
    return scopes


def element(words, line):
    name, letter = words[0], words[0][0]
    if letter == "x":
        nets = [w for w in words[1:] if "=" not in w]
        if len(nets) < 2:
            raise MeasureError(f"unreadable instance line: {line}")
        return Element(name, nets[:-1], nets[-1])
    if letter == "m":
        if len(words) < 6:
            raise MeasureError(f"unreadable element line: {line}")
        return Element(name, words[1:5], words[5])
    if len(words) < 3:
        raise MeasureError(f"unreadable element line: {line}")
    return Element(name, words[1:3], letter, words[3] if len(words) > 3 else "")


KINDS = {"sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "rppd": "rppd", "cap_cmim": "cap",
         "r": "r", "c": "c", "l": "l", "v": "v", "i": "i"}


def resolve(scopes, name):
    """The leaf device behind one noise vector's device name, with its nets seen from its block.

    'n.xdut.xcore.x12.nsg13_hv_pmos' is instance x12 of the core, and 'rin' an element of the testbench.
    Blocks are the instances of the top cell (xcore, xbias, ...), 'ocobpf' for the top cell's own
    elements and 'bench' for the fixture's.
    """
    tokens = name.lower().split(".")
    path = tokens if len(tokens) == 1 else tokens[1:]
    scope, trail = "", []
    for depth, token in enumerate(path):
        found = scopes.get(scope, {}).get("elements", {}).get(token)
        if found is None:
            raise MeasureError(f"noise vector {name}: no element {token} under "
                               f"{'.'.join(step for step, _ in trail) or 'the top'}")
        trail.append((token, found))
        if found.model not in scopes or depth == len(path) - 1:
            break
        scope = found.model

    leaf = trail[-1][1]
    if leaf.model in scopes:
        raise MeasureError(f"noise vector {name}: {leaf.name} is a subcircuit of ours, not a device")
    if len(trail) == 1:
        block, start = "bench", 0
    elif len(trail) == 2:
        block, start = "ocobpf", 1
    else:
        block, start = trail[1][0], 2
    nets = list(leaf.nets)
    for depth in range(len(trail) - 2, start - 1, -1):
        instance, subckt = trail[depth][1], scopes[trail[depth][1].model]
        ports = dict(zip(subckt["ports"], instance.nets))
        nets = [ports.get(net, f"{instance.name}_{net}") for net in nets]
    kind = KINDS.get(leaf.model, leaf.model)
    return Device(".".join(token for token, _ in trail), block, kind, nets)


# groups

@dataclass(frozen=True)
class Rule:
    group: str
    block: str
    kind: str = ""
    touches: frozenset = frozenset()
    gate: frozenset = frozenset()
    within: frozenset = frozenset()
    shorted: bool = False

    def matches(self, device):
        nets = set(device.nets)
        return (device.block == self.block
                and (not self.kind or device.kind == self.kind)
                and (not self.touches or bool(nets & self.touches))
                and (not self.gate or device.gate in self.gate)
                and (not self.within or nets <= self.within)
                and (not self.shorted or (device.kind == "mos" and len(set(device.nets[:3])) == 1)))


def nets(*names):
    return frozenset(names)


# sources in the order of the tables, with the devices each one holds
GROUPS = {
    "rf": ("Rf", "the 40 kohm rppd bars from VIN to T"),
    "cf_x": ("CF X stage", "the current follower's class-AB pair on X (XMO3, XMO4)"),
    "cf_vcn": ("CF shifter bias", "the current follower's VCN bias, an Itune/4 copy into a diode and its filter (XMB1, XMB2, XRBF, XCBF)"),
    "cf_shift": ("CF level shifters", "the current follower's level shifters from VREF to A and B (XMS1 to XMS5)"),
    "cf_zplus": ("CF Z+ mirrors", "the mirror inputs and the Z+ outputs, with cascodes (XMP1, XMP2, XMN1, XMN2)"),
    "cf_zminus": ("CF Z- mirrors", "the copies to Z- and the Z- sink and source, with cascodes (XMP3, XMN3, XMQ, XMR)"),
    "cf_degen": ("CF degeneration", "the mirrors' source resistors (XRP, XRN, XRQ, XRR)"),
    "vf_x": ("VF X stage", "the voltage follower's pair on X and its dummy loads"),
    "vf_vcn": ("VF shifter bias", "the voltage follower's VCN bias and its filter (XMB1, XMB2, XRBF, XCBF)"),
    "vf_shift": ("VF level shifters", "the voltage follower's level shifters from T to A and B (XMS1 to XMS5)"),
    "bias_replica": ("Itune replica", "the Itune replica and its switch, which set VC (XMR, XMSW)"),
    "bias_cascode": ("cascode bias", "the stacks that set VCASN and VCASP"),
    "bias_beta": ("beta multiplier", "the beta multiplier, its start-up and the VBN and VBP outputs"),
    "cbank": ("C bank", "C and Cf with their series resistors, switches, keepers and range drive"),
    "buffer": ("buffer", "the output buffer"),
    "front": ("tuning front", "the input switch and reference divider, level shifters, DAC and comparator"),
    "enable": ("enable and hold", "enable inverters, hold switches, power-down clamps and the start-up pull-up"),
    "dummies": ("dummies", "shorted dummy fingers of the drawn core"),
    "ties": ("extraction ties", "the 1e15 ohm resistors that extraction puts on floating nets"),
    "bench": ("testbench", "the testbench's source, VREF and ADC-load resistors"),
}

ENABLE = nets("en", "enb", "xcf_enb", "xvf_enb")

# first match wins
RULES = (
    Rule("bench", "bench"),
    Rule("rf", "xin", kind="rppd"),

    # core
    Rule("enable", "xcore", kind="mos", gate=ENABLE),
    Rule("dummies", "xcore", shorted=True),
    Rule("ties", "xcore", kind="r"),
    Rule("vf_x", "xcore", kind="mos", gate=nets("xvf_a", "xvf_b"), touches=nets("p")),
    Rule("vf_x", "xcore", touches=nets("xvf_dp", "xvf_dn", "xvf_sp1", "xvf_sn1")),
    Rule("vf_vcn", "xcore", touches=nets("xvf_vcn", "xvf_vcnf"),
         within=nets("xvf_vcn", "xvf_vcnf", "vc", "vdd", "vss")),
    Rule("vf_shift", "xcore", touches=nets("xvf_a", "xvf_b", "xvf_s1")),
    Rule("cf_x", "xcore", kind="mos", gate=nets("xcf_a", "xcf_b"), touches=nets("p")),
    Rule("cf_vcn", "xcore", touches=nets("xcf_vcn", "xcf_vcnf"),
         within=nets("xcf_vcn", "xcf_vcnf", "vc", "vdd", "vss")),
    Rule("cf_shift", "xcore", touches=nets("xcf_a", "xcf_b", "xcf_s1")),
    Rule("cf_degen", "xcore", kind="rppd"),
    Rule("cf_zplus", "xcore", touches=nets("xcf_dp1", "xcf_dp2", "xcf_dn1", "xcf_dn2")),
    Rule("cf_zminus", "xcore", touches=nets(
        "xcf_dp3", "xcf_dn3", "xcf_ni", "xcf_ni1", "xcf_nq2", "xcf_nq3", "xcf_sq1", "xcf_sq2", "xcf_sq3",
        "xcf_pi", "xcf_pi1", "xcf_pr2", "xcf_pr3", "xcf_sr1", "xcf_sr2", "xcf_sr3")),

    # bias
    Rule("bias_replica", "xbias", touches=nets("itune")),
    Rule("bias_replica", "xbias", within=nets("vc", "vdd")),
    Rule("enable", "xbias", kind="mos", gate=nets("en", "enb")),
    Rule("bias_cascode", "xbias", touches=nets("vcasn", "vcasp", "cns", "cn", "cnr", "cps", "cpn", "cp", "cpr")),
    Rule("bias_beta", "xbias", touches=nets("ng", "pg", "ns", "su", "vbn", "vbp")),

    Rule("cbank", "xbank"),
    Rule("buffer", "xbuf"),
    Rule("front", "xin"),
    Rule("front", "xlvl"),
    Rule("front", "xdac"),
    Rule("front", "xcmp"),
)


def block_ports(scopes, block):
    """Nets that leave a block, which say nothing of a device's group."""
    if block == "bench":
        return {"0"}
    top = scopes[""]["elements"].get("xdut")
    if top is None or top.model not in scopes:
        raise MeasureError("the testbench has no instance xdut of a subcircuit of ours")
    if block == "ocobpf":
        return set(scopes[top.model]["ports"]) | {"0"}
    instance = scopes[top.model]["elements"][block]
    return set(scopes[instance.model]["ports"]) | {"0"}


def assign(devices, scopes, rules=RULES):
    """Each device's group by the rules, and the group of its neighbours where no rule names it.

    Extraction names some nets by position only (net_27_02_170_37), so a Z- cascode finger can touch
    nothing but P, VCASN and such a net. It then takes the group of the devices that share that net.
    """
    for device in devices:
        device.group = next((rule.group for rule in rules if rule.matches(device)), "")

    outer = {block: block_ports(scopes, block) for block in {device.block for device in devices}}
    changed = True
    while changed:
        changed = False
        on_net = {}
        for device in devices:
            if device.group:
                for net in device.nets:
                    on_net.setdefault((device.block, net), set()).add(device.group)
        for device in devices:
            if device.group:
                continue
            found = set()
            for net in device.nets:
                if net not in outer[device.block]:
                    found |= on_net.get((device.block, net), set())
            if len(found) == 1:
                device.group = found.pop()
                changed = True

    missing = [f"{device.path} ({' '.join(device.nets)})" for device in devices if not device.group]
    if missing:
        raise MeasureError(f"{len(missing)} devices in no group: {', '.join(missing[:5])}")
    return devices


# spectra

def read_raw(path):
    """Vector names and a (points, vectors) array from a real binary raw file of ngspice."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    fields, names, listing = {}, [], False
    for line in data[:marker].decode("latin-1").splitlines():
        if listing:
            parts = line.split("\t")
            if len(parts) < 4 or parts[0] or parts[1] != str(len(names)):
                raise MeasureError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[2])
        elif line.startswith("Variables:"):
            listing = True
        else:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no count of variables or points") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if count != len(names) or count < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds nan or inf")
    return names, values


def device_spectra(names, values):
    """Frequency, the total output noise density and each device's own density, by device name.

    ngspice lists a device's total as onoise_NAME and each of its generators as onoise_NAME_GENERATOR,
    so a vector is a device's total when no shorter vector name is a prefix of it up to an underscore.
    """
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasureError("the raw file holds no noise spectra")
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising in the raw file")
    candidates = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    spectra = {}
    for column, name in enumerate(names):
        if name not in candidates:
            continue
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise")]
        if any(name[:index] in candidates for index in cuts):
            continue
        if name[len("onoise_"):] in spectra:
            raise MeasureError(f"device {name} appears twice")
        spectra[name[len("onoise_"):]] = values[:, column]
    if not spectra:
        raise MeasureError("the raw file holds no device spectra; the noise command needs its last argument")
    return frequency, values[:, names.index("onoise_spectrum")], spectra


def group_powers(frequency, total, spectra, devices):
    """Each group's output noise power density (V^2/Hz) on the raw file's frequencies.

    The devices' powers must add up to the total at every frequency, so that no source is missed.
    """
    powers = {}
    for name, density in spectra.items():
        group = devices[name].group
        powers[group] = powers.get(group, 0.0) + density ** 2
    summed = sum(powers.values())
    if np.any(total <= 0):
        raise MeasureError("the total noise density is not positive everywhere")
    worst = float(np.max(np.abs(summed - total ** 2) / total ** 2))
    if worst > SUM_TOLERANCE:
        raise MeasureError(f"device spectra add up to within {100 * worst:.2g} % of the total only")
    return powers


def referred(frequency, power, grid, response, carrier):
    """Input-referred uVrms over the -3 dB band of one power density, as measure.noise_uvrms takes it.

    ngspice steps .noise and .ac slightly differently over the same span, so the power is carried over
    to the ac frequencies first, which keeps the groups' powers adding up to the total.
    """
    _, low, high, _ = measure.band(grid, response)
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError("the -3 dB band reaches outside the noise sweep")
    return measure.noise_uvrms(grid, np.sqrt(np.interp(grid, frequency, power)), response, carrier)


# device names

OWNERS = {"xcf": "CF", "xvf": "VF", "xcore": "core", "xbias": "bias", "xbank": "C bank", "xbuf": "buffer",
          "xin": "input", "xlvl": "level shifters", "xdac": "DAC", "xcmp": "comparator", "ocobpf": "top",
          "bench": "testbench"}


def signature(kind, terminals):
    """What identifies a device by its nets, with drain and source (or a resistor's ends) either way round."""
    if kind == "mos":
        return kind, terminals[1], frozenset(terminals[0:3:2]), tuple(terminals[3:])
    return kind, frozenset(terminals[:2]), tuple(terminals[2:])


def schematic_labels(scopes, cell, owner):
    """Each schematic device of one cell by its signature, with nets named as the extracted netlist names them."""
    labels = {}

    def walk(scope, prefix, mapping, owner):
        for element in scopes[scope]["elements"].values():
            terminals = [net if net == "0" else mapping.get(net, prefix + net) for net in element.nets]
            if element.model in scopes:
                ports = scopes[element.model]["ports"]
                walk(element.model, f"{prefix}{element.name}_", dict(zip(ports, terminals)), element.name)
            else:
                key = signature(KINDS.get(element.model, element.model), terminals)
                labels.setdefault(key, []).append(f"{element.name.upper()} ({OWNERS.get(owner, owner)})")

    if cell not in scopes:
        raise MeasureError(f"no schematic of {cell} to name its devices")
    walk(cell, "", {port: port for port in scopes[cell]["ports"]}, owner)
    return labels


def label(device, labels):
    if device.block in ("bench", "ocobpf"):
        return f"{device.path.split('.')[-1].upper()} ({OWNERS[device.block]})"
    names = labels.get(device.block, {}).get(signature(device.kind, device.nets))
    if names:
        return " or ".join(names)
    return f"{device.kind} on {' '.join(device.nets)} ({OWNERS.get(device.block, device.block)})"


def block_labels(scopes, schematic):
    """Schematic names for the devices of each block of the top cell."""
    top = scopes[""]["elements"]["xdut"].model
    return {name: schematic_labels(schematic, element.model, name)
            for name, element in scopes[top]["elements"].items() if element.model in scopes}


# one run

def largest(frequency, spectra, devices, labels, grid, response, carrier, count=8):
    """The devices with most noise, each extracted finger added to the schematic device it belongs to."""
    merged = {}
    for name, density in spectra.items():
        device = devices[name]
        key = (device.block, signature(device.kind, device.nets))
        entry = merged.setdefault(key, {"label": label(device, labels), "group": device.group, "fingers": 0,
                                        "power": 0.0})
        entry["fingers"] += 1
        entry["power"] = entry["power"] + density ** 2
    found = [{"label": entry["label"], "group": entry["group"], "fingers": entry["fingers"],
              "uvrms": referred(frequency, entry["power"], grid, response, carrier)} for entry in merged.values()]
    return sorted(found, key=lambda entry: -entry["uvrms"])[:count]


def breakdown(folder, rng, scopes, labels, temperature):
    """Groups, largest devices and Rf's own check of one range, from the files the deck wrote."""
    carrier = measure.CARRIER[rng]
    grid, vectors = measure.read_ac(folder / f"sources_ac_{rng}.txt")
    response = measure.vector(vectors, "v(out)")

    # the total as the sign-off noise bench takes it
    names, rows = measure.read_table(folder / f"sources_total_{rng}.txt")
    if names[:2] != ["frequency", "onoise_spectrum"]:
        raise MeasureError(f"sources_total_{rng}.txt: expected frequency and onoise_spectrum, got {names}")
    total = measure.noise_uvrms(grid, np.interp(grid, rows[:, 0], rows[:, 1]), response, carrier)

    frequency, spectrum, spectra = device_spectra(*read_raw(folder / f"sources_{rng}.raw"))
    devices = {name: resolve(scopes, name) for name in spectra}
    assign(list(devices.values()), scopes)
    groups = {group: referred(frequency, power, grid, response, carrier)
              for group, power in group_powers(frequency, spectrum, spectra, devices).items()}
    summed = math.sqrt(sum(value ** 2 for value in groups.values()))
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"{rng}: groups add up to {summed:.4g} uVrms, the total is {total:.4g}")

    rf = [name for name, device in devices.items() if device.group == "rf"]
    if len(rf) != 1:
        raise MeasureError(f"{rng}: {len(rf)} noise vectors for Rf")
    return {
        "total_uvrms": total,
        "groups": groups,
        "largest": largest(frequency, spectra, devices, labels, grid, response, carrier),
        "rf": rf_check(grid, vectors, response, carrier, temperature, series_resistance(scopes),
                       referred(frequency, spectra[rf[0]] ** 2, grid, response, carrier)),
    }


def series_resistance(scopes):
    """The testbench's source resistor rin, through which the ac run reads the current in Rf."""
    try:
        return float(scopes[""]["elements"]["rin"].value)
    except (KeyError, ValueError):
        raise MeasureError("the testbench's rin has no plain value") from None


def rf_check(grid, vectors, response, carrier, temperature, series, from_noise):
    """Rf's share from .noise beside 4kT*Rf times the transfer from VIN.

    Rf is read from the ac run at the bottom of the sweep. Near the carrier little current flows
    through it, and its own capacitance to the substrate would spoil the reading.
    """
    source, pin, tank = (measure.vector(vectors, name)[0] for name in ("v(vin_src)", "v(vin)", "v(xdut.t)"))
    resistance = ((pin - tank) * series / (source - pin)).real
    if not resistance > 0:
        raise MeasureError("Rf reads no positive resistance in the ac run")
    density = np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance) * np.abs(response)
    expected = measure.noise_uvrms(grid, density, response, carrier)
    if abs(from_noise / expected - 1) > RF_TOLERANCE:
        raise MeasureError(f"Rf gives {from_noise:.4g} uVrms in .noise against {expected:.4g} from 4kT*Rf")
    return {"noise_uvrms": from_noise, "thermal_uvrms": expected, "resistance_ohm": float(resistance),
            "at_hz": float(grid[0])}


def deck(header, netlist):
    """The deck with sign-off's header and netlist, and its own includes made absolute."""
    title, body = DECK.read_text().split("\n", 1)
    if ".include benches/fixture.inc\n" not in body:
        raise MeasureError(f"{DECK.name} does not include benches/fixture.inc")
    body = body.replace(".include benches/fixture.inc\n", measure.fixture(ROOT))
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder, temperature = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_TEMP")
    if not (header and netlist and folder and temperature):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    folder = Path(folder)
    (folder / "noise_sources.sp").write_text(deck(header, netlist))

    measure.run_ngspice(folder, "noise_sources")
    text = (folder / "noise_sources.log").read_text(errors="replace")

    # what the deck simulated: sign-off's netlist, the top cell and the fixture
    scopes = read_netlist("\n".join([Path(netlist).read_text(), (ROOT / "cells" / "ocobpf.spice").read_text(),
                                      (ROOT / "benches" / "fixture.inc").read_text(), DECK.read_text()]))
    schematic = read_netlist("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    labels = block_labels(scopes, schematic)

    found = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": float(temperature), "ranges": {}}
    for rng in RANGES:
        itune = re.search(rf"^itune_{rng} = (\S+)$", text, re.MULTILINE)
        if not itune:
            raise MeasureError(f"the log gives no placed Itune for {rng}")
        found["ranges"][rng] = breakdown(folder, rng, scopes, labels, float(temperature))
        found["ranges"][rng]["itune_ua"] = float(itune[1]) * 1e6
    (folder / "sources.json").write_text(json.dumps(found, indent=1) + "\n")

    for rng, figures in found["ranges"].items():
        print(f"vn_in_{rng}_uvrms = {figures['total_uvrms']:.6g}")
        for group, value in figures["groups"].items():
            print(f"{rng}_{group}_uvrms = {value:.6g}")
        rf = figures["rf"]
        print(f"* {rng} Rf {rf['resistance_ohm'] / 1e3:.4g} kohm: {rf['noise_uvrms']:.4g} uVrms from .noise, "
              f"{rf['thermal_uvrms']:.4g} uVrms from 4kT*Rf times the transfer")
        for entry in figures["largest"][:3]:
            print(f"* {rng} large: {entry['label']}, {entry['fingers']} fingers, {entry['uvrms']:.4g} uVrms")


# document

@dataclass
class Corner:
    sources: dict = field(default_factory=dict)
    signoff: dict = field(default_factory=dict)
    simulated: set = field(default_factory=set)


SIMULATED = re.compile(r"^Not a sign-off\. Schematic of (?P<blocks>.+?); runs in ")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


def read_corner(runs, corner):
    """The breakdown of one corner and the sign-off noise bench's figures beside it."""
    found = Corner()
    for bench in ("noise_sources", "noise"):
        log = Path(runs) / bench / corner / "signoff.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        said = [SIMULATED.match(line.strip()) for line in log.read_text(errors="replace").splitlines()]
        said = [match for match in said if match]
        if not said:
            raise MeasureError(f"{log}: says nothing of what was simulated")
        for match in said:
            found.simulated |= {name.strip() for name in match["blocks"].split(",")}

    path = Path(runs) / "noise_sources" / corner / "sim" / "spec" / "noise_sources" / corner / "sources.json"
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the breakdown run failed")
    try:
        found.sources = json.loads(path.read_text())
        for rng in RANGES:
            found.sources["ranges"][rng]["groups"]
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{path}: unreadable") from None

    path = Path(runs) / "noise" / corner / "sim" / "spec" / "noise" / corner / "post.log"
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the sign-off noise run failed")
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found.signoff[match["name"]] = float(match["value"])
            except ValueError:
                raise MeasureError(f"{path}: unreadable figure {line!r}") from None
    for rng in RANGES:
        if f"vn_in_{rng}_uvrms" not in found.signoff:
            raise MeasureError(f"{path}: no vn_in_{rng}_uvrms")
    return found


def share_table(corners, rng):
    names = list(corners)
    lines = ["| source | " + " | ".join(names) + " |", "|---|" + "---:|" * len(names)]
    totals = {name: corners[name].sources["ranges"][rng]["total_uvrms"] for name in names}
    for group, (text, _) in GROUPS.items():
        cells = []
        for name in names:
            value = corners[name].sources["ranges"][rng]["groups"].get(group, 0.0)
            cells.append(f"{value:.1f} ({100 * value ** 2 / totals[name] ** 2:.1f} %)")
        lines.append(f"| {text} | " + " | ".join(cells) + " |")
    lines.append("| total | " + " | ".join(f"{totals[name]:.1f}" for name in names) + " |")
    lines.append("| sign-off noise bench | " + " | ".join(
        f"{corners[name].signoff[f'vn_in_{rng}_uvrms']:.1f}" for name in names) + " |")
    lines.append("| placed Itune (uA) | " + " | ".join(
        f"{corners[name].sources['ranges'][rng]['itune_ua']:.1f}" for name in names) + " |")
    return lines


def check_totals(corners):
    """The breakdown's total must be the sign-off bench's figure, since both run the same circuit."""
    for name, corner in corners.items():
        for rng in RANGES:
            ours = corner.sources["ranges"][rng]["total_uvrms"]
            theirs = corner.signoff[f"vn_in_{rng}_uvrms"]
            if abs(ours / theirs - 1) > TOTAL_TOLERANCE:
                raise MeasureError(f"{name} {rng}: breakdown total {ours:.4g} uVrms, sign-off bench {theirs:.4g}")


def wrap(text):
    return textwrap.wrap(text, 105)


def render(corners, commit, drawn):
    schematic = sorted(set().union(*(corner.simulated for corner in corners.values())))
    lines = [
        "This file is written by benches/noise_sources.py from the runs of `make noise-sources`.",
        "",
        "# Noise sources",
        "",
        *wrap("The noise row takes the output noise density over the -3 dB band, integrates its square and "
              "divides the root by the gain at the carrier, so it reads in uVrms at VIN. Here that figure is split "
              "by source. ngspice's .noise gives each device's own output noise density, we add the devices' "
              "powers by source, and each source is integrated and referred to VIN in the same way. The sources' "
              "powers add up to the total, so the percent beside each figure is its share of the total power."),
        "",
        *wrap(f"The runs were made at commit {commit}, at the four sign-off corners with Itune placed on each "
              f"carrier, on the schematic of {', '.join(schematic)} and the extracted layout of "
              f"{', '.join(drawn)}. At each corner `signoff sim benches/noise_sources.toml noise_sources` made the "
              "breakdown, and `signoff sim benches/noise_sources.toml noise` the sign-off figure beside it."),
        "",
        "| source | devices |",
        "|---|---|",
    ]
    lines += [f"| {text} | {devices} |" for text, devices in GROUPS.values()]

    for rng, title in (("r0", "Range 0, 1.25 MHz"), ("r1", "Range 1, 2.5 MHz")):
        lines += ["", f"## {title}", "", "Input-referred noise in uVrms, and each source's percent of the total power.",
                  ""]
        lines += share_table(corners, rng)

    lines += ["", "## Largest devices at tt", "",
              *wrap("The fingers of each device in the extracted core are added up and named after the schematic "
                    "device with the same nets."),
              ""]
    lines += ["| range | device | fingers | source | uVrms |", "|---|---|---:|---|---:|"]
    for rng in RANGES:
        for entry in corners["tt"].sources["ranges"][rng]["largest"][:5]:
            lines.append(f"| {rng[1]} | {entry['label']} | {entry['fingers']} | {GROUPS[entry['group']][0]} | "
                         f"{entry['uvrms']:.1f} |")

    lines += ["", "## Noise of Rf", "",
              *wrap("Rf is an rppd, whose noise comes from the kit's model. To check that the model makes noise in "
                    ".noise, Rf's share is set beside 4kT*Rf times the transfer from VIN to OUT, integrated and "
                    "referred in the same way. Rf is read from the ac run at the bottom of the sweep (200 kHz in "
                    "range 0, 400 kHz in range 1), since near the carrier little current flows through it."),
              "",
              "| corner | range | Rf (kohm) | from .noise (uVrms) | from 4kT*Rf (uVrms) | ratio |",
              "|---|---|---:|---:|---:|---:|"]
    for name, corner in corners.items():
        for rng in RANGES:
            rf = corner.sources["ranges"][rng]["rf"]
            lines.append(f"| {name} | {rng[1]} | {rf['resistance_ohm'] / 1e3:.2f} | {rf['noise_uvrms']:.2f} | "
                         f"{rf['thermal_uvrms']:.2f} | {rf['noise_uvrms'] / rf['thermal_uvrms']:.4f} |")
    return "\n".join(lines) + "\n"




def commit_text(runs):
    path = Path(runs) / "commit"
    words = path.read_text().split() if path.is_file() else []
    if len(words) != 1:
        raise MeasureError(f"{path}: no commit recorded")
    commit = words[0]
    return f"{commit[:-len('-dirty')]} with uncommitted changes" if commit.endswith("-dirty") else commit


def listed_cells():
    with open(ROOT / CONFIG, "rb") as config:
        return tomllib.load(config)["library"]["cells"]


def document(runs, out):
    corners = {name: read_corner(runs, name) for name in CORNERS}
    check_totals(corners)
    simulated = set().union(*(corner.simulated for corner in corners.values()))
    drawn = [cell for cell in listed_cells() if cell not in simulated]
    Path(out).write_text(render(corners, commit_text(runs), drawn))
    print(f"{out}: written")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", default="run", choices=("run", "doc"),
                        help="run: the sign-off command bench (the default); doc: write the document from the runs")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--out", default=DOC)
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "run":
            run()
        else:
            document(arguments.runs, arguments.out)
    except (MeasureError, OSError) as error:
        print(f"noise_sources: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
