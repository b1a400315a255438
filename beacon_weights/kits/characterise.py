"""Characterise a kit's transistors with ngspice and write the device table that the sizing reads.

We write one ngspice deck a folder under build/kit-table/<kit>/ and run the decks in batch, at most three at a
time. The nominal sweeps run first, because the mismatch and output-conductance decks bias their devices at the
gate voltages found there. The raw files are read strictly, the EKV, Early and Pelgrom figures are fitted, and
the table is written whole as a Python module beside this one.
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from beacon_weights.kits import sky130a

ROOT = Path(__file__).resolve().parents[2]
TABLE_FILE = ROOT / "beacon_weights" / "kits" / "sky130a_table.py"
BUILD = ROOT / "build" / "kit-table" / "sky130A"

BOLTZMANN_OVER_Q = 8.617333262e-5
EPSILON_0 = 8.8541878128e-12

PARALLEL_RUNS = 3
RUN_MINUTES = 30

# devices and sizes, um
NMOS = sky130a.NMOS
PMOS = sky130a.PMOS
UNIT_W = 1.5
UNIT_LENGTHS = (4.0, 6.0, 8.0, 10.0, 12.0, 16.0)
SHORT_W = 1.0
SHORT_LENGTHS = (0.35, 0.5, 1.0, 2.0)
REFERENCE = (1.1, 8.8)
PMOS_MISMATCH_L = 0.5

# libraries and corners
LIBRARIES = {
    "combined": "sky130A/libs.tech/combined/sky130.lib.spice",
    "ngspice": "sky130A/libs.tech/ngspice/sky130.lib.spice",
}
NOMINAL_LIBRARY = "combined"
CORNERS = {"tt": ("tt", 27.0), "ss": ("ss", -40.0), "ff": ("ff", 125.0)}
TYPICAL = "tt"

# bias conditions, V
SUPPLY = 1.8
SWEEP = (0.0, 1.8, 0.005)
EKV_VDS = 1.0
EKV_WINDOW = (0.01, 10.0)
BODY_VSB = (0.1, 0.2, 0.3)
BIAS_VDS = 0.3
STRONG_V = 1.2
EARLY_SWEEP = (0.15, 1.05, 0.01)
EARLY_POINTS = tuple(round(0.2 + 0.1 * step, 1) for step in range(9))

# currents, named as the table's keys
UNIT_CURRENTS = {"100e-9": 100e-9, "20e-9": 20e-9}
CASCODE_CURRENT = ("1.6e-6", 1.6e-6)
PMOS_CURRENTS = {"100e-9": 100e-9, "1.6e-6": 1.6e-6}

# mismatch sampling
# The combined library copies every bin into each instance, some 0.8 MB apiece, so its typical deck takes 3 GB.
SAMPLES = 500
SEEDS = {
    ("combined", "tt"): 1301, ("combined", "ss"): 1302, ("combined", "ff"): 1303,
    ("ngspice", "tt"): 2301, ("ngspice", "ss"): 2302, ("ngspice", "ff"): 2303,
}
# nfet and pfet figures at each operating point of the mismatch decks
OPERATING_POINTS = (("100e-9", "100e-9"), ("20e-9", "1.6e-6"), ("strong", "strong"))

# off current of the pfet switch
OFF_CORNER = "ff"
OFF_SUPPLY = 1.98
OFF_DROP = 0.255
OFF_WIDTHS = (0.42, 0.84)
OFF_LENGTHS = (0.15, 0.35, 0.5, 0.75, 1.0)
OFF_GATES = (1.98, 1.62)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# gmin is lowered so that off currents and the foot of each sweep are not held up at a picoampere
OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-15"

_LOG_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|iteration limit reached|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open|could not find a valid modelname|"
    r"^Too (few|many) parameters for subcircuit|unknown subckt",
    re.M,
)
_FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(RuntimeError):
    """A deck that did not run, an output that can't be read, or a fit that failed."""


# raw files and logs

@dataclass
class Raw:
    plot: str
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise CharacteriseError(f"raw file of {self.plot!r} has no vector {name}") from None


def read_raw(text, source="raw file"):
    """The vectors of an ngspice ASCII raw file, with every line checked."""
    lines = text.split("\n")
    header = {}
    row = 0
    while row < len(lines) and lines[row] != "Variables:":
        key, colon, value = lines[row].partition(":")
        if not colon:
            raise CharacteriseError(f"{source}: line {row + 1} is not a header line: {lines[row]!r}")
        header[key.strip()] = value.strip()
        row += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise CharacteriseError(f"{source}: the header has no {key!r}")
    if header["Flags"] != "real":
        raise CharacteriseError(f"{source}: flags {header['Flags']!r}, where only real data is read")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        raise CharacteriseError(f"{source}: the counts in the header are not whole numbers") from None
    if count < 1 or points < 1:
        raise CharacteriseError(f"{source}: {count} variables and {points} points")

    names = []
    for index in range(count):
        row += 1
        match = re.fullmatch(r"\t(\d+)\t(\S+)\t\S+", lines[row]) if row < len(lines) else None
        if not match or int(match[1]) != index:
            raise CharacteriseError(f"{source}: variable {index} is missing or garbled at line {row + 1}")
        names.append(match[2].lower())
    row += 1
    if row >= len(lines) or lines[row] != "Values:":
        raise CharacteriseError(f"{source}: no 'Values:' line after the variables")

    body = [(number + 1, line) for number, line in enumerate(lines[row + 1:], start=row + 1) if line.strip()]
    if len(body) != count * points:
        raise CharacteriseError(f"{source}: {len(body)} value lines where {count} x {points} were written")
    values = np.empty((points, count))
    for position, (number, line) in enumerate(body):
        point, column = divmod(position, count)
        pattern = rf"\s*{point}\t({_FLOAT})" if column == 0 else rf"\t({_FLOAT})"
        match = re.fullmatch(pattern, line)
        if not match:
            raise CharacteriseError(f"{source}: line {number} is garbled: {line!r}")
        values[point, column] = float(match[1])
    return Raw(header["Plotname"], dict(zip(names, values.T)))


def log_errors(text):
    return [line.strip()[:200] for line in text.split("\n") if _LOG_ERROR.search(line)]


def read_cards(text, tags, parameters):
    """The model parameters that showmod printed after each 'card TAG' line of a log."""
    blocks = {}
    current = None
    for line in text.split("\n"):
        marker = re.fullmatch(r"card (\S+)", line.strip())
        if marker:
            current = blocks.setdefault(marker[1], {"lines": []})
        elif current is not None:
            current["lines"].append(line)
    found = {}
    for tag in tags:
        block = blocks.get(tag.lower()) or blocks.get(tag)
        if block is None:
            raise CharacteriseError(f"log has no model card for {tag}")
        card = {}
        for line in block["lines"]:
            value = re.fullmatch(r"\s*(\w+)\s+(\S+)", line)
            if value and value[1].lower() in parameters:
                try:
                    card[value[1].lower()] = float(value[2])
                except ValueError:
                    raise CharacteriseError(f"model card of {tag}: {line.strip()!r} is not a number") from None
        missing = [name for name in parameters if name not in card]
        if missing:
            raise CharacteriseError(f"model card of {tag} lacks {', '.join(missing)}")
        found[tag] = card
    return found


# fits

def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def ekv_current(vgs, vt, n, i_s, ut):
    """Saturation current of the EKV model with the source at the body."""
    return i_s * np.logaddexp(0.0, (np.asarray(vgs) - vt) / (2 * n * ut)) ** 2


def fit_ekv(vgs, current, w, l, celsius):
    """vt (V), n and i_spec (A per square) of a saturated sweep, fitted over the inversion levels of EKV_WINDOW."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    ut = thermal_voltage(celsius)
    if np.any(current <= 0):
        raise CharacteriseError(f"EKV fit of W={w} L={l}: the current is not positive throughout")
    log_current = np.log(current)
    gm_id = np.gradient(log_current, vgs)

    # Leakage flattens the bottom of the sweep, so the slope factor is sought well above it.
    above_floor = current > 1e3 * current.min()
    if not above_floor.any():
        raise CharacteriseError(f"EKV fit of W={w} L={l}: the current never rises above its floor")
    peak = int(np.argmax(np.where(above_floor, gm_id, -np.inf)))
    n = 1 / (ut * gm_id[peak])
    past = np.nonzero((np.arange(len(vgs)) > peak) & (gm_id * n * ut < 1 - math.exp(-1)))[0]
    if not past.size:
        raise CharacteriseError(f"EKV fit of W={w} L={l}: the sweep does not reach moderate inversion")
    i_s = current[past[0]]
    vt = float(np.interp(math.log(i_s * math.log(2) ** 2), log_current, vgs))

    window = None
    for _ in range(8):
        inside = (current >= EKV_WINDOW[0] * i_s) & (current <= EKV_WINDOW[1] * i_s)
        if inside.sum() < 6:
            raise CharacteriseError(f"EKV fit of W={w} L={l}: only {inside.sum()} points inside the fit window")
        if window is not None and np.array_equal(inside, window):
            break
        if np.any(np.diff(current[inside]) <= 0):
            raise CharacteriseError(f"EKV fit of W={w} L={l}: the current does not rise with the gate voltage")
        window = inside

        def residual(p, vgs=vgs[inside], log_current=log_current[inside]):
            return np.log(ekv_current(vgs, p[0], p[1], math.exp(p[2]), ut)) - log_current

        result = optimize.least_squares(residual, [vt, n, math.log(i_s)], x_scale=[0.1, 0.1, 1.0], xtol=1e-12, ftol=1e-12)
        if not result.success:
            raise CharacteriseError(f"EKV fit of W={w} L={l}: {result.message}")
        vt, n, i_s = result.x[0], result.x[1], math.exp(result.x[2])
    error = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"vt": float(vt), "n": float(n), "i_spec": float(i_s * l / w), "fit_error": error}


def _local_fit(x, y, at, degree, width=3):
    index = int(np.argmin(np.abs(x - at)))
    start = max(0, min(index - width, len(x) - 2 * width - 1))
    window = slice(start, start + 2 * width + 1)
    if len(x[window]) < degree + 2:
        raise CharacteriseError(f"too few points near {at:g} for a local fit")
    return np.polynomial.Polynomial.fit(x[window], y[window], degree)


def gate_for_current(vgs, current, target):
    """The gate voltage at which a swept current reaches target, and gm/ID there (1/V)."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    above = np.nonzero(current >= target)[0]
    if not above.size or above[0] == 0:
        raise CharacteriseError(f"the sweep from {current[0]:.3g} A to {current[-1]:.3g} A does not cross {target:g} A")
    log_current = np.log(np.maximum(current, 1e-30))
    crossing = above[0]
    curve = _local_fit(vgs, log_current, vgs[crossing], 3)
    offset = lambda v: curve(v) - math.log(target)
    low, high = vgs[max(crossing - 2, 0)], vgs[min(crossing + 1, len(vgs) - 1)]
    if offset(low) * offset(high) > 0:
        raise CharacteriseError(f"the local fit near {vgs[crossing]:.4g} V does not cross {target:g} A")
    root = optimize.brentq(offset, low, high, xtol=1e-12)
    return float(root), float(curve.deriv()(root))


def gm_over_id(vgs, current, at):
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if not vgs[0] <= at <= vgs[-1]:
        raise CharacteriseError(f"{at} V lies outside the sweep")
    curve = _local_fit(vgs, np.log(np.maximum(current, 1e-30)), at, 3)
    return float(curve.deriv()(at))


def early_voltages(vds, current, points):
    """VA = ID / gds at each drain voltage of points, from a local quadratic of the drain sweep."""
    vds, current = np.asarray(vds, float), np.asarray(current, float)
    found = {}
    for at in points:
        if not vds[0] <= at <= vds[-1]:
            raise CharacteriseError(f"{at} V lies outside the drain sweep")
        curve = _local_fit(vds, current, at, 2)
        gds = curve.deriv()(at)
        if gds <= 0:
            raise CharacteriseError(f"output conductance {gds:.3g} S at {at} V is not positive")
        found[at] = float(curve(at) / gds)
    return found


def relative_sigma(currents, what):
    """sigma(ID)/ID of one point's instances; raises where the instances can't have drawn their own samples."""
    currents = np.asarray(currents, float)
    if currents.size < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise CharacteriseError(f"{what}: {currents.size} currents, not all positive")
    distinct = np.unique(currents).size
    sigma = float(np.std(currents, ddof=1) / np.mean(currents))
    if distinct < currents.size or sigma < 1e-4:
        raise CharacteriseError(f"{what}: {distinct} distinct currents of {currents.size}, sigma {sigma:.2g}; "
                                "mismatch is off or the instances share a draw")
    return sigma


def fit_pelgrom(points):
    """A_VT (V um), A_K (um) and the rms relative error of sigma(ID)/ID = sqrt(A_K^2 + (gm/ID A_VT)^2) / sqrt(WL).

    points holds (W L in um2, gm/ID in 1/V, sigma(ID)/ID).
    """
    area, gm_id, sigma = (np.asarray(column, float) for column in zip(*points))
    if len(area) < 2 or np.ptp(gm_id) <= 0:
        raise CharacteriseError("a Pelgrom fit needs points at two inversion levels at least")
    product = sigma ** 2 * area
    matrix = np.column_stack([1 / product, gm_id ** 2 / product])
    squares, _ = optimize.nnls(matrix, np.ones(len(area)))
    a_k, a_vt = np.sqrt(squares)
    if a_vt <= 0:
        raise CharacteriseError("the Pelgrom fit left no threshold mismatch")
    model = np.sqrt((a_k ** 2 + (gm_id * a_vt) ** 2) / area)
    return {"a_vt": float(a_vt), "a_k": float(a_k), "fit_error": float(np.sqrt(np.mean((model / sigma - 1) ** 2)))}


# decks

@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float

    @property
    def letter(self):
        return "n" if self.model == NMOS else "p"

    @property
    def name(self):
        return f"{self.letter}_{_name(self.w)}_{_name(self.l)}"


def _name(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def _number(value):
    return f"{value:.10g}"


def _instance(tag, device, drain, gate, source, body):
    """An instance with its own ammeter, which reads the drain current as positive for either polarity."""
    if device.letter == "n":
        ammeter = f"Vi_{tag} {drain} d_{tag} 0"
    else:
        ammeter = f"Vi_{tag} d_{tag} {drain} 0"
    return [ammeter, f"X{tag} d_{tag} {gate} {source} {body} {device.model} W={_number(device.w)} L={_number(device.l)} nf=1",
            f".save i(vi_{tag})"]


def _current(raw, tag):
    return raw[f"i(vi_{tag})"]


@dataclass
class Deck:
    name: str
    text: str
    outputs: tuple


def _header(title, library, section, celsius, seed=None):
    path = Path(os.environ["PDK_ROOT"], LIBRARIES[library])
    lines = [f"* {title}", f".lib {path} {section}", OPTIONS, f".temp {_number(celsius)}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def _control(steps):
    return [".control", "set filetype=ascii", *steps, ".endc", ".end", ""]


EKV_DEVICES = tuple(Device(NMOS, UNIT_W, l) for l in UNIT_LENGTHS) + tuple(
    Device(model, SHORT_W, l) for model in (NMOS, PMOS) for l in SHORT_LENGTHS)
UNIT_DEVICES = tuple(Device(NMOS, UNIT_W, l) for l in UNIT_LENGTHS)
CASCODE_DEVICES = tuple(Device(NMOS, SHORT_W, l) for l in SHORT_LENGTHS)
REFERENCE_DEVICE = Device(NMOS, *REFERENCE)
PMOS_MISMATCH_DEVICE = Device(PMOS, SHORT_W, PMOS_MISMATCH_L)


def nominal_deck(library, corner):
    """Gate sweeps without mismatch: saturated for EKV, with source-body bias, and at the mismatch drain voltages."""
    section, celsius = CORNERS[corner]
    lines = _header(f"nominal gate sweeps, {library} library, {section} at {celsius:g} C", library, section, celsius)
    lines += [
        f"Vdd vdd 0 {SUPPLY}",
        "Vsweep sweep 0 0",
        # the pfet gate sits the swept voltage below the supply, so one sweep serves both polarities
        "Epgate pgate 0 vdd sweep 1",
        f"Vekv_n ekv_n 0 {EKV_VDS}",
        f"Vekv_p ekv_p 0 {_number(SUPPLY - EKV_VDS)}",
        f"Vbias_n bias_n 0 {BIAS_VDS}",
        f"Vbias_p bias_p 0 {_number(SUPPLY - BIAS_VDS)}",
        f"Vstrong_n strong_n 0 {STRONG_V}",
        f"Vstrong_p strong_p 0 {_number(SUPPLY - STRONG_V)}",
    ]
    for device in EKV_DEVICES:
        if device.letter == "n":
            lines += _instance(f"ekv_{device.name}", device, "ekv_n", "sweep", "0", "0")
        else:
            lines += _instance(f"ekv_{device.name}", device, "ekv_p", "pgate", "vdd", "vdd")

    # source lifted above the body, gate and drain following it
    for vsb in BODY_VSB:
        level = _name(vsb)
        lines += [f"Vsource_{level} source_{level} 0 {vsb}", f"Vgate_{level} gate_{level} sweep {vsb}",
                  f"Vdrain_{level} drain_{level} 0 {_number(vsb + EKV_VDS)}"]
        for device in EKV_DEVICES:
            if device.letter == "n":
                lines += _instance(f"body{level}_{device.name}", device, f"drain_{level}", f"gate_{level}", f"source_{level}", "0")

    for device in (*UNIT_DEVICES, *CASCODE_DEVICES, REFERENCE_DEVICE):
        lines += _instance(f"bias_{device.name}", device, "bias_n", "sweep", "0", "0")
    lines += _instance(f"bias_{PMOS_MISMATCH_DEVICE.name}", PMOS_MISMATCH_DEVICE, "bias_p", "pgate", "vdd", "vdd")
    for device in UNIT_DEVICES:
        lines += _instance(f"strong_{device.name}", device, "strong_n", "sweep", "0", "0")
    lines += _instance(f"strong_{PMOS_MISMATCH_DEVICE.name}", PMOS_MISMATCH_DEVICE, "strong_p", "pgate", "vdd", "vdd")
    start, stop, step = SWEEP
    lines += _control([f"dc vsweep {start} {stop} {step}", "write sweep.raw"])
    return Deck(f"nominal_{library}_{corner}", "\n".join(lines), ("sweep.raw",))


def mismatch_deck(library, corner, bias):
    """SAMPLES instances of each device, each drawing its own mismatch, at every operating point in turn.

    bias maps (device, current key) to the nominal gate-source voltage of that library and corner.
    """
    section, celsius = CORNERS[corner]
    seed = SEEDS[library, corner]
    lines = _header(f"mismatch, {library} library, {section}_mm at {celsius:g} C, seed {seed}", library,
                    f"{section}_mm", celsius, seed)
    lines += [f"Vdd vdd 0 {SUPPLY}", f"Vdrain_n drain_n 0 {BIAS_VDS}", f"Vdrain_p drain_p 0 {_number(SUPPLY - BIAS_VDS)}"]
    nfets = list(UNIT_DEVICES)
    pfets = []
    if corner == TYPICAL:
        nfets.append(REFERENCE_DEVICE)
        pfets.append(PMOS_MISMATCH_DEVICE)
    for device in nfets:
        lines.append(f"Vgate_{device.name} gate_{device.name} 0 0")
        for sample in range(SAMPLES):
            lines += _instance(f"mm{sample}_{device.name}", device, "drain_n", f"gate_{device.name}", "0", "0")
    for device in pfets:
        lines.append(f"Vgate_{device.name} gate_{device.name} 0 {SUPPLY}")
        for sample in range(SAMPLES):
            lines += _instance(f"mm{sample}_{device.name}", device, "drain_p", f"gate_{device.name}", "vdd", "vdd")

    # Each point is reached by alter, which keeps every instance's draw; a reset would draw again.
    steps = []
    for number, (nfet_point, pfet_point) in enumerate(OPERATING_POINTS):
        drain = STRONG_V if nfet_point == "strong" else BIAS_VDS
        steps += [f"alter vdrain_n dc = {_number(drain)}", f"alter vdrain_p dc = {_number(SUPPLY - drain)}"]
        for device in nfets:
            point = "100e-9" if device == REFERENCE_DEVICE else nfet_point
            steps.append(f"alter vgate_{device.name} dc = {_number(bias[device, point])}")
        for device in pfets:
            steps.append(f"alter vgate_{device.name} dc = {_number(SUPPLY - bias[device, pfet_point])}")
        steps += ["op", f"write point{number}.raw"]
    lines += _control(steps)
    return Deck(f"mismatch_{library}_{corner}", "\n".join(lines), tuple(f"point{number}.raw" for number in range(len(OPERATING_POINTS))))


def early_deck(bias):
    """Drain sweeps of the unit and cascode lengths, each gate held where the nominal current flows at BIAS_VDS."""
    section, celsius = CORNERS[TYPICAL]
    lines = _header(f"drain sweeps, {NOMINAL_LIBRARY} library, {section} at {celsius:g} C", NOMINAL_LIBRARY, section, celsius)
    lines.append(f"Vsweep drain 0 {BIAS_VDS}")
    for device, point in [(device, "100e-9") for device in UNIT_DEVICES] + [(device, CASCODE_CURRENT[0]) for device in CASCODE_DEVICES]:
        lines.append(f"Vgate_{device.name} gate_{device.name} 0 {_number(bias[device, point])}")
        lines += _instance(f"early_{device.name}", device, "drain", f"gate_{device.name}", "0", "0")
    start, stop, step = EARLY_SWEEP
    lines += _control([f"dc vsweep {start} {stop} {step}", "write drain.raw"])
    return Deck("early", "\n".join(lines), ("drain.raw",))


def _off_tag(gate, drop, device):
    return f"off_{_name(gate)}_{_name(drop)}_{device.name}"


def off_deck():
    """Off pfet switches at every gate level, source level, width and length, body at the supply."""
    section, celsius = CORNERS[OFF_CORNER]
    lines = _header(f"switch off current, {NOMINAL_LIBRARY} library, {section} at {celsius:g} C", NOMINAL_LIBRARY, section, celsius)
    lines.append(f"Vbody body 0 {OFF_SUPPLY}")
    for drop in (0.0, OFF_DROP):
        lines += [f"Vsource_{_name(drop)} source_{_name(drop)} 0 {_number(OFF_SUPPLY - drop)}",
                  f"Vdrain_{_name(drop)} drain_{_name(drop)} 0 {_number(OFF_SUPPLY - drop - OFF_DROP)}"]
    for gate in OFF_GATES:
        lines.append(f"Vgate_{_name(gate)} gate_{_name(gate)} 0 {_number(gate)}")
        for drop in (0.0, OFF_DROP):
            for w in OFF_WIDTHS:
                for l in OFF_LENGTHS:
                    device = Device(PMOS, w, l)
                    lines += _instance(_off_tag(gate, drop, device), device, f"drain_{_name(drop)}", f"gate_{_name(gate)}",
                                       f"source_{_name(drop)}", "body")
    lines += _control(["op", "write off.raw"])
    return Deck("off_current", "\n".join(lines), ("off.raw",))


# showmod cuts model names short, so a bin is known by its size limits
CARD_PARAMETERS = ("toxe", "epsrox", "cgdo", "cf", "lmin", "lmax", "wmin", "wmax")
CARD_DEVICES = (*EKV_DEVICES, REFERENCE_DEVICE)


def cards_deck(library):
    """The model cards that ngspice resolves for each characterised size, printed by showmod."""
    section, celsius = CORNERS[TYPICAL]
    lines = _header(f"model cards, {library} library, {section}", library, section, celsius)
    lines += [f"Vdd vdd 0 {SUPPLY}", f"Vgate gate 0 {SUPPLY / 2}"]
    steps = ["op"]
    for device in CARD_DEVICES:
        tag = f"card_{device.name}"
        if device.letter == "n":
            lines += _instance(tag, device, "vdd", "gate", "0", "0")
        else:
            lines += _instance(tag, device, "0", "gate", "vdd", "vdd")
        steps += [f"echo card {tag}", f"showmod m.x{tag}.m{device.model} : {' '.join(CARD_PARAMETERS)}"]
    lines += _control(steps)
    return Deck(f"cards_{library}", "\n".join(lines), ())


# runs

@dataclass
class Run:
    log: str
    outputs: dict
    seconds: float


def run_deck(deck, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck.text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=RUN_MINUTES * 60)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{deck.name}: ngspice ran over {RUN_MINUTES} minutes and was stopped") from None
    seconds = time.monotonic() - start
    (folder / "ngspice.log").write_text(done.stdout + ("\n* stderr\n" + done.stderr if done.stderr else ""))
    problems = log_errors(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit code {done.returncode}"
        raise CharacteriseError(f"{deck.name}: ngspice failed: {shown}; see {folder / 'ngspice.log'}")
    outputs = {}
    for name in deck.outputs:
        path = folder / name
        if not path.is_file():
            raise CharacteriseError(f"{deck.name}: ngspice wrote no {name}; see {folder / 'ngspice.log'}")
        outputs[name] = read_raw(path.read_text(), path)
    return Run(done.stdout, outputs, seconds)


def run_decks(decks, folder):
    """Run decks at most PARALLEL_RUNS at a time; the first failure cancels those not yet started."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {pool.submit(run_deck, deck, folder / deck.name): deck.name for deck in decks}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


# kit files

def _cards(path):
    """The cards of a SPICE file, continuation lines joined and comments dropped."""
    cards = []
    for line in Path(path).read_text(errors="replace").split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def _assignments(card):
    return re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*')", card)


def _parameters(paths):
    values = {}
    for path in paths:
        for card in _cards(path):
            if card.lower().startswith(".param"):
                for name, value in re.findall(rf"(\w+)\s*=\s*({_FLOAT})(?![\w.])", card[6:]):
                    values[name.lower()] = float(value)
    return values


def _included(path, section, keep):
    """Files that a library section includes, followed into those whose name keep accepts."""
    found = []

    def follow(file):
        for card in _cards(file):
            words = card.split()
            if words[0].lower() == ".include" and len(words) > 1:
                target = (file.parent / words[1].strip("\"'")).resolve()
                if target not in found and keep(target.name):
                    found.append(target)
                    follow(target)

    text = Path(path).read_text()
    match = re.search(rf"^\.lib {re.escape(section)}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise CharacteriseError(f"{path} has no section {section}")
    for words in (line.split() for line in match[1].split("\n")):
        if words and words[0].lower() == ".include":
            target = (Path(path).parent / words[1].strip("\"'")).resolve()
            found.append(target)
            follow(target)
    return found


def combined_mismatch(root):
    """How the combined library varies one instance: the subcircuit parameters that carry MC_MM_SWITCH."""
    library = Path(root, LIBRARIES["combined"])
    files = _included(library, "tt_mm", lambda name: False)
    fets = next((file for file in files if file.name == "models_fet.spice"), None)
    if fets is None:
        raise CharacteriseError(f"{library} section tt_mm includes no models_fet.spice")
    constants = _parameters(file for file in files if file.name == "models_global.spice")
    cards = _cards(fets)
    found = {}
    for model in (NMOS, PMOS):
        start = next((k for k, card in enumerate(cards) if re.match(rf"\.subckt\s+{model}\s", card, re.I)), None)
        if start is None:
            raise CharacteriseError(f"{fets} has no subcircuit {model}")
        end = next(k for k in range(start, len(cards)) if cards[k].lower().startswith(".ends"))
        varied = {}
        for card in cards[start:end]:
            for name, expression in _assignments(card):
                if "mc_mm_switch" in expression.lower() or any(re.search(rf"\b{known}\b", expression) for known in varied):
                    varied[name] = expression
        if not varied:
            raise CharacteriseError(f"the combined {model} carries no MC_MM_SWITCH")
        names = sorted({name.lower() for expression in varied.values() for name in re.findall(r"\bsw_mm_\w+", expression)})
        found[model] = {"parameters": varied, "constants": {name: constants[name] for name in names if name in constants}}
    return found


def _same_limits(card, shown):
    for limit in ("lmin", "lmax", "wmin", "wmax"):
        match = re.search(rf"\b{limit}\s*=\s*({_FLOAT})", card, re.I)
        if not match or not math.isclose(float(match[1]), shown[limit], rel_tol=1e-4):
            return False
    return True


def ngspice_mismatch(root, bins):
    """How the ngspice library varies one instance: the model-card parameters of each bin that carry MC_MM_SWITCH.

    bins maps each device model to {L: (W, the showmod card of that size)}.
    """
    library = Path(root, LIBRARIES["ngspice"])
    found = {}
    for model, by_length in bins.items():
        files = _included(library, "tt_mm", lambda name, model=model: name.startswith(f"{model}__"))
        constants = _parameters(file for file in files if "mismatch" in file.name)
        cards = [card for file in files if file.name.endswith(".pm3.spice") for card in _cards(file)
                 if card.lower().startswith(".model")]
        forms = {}
        lengths = {}
        for length, (width, shown) in by_length.items():
            card = next((card for card in cards if _same_limits(card, shown)), None)
            if card is None:
                raise CharacteriseError(f"the ngspice library has no {model} bin for W={width} L={length}")
            bin_name = card.split()[1]
            entry = {"w": width, "bin": bin_name}
            for name, expression in _assignments(card):
                if "mc_mm_switch" in expression.lower():
                    slopes = re.findall(r"\b\w+_slope\w*\b", expression)
                    if len(slopes) != 1 or slopes[0].lower() not in constants:
                        raise CharacteriseError(f"{bin_name}: can't resolve the mismatch constant of {name}")
                    entry[name.lower()] = constants[slopes[0].lower()]
                    forms.setdefault(name.lower(), re.sub(r"\{[-+\d.eE]+\+", "{nominal+", expression, count=1))
            if len(entry) == 2:
                raise CharacteriseError(f"{bin_name} carries no MC_MM_SWITCH")
            lengths[length] = entry
        found[model] = {"forms": forms, "by_length": lengths}
    return found


# characterisation

def _stage(name, decks, folder, times):
    start = time.monotonic()
    runs = run_decks(decks, folder)
    times.append((name, time.monotonic() - start, {deck: run.seconds for deck, run in sorted(runs.items())}))
    print(f"kit-table: {name}: {times[-1][1]:.0f} s", flush=True)
    return runs


def _nominal_biases(raw, corner):
    """Nominal gate-source voltage and gm/ID of every biased device and current."""
    sweep = raw["v(v-sweep)"]
    bias = {}
    for device in UNIT_DEVICES:
        for key, current in UNIT_CURRENTS.items():
            bias[device, key] = gate_for_current(sweep, _current(raw, f"bias_{device.name}"), current)
        bias[device, "strong"] = (STRONG_V, gm_over_id(sweep, _current(raw, f"strong_{device.name}"), STRONG_V))
    for device in CASCODE_DEVICES:
        bias[device, CASCODE_CURRENT[0]] = gate_for_current(sweep, _current(raw, f"bias_{device.name}"), CASCODE_CURRENT[1])
    if corner == TYPICAL:
        bias[REFERENCE_DEVICE, "100e-9"] = gate_for_current(sweep, _current(raw, f"bias_{REFERENCE_DEVICE.name}"), 100e-9)
        for key, current in PMOS_CURRENTS.items():
            bias[PMOS_MISMATCH_DEVICE, key] = gate_for_current(sweep, _current(raw, f"bias_{PMOS_MISMATCH_DEVICE.name}"), current)
        bias[PMOS_MISMATCH_DEVICE, "strong"] = (
            STRONG_V, gm_over_id(sweep, _current(raw, f"strong_{PMOS_MISMATCH_DEVICE.name}"), STRONG_V))
    return bias


def _sigmas(runs, library, corner):
    """sigma(ID)/ID of every device and operating point of one mismatch deck."""
    run = runs[f"mismatch_{library}_{corner}"]
    found = {}
    for number, (nfet_point, pfet_point) in enumerate(OPERATING_POINTS):
        raw = run.outputs[f"point{number}.raw"]
        devices = [(device, nfet_point) for device in UNIT_DEVICES]
        if corner == TYPICAL:
            devices.append((PMOS_MISMATCH_DEVICE, pfet_point))
            if number == 0:
                devices.append((REFERENCE_DEVICE, "100e-9"))
        for device, point in devices:
            currents = [float(_current(raw, f"mm{sample}_{device.name}")[0]) for sample in range(SAMPLES)]
            found[device, point] = relative_sigma(currents, f"{library} {corner} W={device.w} L={device.l} at {point}")
    return found


def _significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def characterise():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    for library, path in LIBRARIES.items():
        if not Path(root, path).is_file():
            raise CharacteriseError(f"the {library} library {Path(root, path)} does not exist")
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", version)
    if not version:
        raise CharacteriseError("ngspice --version names no version")
    BUILD.mkdir(parents=True, exist_ok=True)
    times = []

    # nominal sweeps, off current and model cards
    first = [nominal_deck(library, corner) for corner in CORNERS for library in LIBRARIES]
    first += [off_deck(), *(cards_deck(library) for library in LIBRARIES)]
    runs = _stage("nominal sweeps, off current and model cards", first, BUILD, times)
    start = time.monotonic()
    biases = {(library, corner): _nominal_biases(runs[f"nominal_{library}_{corner}"].outputs["sweep.raw"], corner)
              for library in LIBRARIES for corner in CORNERS}
    fit_seconds = time.monotonic() - start

    # mismatch and drain sweeps
    gates = {case: {key: value[0] for key, value in bias.items()} for case, bias in biases.items()}
    second = [mismatch_deck(library, corner, gates[library, corner]) for corner in CORNERS for library in LIBRARIES]
    second.append(early_deck(gates[NOMINAL_LIBRARY, TYPICAL]))
    runs.update(_stage("mismatch and drain sweeps", second, BUILD, times))

    start = time.monotonic()
    table = build_table(runs, biases, root, version[0])
    write_table(table, TABLE_FILE)
    fit_seconds += time.monotonic() - start
    times.append(("fits and table", fit_seconds, {}))
    lines = []
    for name, seconds, decks in times:
        lines.append(f"{name}: {seconds:.1f} s")
        lines += [f"    {deck}: {deck_seconds:.1f} s" for deck, deck_seconds in decks.items()]
    (BUILD / "times.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"kit-table: wrote {TABLE_FILE.relative_to(ROOT)}")


def build_table(runs, biases, root, version):
    nominal = runs[f"nominal_{NOMINAL_LIBRARY}_{TYPICAL}"].outputs["sweep.raw"]
    sweep = nominal["v(v-sweep)"]
    nfet, pfet = {}, {}

    # EKV at the typical corner and threshold at the others
    for device in EKV_DEVICES:
        target = nfet if device.letter == "n" else pfet
        fit = fit_ekv(sweep, _current(nominal, f"ekv_{device.name}"), device.w, device.l, CORNERS[TYPICAL][1])
        target.setdefault("ekv", {})[device.l] = {"w": device.w, **{key: _significant(value, 5 if key != "fit_error" else 2)
                                                               for key, value in fit.items()}}
        for corner in CORNERS:
            if corner == TYPICAL:
                continue
            raw = runs[f"nominal_{NOMINAL_LIBRARY}_{corner}"].outputs["sweep.raw"]
            vt = fit_ekv(raw["v(v-sweep)"], _current(raw, f"ekv_{device.name}"), device.w, device.l, CORNERS[corner][1])["vt"]
            target.setdefault("vt_corners", {}).setdefault(device.l, {})[corner] = _significant(vt)

    # body effect of the nfet
    for device in EKV_DEVICES:
        if device.letter != "n":
            continue
        thresholds = [fit_ekv(sweep, _current(nominal, f"body{_name(vsb)}_{device.name}"), device.w, device.l,
                              CORNERS[TYPICAL][1])["vt"] for vsb in BODY_VSB]
        slope = np.polyfit(BODY_VSB, thresholds, 1)[0]
        if slope <= 0:
            raise CharacteriseError(f"body effect of W={device.w} L={device.l}: vt falls as the source rises")
        nfet.setdefault("body_effect", {})[device.l] = _significant(slope, 4)

    # Early voltage
    drain = runs["early"].outputs["drain.raw"]
    typical_bias = biases[NOMINAL_LIBRARY, TYPICAL]
    for devices, key in ((UNIT_DEVICES, "100e-9"), (CASCODE_DEVICES, CASCODE_CURRENT[0])):
        for device in devices:
            voltages = early_voltages(drain["v(v-sweep)"], _current(drain, f"early_{device.name}"), EARLY_POINTS)
            nfet.setdefault("early_voltage", {}).setdefault(key, {})[device.l] = {
                "w": device.w, "vgs": _significant(typical_bias[device, key][0]),
                "va": {vds: _significant(value, 4) for vds, value in voltages.items()}}

    # oxide and overlap capacitance from the model cards
    cards = read_cards(runs[f"cards_{NOMINAL_LIBRARY}"].log, [f"card_{device.name}" for device in CARD_DEVICES], CARD_PARAMETERS)
    for model, target in ((NMOS, nfet), (PMOS, pfet)):
        chosen = [cards[f"card_{device.name}"] for device in CARD_DEVICES if device.model == model]
        for key, value in (("cox", lambda card: card["epsrox"] * EPSILON_0 / card["toxe"] * 1e-12),
                           ("cgdo", lambda card: card["cgdo"] * 1e-6), ("cf", lambda card: card["cf"] * 1e-6)):
            values = [value(card) for card in chosen]
            if max(values) > min(values) * 1.001:
                raise CharacteriseError(f"{model}: the bins disagree on {key}: {min(values):.4g} to {max(values):.4g}")
            if values[0] <= 0:
                raise CharacteriseError(f"{model}: {key} of {values[0]:.4g} is not positive")
            target[key] = _significant(values[0], 4)

    # off current of the switch
    off = runs["off_current"].outputs["off.raw"]
    for gate in OFF_GATES:
        for w in OFF_WIDTHS:
            for l in OFF_LENGTHS:
                device = Device(PMOS, w, l)
                worst = max(abs(float(_current(off, _off_tag(gate, drop, device))[0])) for drop in (0.0, OFF_DROP))
                pfet.setdefault("off_current", {}).setdefault(gate, {}).setdefault(w, {})[l] = _significant(worst, 4)

    # mismatch
    sigmas = {(library, corner): _sigmas(runs, library, corner) for library in LIBRARIES for corner in CORNERS}
    for corner in CORNERS:
        key = "sigma_id_sqrt_wl" if corner == TYPICAL else "sigma_id_sqrt_wl_corners"
        for device in UNIT_DEVICES:
            for point in UNIT_CURRENTS:
                entry = {library: _significant(sigmas[library, corner][device, point] * math.sqrt(device.w * device.l), 4)
                         for library in LIBRARIES}
                entry["design"] = max(entry.values())
                place = nfet.setdefault(key, {})
                if corner != TYPICAL:
                    place = place.setdefault(corner, {})
                place.setdefault(point, {})[device.l] = entry
    device = PMOS_MISMATCH_DEVICE
    for point in PMOS_CURRENTS:
        entry = {library: _significant(sigmas[library, TYPICAL][device, point] * math.sqrt(device.w * device.l), 4)
                 for library in LIBRARIES}
        entry["design"] = max(entry.values())
        pfet.setdefault("sigma_id_sqrt_wl", {}).setdefault(point, {})[device.l] = entry

    for target, devices, points in ((nfet, UNIT_DEVICES, (*UNIT_CURRENTS, "strong")),
                                    (pfet, (PMOS_MISMATCH_DEVICE,), (*PMOS_CURRENTS, "strong"))):
        fits = {}
        for library in LIBRARIES:
            data = [(device.w * device.l, biases[library, TYPICAL][device, point][1], sigmas[library, TYPICAL][device, point])
                    for device in devices for point in points]
            fits[library] = {key: _significant(value, 4 if key != "fit_error" else 2)
                             for key, value in fit_pelgrom(data).items()}
        fits["design"] = {key: max(fits[library][key] for library in LIBRARIES) for key in ("a_vt", "a_k")}
        target["pelgrom"] = fits

    reference = {library: _significant(sigmas[library, TYPICAL][REFERENCE_DEVICE, "100e-9"], 4) for library in LIBRARIES}
    bins = read_cards(runs["cards_ngspice"].log, [f"card_{device.name}" for device in CARD_DEVICES], CARD_PARAMETERS)
    by_model = {}
    for device in (*UNIT_DEVICES, *CASCODE_DEVICES, REFERENCE_DEVICE, PMOS_MISMATCH_DEVICE):
        by_model.setdefault(device.model, {})[device.l] = (device.w, bins[f"card_{device.name}"])

    meta = {
        "kit": "sky130A",
        "generator": "beacon_weights/kits/characterise.py",
        "simulator": version,
        "libraries": {library: f"$PDK_ROOT/{path}" for library, path in LIBRARIES.items()},
        "nominal_library": NOMINAL_LIBRARY,
        "corners": {corner: {"section": section, "temp": celsius} for corner, (section, celsius) in CORNERS.items()},
        "units": {
            "lengths and widths": "um",
            "vt": "V, a magnitude for the pfet",
            "i_spec": "A per square, so that I_S = i_spec * W / L",
            "fit_error": "rms of the natural log of model over simulated current",
            "body_effect": "V of vt per V of source-body voltage",
            "va": "V, ID / gds",
            "cox": "F/um2",
            "cgdo": "F/um of width",
            "cf": "F/um of width",
            "sigma_id_sqrt_wl": "sigma(ID)/ID times sqrt(W L), um",
            "a_vt": "V um",
            "a_k": "um",
            "off_current": "A",
        },
        "ekv": {"vds": EKV_VDS, "window": list(EKV_WINDOW),
                "form": "ID = I_S * ln(1 + exp((VGS - vt) / (2 n UT)))^2 with the source at the body, fitted over I_S times window"},
        "body_effect": {"vsb": list(BODY_VSB), "vds": EKV_VDS},
        "early_voltage": {"bias": f"gate held where ID is the named current at VDS = {BIAS_VDS} V", "corner": TYPICAL},
        "capacitance": "read from the model card that ngspice resolves for each size (showmod): "
                       "cox = epsrox * eps0 / toxe, cgdo and cf as given",
        "off_current": {
            "corner": OFF_CORNER, "body": OFF_SUPPLY, "sources": [_significant(OFF_SUPPLY - drop) for drop in (0.0, OFF_DROP)],
            "drain_below_source": OFF_DROP, "gates": list(OFF_GATES), "junction_areas": "left at the model's zero, as in the cell netlists",
            "value": "drain current, the worse of the two source levels",
        },
        "mismatch": {
            "samples": SAMPLES,
            "seeds": {library: {corner: SEEDS[library, corner] for corner in CORNERS} for library in LIBRARIES},
            "vds": BIAS_VDS,
            "widths": {NMOS: UNIT_W, PMOS: SHORT_W},
            "gate": "set where the nominal run of the same library and corner gives the named current",
            "strong_inversion": {"vgs": STRONG_V, "vds": STRONG_V},
            "sigma": "sample standard deviation over the mean",
            "design": "the larger of the two libraries",
            "pelgrom_points": {NMOS: [*UNIT_CURRENTS, "strong"], PMOS: [*PMOS_CURRENTS, "strong"]},
            "reference": {"w": REFERENCE[0], "l": REFERENCE[1], "current": "100e-9", "corner": TYPICAL,
                          "sigma_id": reference},
            "draws": "each instance draws its own AGAUSS(0, 1, 1) for each varied parameter when MC_MM_SWITCH is 1, "
                     "scaled by the constant over sqrt(l w mult) with l and w in um; the toxe constant is a fraction of toxe",
            "models": {"combined": combined_mismatch(root), "ngspice": ngspice_mismatch(root, by_model)},
        },
    }
    return {"meta": meta, NMOS: nfet, PMOS: pfet}


# table module

def render(value, indent=0):
    """Python source of a table of dicts, lists, strings and numbers, one entry a line unless it is short."""
    if isinstance(value, dict):
        if not value:
            return "{}"
        items = [f"{render(key)}: {render(item, indent + 4)}" for key, item in value.items()]
        flat = "{" + ", ".join(items) + "}"
        if len(flat) + indent <= 100 and "\n" not in flat:
            return flat
        pad = " " * (indent + 4)
        return "{\n" + "".join(f"{pad}{item},\n" for item in items) + " " * indent + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(render(item, indent + 4) for item in value) + "]"
    if isinstance(value, bool) or value is None:
        return repr(value)
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CharacteriseError(f"the table can't hold {value}")
        return repr(value)
    if isinstance(value, str):
        return repr(value)
    raise CharacteriseError(f"the table can't hold a {type(value).__name__}")


def write_table(table, path):
    text = ("# Generated by beacon_weights/kits/characterise.py (make kit-table KIT=sky130A). Do not edit by hand.\n"
            '"""Fitted sky130A device figures for the sizing. TABLE["meta"] gives the conditions, units and seeds."""\n\n'
            f"TABLE = {render(table)}\n")
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m beacon_weights.kits.characterise",
                                     description="Characterise a kit's transistors with ngspice and write its device table.")
    parser.add_argument("kit", help="process kit; sky130A is the only one characterised")
    arguments = parser.parse_args(argv)
    if arguments.kit != "sky130A":
        print(f"kit-table: no characterisation for kit {arguments.kit!r}; sky130A is the only one", file=sys.stderr)
        return 2
    try:
        characterise()
    except CharacteriseError as error:
        print(f"kit-table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
