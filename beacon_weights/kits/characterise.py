"""Characterise a kit's transistors with ngspice and write the device table that the sizing reads.

We write one ngspice deck a folder under build/kit-table/<kit>/ and run the decks in batch, as many at a time as
the cores and a memory budget allow. The nominal sweeps run first, because the mismatch and output-conductance
decks bias their devices at the gate voltages found there. The raw files are read strictly, the EKV, Early and
Pelgrom figures are fitted, and the table is written whole as a Python module beside this one.
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from beacon_weights.kits import sky130a
from beacon_weights.knee import KneeError, knee

ROOT = Path(__file__).resolve().parents[2]
TABLE_FILE = ROOT / "beacon_weights" / "kits" / "sky130a_table.py"
BUILD = ROOT / "build" / "kit-table" / "sky130A"

BOLTZMANN_OVER_Q = 8.617333262e-5
EPSILON_0 = 8.8541878128e-12

PARALLEL_RUNS = 8
RUN_MINUTES = 30
# A deck starts only while the estimates of those running leave room for its own. The estimate is a base and a
# share of each transistor instance, MB, as measured on the mismatch decks.
MEMORY_MB = {"combined": (50.0, 0.8), "ngspice": (150.0, 0.03)}
MEMORY_BUDGET_MB = 14000.0

# devices and sizes, um
NMOS = sky130a.NMOS
PMOS = sky130a.PMOS
UNIT_W = 1.5
UNIT_LENGTHS = (4.0, 6.0, 8.0, 10.0, 12.0, 16.0)
SHORT_W = 1.0
SHORT_LENGTHS = (0.35, 0.5, 1.0, 2.0)
REFERENCE = (1.1, 8.8)
PMOS_MISMATCH_L = 0.5
# Unit lengths beyond the first six run in decks and seeds of their own, so that the first six keep their draws.
# The table's other sections already hold the short W 1.0 device under the 2 um key, so 2 um at W 1.5 is
# tabulated for mismatch only. The combined library bins the nfet no longer than 20.2 um, so 20 um is the
# longest unit that both libraries model.
OUTER_LENGTHS = (2.0, 20.0)

# devices at their own size for the guard terms of the VB2 window, (W, L)
SIZES = {
    NMOS: ((0.5, 0.5), (0.5, 1.0), (0.5, 2.0), (1.0, 1.0), (1.0, 4.0), (1.5, 10.0)),
    PMOS: ((0.42, 0.5), (0.84, 0.5), (1.0, 1.0), (1.0, 4.0), (2.0, 4.0)),
}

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
# drain sweeps at every corner, fine near the knee, for the VB2 window's lower edge and the generator's cap
DRAIN_SWEEP = (0.02, 1.05, 0.005)
DRAIN_POINTS = tuple(round(0.05 + 0.01 * step, 2) for step in range(26)) + tuple(round(0.4 + 0.1 * step, 1) for step in range(7))

# currents, named as the table's keys
# Every deck runs the groups in this order, each after those before it, so that a group added at the end can't
# move the figures of the others. The size decks sweep the gate once for each group.
CURRENT_GROUPS = (
    ("10e-9", "20e-9", "50e-9", "100e-9", "200e-9", "500e-9", "1e-6", "2e-6", "5e-6", "10e-6"),
    ("1e-9", "2e-9", "5e-9"),
)
CURRENTS = {key: float(key) for key in sorted((key for group in CURRENT_GROUPS for key in group), key=float)}
PELGROM_CURRENTS = {NMOS: ("100e-9", "20e-9"), PMOS: ("100e-9", "1.6e-6")}
PMOS_POINT_CURRENTS = {**CURRENTS, "1.6e-6": 1.6e-6}

# mismatch sampling
# The combined library copies every bin into each instance, some 0.8 MB apiece, so its typical deck takes 3 GB.
SAMPLES = 500
SEEDS = {
    ("combined", "tt"): 1301, ("combined", "ss"): 1302, ("combined", "ff"): 1303,
    ("ngspice", "tt"): 2301, ("ngspice", "ss"): 2302, ("ngspice", "ff"): 2303,
}
OUTER_SEEDS = {
    ("combined", "tt"): 1311, ("combined", "ss"): 1312, ("combined", "ff"): 1313,
    ("ngspice", "tt"): 2311, ("ngspice", "ss"): 2312, ("ngspice", "ff"): 2313,
}
SIZE_SEEDS = {
    ("combined", "tt", NMOS): 1401, ("combined", "ss", NMOS): 1402, ("combined", "ff", NMOS): 1403,
    ("ngspice", "tt", NMOS): 2401, ("ngspice", "ss", NMOS): 2402, ("ngspice", "ff", NMOS): 2403,
    ("combined", "tt", PMOS): 1411, ("combined", "ss", PMOS): 1412, ("combined", "ff", PMOS): 1413,
    ("ngspice", "tt", PMOS): 2411, ("ngspice", "ss", PMOS): 2412, ("ngspice", "ff", PMOS): 2413,
}
# nfet and pfet figures at each operating point of the unit mismatch decks, None where that polarity rests
# The points run in this order, each reached by alter from the one before, so new points go at the end where
# they can't change the figures of those before them.
OPERATING_POINTS = (
    ("100e-9", "100e-9"), ("20e-9", "1.6e-6"), ("strong", "strong"),
    ("10e-9", "10e-9"), (None, "20e-9"), ("50e-9", "50e-9"), ("200e-9", "200e-9"), ("500e-9", "500e-9"),
    ("1e-6", "1e-6"), ("2e-6", "2e-6"), ("5e-6", "5e-6"), ("10e-6", "10e-6"),
    ("1e-9", "1e-9"), ("2e-9", "2e-9"), ("5e-9", "5e-9"),
)
# gate sweep of the devices at their own size, V
# A point is tabulated only where its nominal gate lies the margin inside the sweep, so that every instance
# crosses the current within it.
SIZE_SWEEP_STEP = 0.002
SIZE_SWEEP_MARGIN = 0.15

# off current of the pfet switch
OFF_CORNER = "ff"
OFF_SUPPLY = 1.98
OFF_DROP = 0.255
OFF_WIDTHS = (0.42, 0.84)
# The lengths from 1.5 um run in a deck of their own, so that the first deck's solution can't move with them.
OFF_DECKS = {"off_current": (0.15, 0.35, 0.5, 0.75, 1.0), "off_current_long": (1.5, 2.0)}
OFF_LENGTHS = tuple(l for lengths in OFF_DECKS.values() for l in lengths)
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


def gates_for_currents(vgs, currents, target, what):
    """The gate voltage at which each instance's swept current reaches target, interpolating log current.

    currents holds one row of the sweep for each instance. Every row must rise throughout and cross target.
    """
    vgs, currents = np.asarray(vgs, float), np.asarray(currents, float)
    if vgs.ndim != 1 or vgs.size < 2 or currents.ndim != 2 or currents.shape[1] != vgs.size:
        raise CharacteriseError(f"{what}: {currents.shape} currents for a sweep of {vgs.size} points")
    if np.any(np.diff(vgs) <= 0):
        raise CharacteriseError(f"{what}: the gate sweep does not rise")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise CharacteriseError(f"{what}: the swept currents are not all positive")
    log_current = np.log(currents)
    if np.any(np.diff(log_current, axis=1) <= 0):
        raise CharacteriseError(f"{what}: a current does not rise with the gate voltage")

    level = math.log(target)
    missed = int(np.count_nonzero((log_current[:, 0] >= level) | (log_current[:, -1] < level)))
    if missed:
        raise CharacteriseError(f"{what}: {missed} of {len(currents)} instances do not cross {target:g} A "
                                f"between {vgs[0]:g} V and {vgs[-1]:g} V")
    above = np.argmax(log_current >= level, axis=1)
    rows = np.arange(len(currents))
    low, high = log_current[rows, above - 1], log_current[rows, above]
    return vgs[above - 1] + (level - low) / (high - low) * (vgs[above] - vgs[above - 1])


def gate_sigma(gates, what):
    """Sample standard deviation of the instances' gate voltages, V."""
    gates = np.asarray(gates, float)
    if gates.size < 2 or not np.all(np.isfinite(gates)):
        raise CharacteriseError(f"{what}: {gates.size} gate voltages, not all finite")
    distinct = np.unique(gates).size
    sigma = float(np.std(gates, ddof=1))
    if distinct < gates.size or sigma < 1e-6:
        raise CharacteriseError(f"{what}: {distinct} distinct gate voltages of {gates.size}, sigma {sigma:.2g} V; "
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
    megabytes: float = 0.0


def _deck(name, lines, outputs, library):
    """A deck with the memory estimate of its library and its count of transistor instances."""
    base, share = MEMORY_MB[library]
    instances = sum(1 for line in lines if line.startswith("X"))
    return Deck(name, "\n".join(lines), tuple(outputs), base + share * instances)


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
OUTER_DEVICES = tuple(Device(NMOS, UNIT_W, l) for l in OUTER_LENGTHS)
OUTER_FITTED = tuple(device for device in OUTER_DEVICES if device.l not in SHORT_LENGTHS)
EARLY_DEVICES = (*UNIT_DEVICES, *CASCODE_DEVICES, *OUTER_FITTED)
KNEE_PFETS = tuple(Device(PMOS, SHORT_W, l) for l in SHORT_LENGTHS)
SIZE_DEVICES = {model: tuple(Device(model, w, l) for w, l in sizes) for model, sizes in SIZES.items()}


def _nominal_sources(library, corner, title):
    section, celsius = CORNERS[corner]
    lines = _header(f"{title}, {library} library, {section} at {celsius:g} C", library, section, celsius)
    return lines + [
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


def _ekv_instances(devices):
    lines = []
    for device in devices:
        if device.letter == "n":
            lines += _instance(f"ekv_{device.name}", device, "ekv_n", "sweep", "0", "0")
        else:
            lines += _instance(f"ekv_{device.name}", device, "ekv_p", "pgate", "vdd", "vdd")

    # source lifted above the body, gate and drain following it
    for vsb in BODY_VSB:
        level = _name(vsb)
        lines += [f"Vsource_{level} source_{level} 0 {vsb}", f"Vgate_{level} gate_{level} sweep {vsb}",
                  f"Vdrain_{level} drain_{level} 0 {_number(vsb + EKV_VDS)}"]
        for device in devices:
            if device.letter == "n":
                lines += _instance(f"body{level}_{device.name}", device, f"drain_{level}", f"gate_{level}", f"source_{level}", "0")
    return lines


def _bias_instances(devices):
    lines = []
    for device in devices:
        if device.letter == "n":
            lines += _instance(f"bias_{device.name}", device, "bias_n", "sweep", "0", "0")
        else:
            lines += _instance(f"bias_{device.name}", device, "bias_p", "pgate", "vdd", "vdd")
    return lines


def _sweep_control(output):
    start, stop, step = SWEEP
    return _control([f"dc vsweep {start} {stop} {step}", f"write {output}"])


def nominal_deck(library, corner):
    """Gate sweeps without mismatch: saturated for EKV, with source-body bias, and at the mismatch drain voltages."""
    lines = _nominal_sources(library, corner, "nominal gate sweeps")
    lines += _ekv_instances(EKV_DEVICES)
    lines += _bias_instances((*UNIT_DEVICES, *CASCODE_DEVICES, REFERENCE_DEVICE, PMOS_MISMATCH_DEVICE))
    for device in UNIT_DEVICES:
        lines += _instance(f"strong_{device.name}", device, "strong_n", "sweep", "0", "0")
    lines += _instance(f"strong_{PMOS_MISMATCH_DEVICE.name}", PMOS_MISMATCH_DEVICE, "strong_p", "pgate", "vdd", "vdd")
    lines += _sweep_control("sweep.raw")
    return _deck(f"nominal_{library}_{corner}", lines, ("sweep.raw",), library)


def sizes_nominal_deck(library, corner):
    """Nominal gate sweeps of the outer unit lengths and of the devices at their own size, in a deck apart from
    the first so that the figures of that deck's devices don't move with these."""
    lines = _nominal_sources(library, corner, "nominal gate sweeps of the outer lengths and the sizes")
    lines += _ekv_instances(OUTER_FITTED)
    lines += _bias_instances((*OUTER_DEVICES, *SIZE_DEVICES[NMOS], *SIZE_DEVICES[PMOS]))
    lines += _sweep_control("sweep.raw")
    return _deck(f"nominal_sizes_{library}_{corner}", lines, ("sweep.raw",), library)


def _plan(nfets, pfets, points, bias):
    """The drain voltage and the (device, current key) pairs biased at each operating point that biases any.

    The reference device holds its 100e-9 gate throughout, and a pair without a nominal gate is left at rest.
    """
    plan = []
    for nfet_point, pfet_point in points:
        held = []
        for devices, point in ((nfets, nfet_point), (pfets, pfet_point)):
            if point is None:
                continue
            for device in devices:
                key = "100e-9" if device == REFERENCE_DEVICE else point
                if (device, key) in bias:
                    held.append((device, key))
        if held:
            plan.append((STRONG_V if nfet_point == "strong" else BIAS_VDS, held))
    return plan


def _mismatch_devices(corner):
    nfets = list(UNIT_DEVICES)
    pfets = []
    if corner == TYPICAL:
        nfets.append(REFERENCE_DEVICE)
        pfets.append(PMOS_MISMATCH_DEVICE)
    return nfets, pfets


def _point_deck(name, title, library, corner, seed, nfets, pfets, plan, bias):
    """SAMPLES instances of each device, each drawing its own mismatch, at every operating point of plan in turn."""
    section, celsius = CORNERS[corner]
    lines = _header(f"{title}, {library} library, {section}_mm at {celsius:g} C, seed {seed}", library,
                    f"{section}_mm", celsius, seed)
    lines += [f"Vdd vdd 0 {SUPPLY}", f"Vdrain_n drain_n 0 {BIAS_VDS}", f"Vdrain_p drain_p 0 {_number(SUPPLY - BIAS_VDS)}"]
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
    for number, (drain, held) in enumerate(plan):
        steps += [f"alter vdrain_n dc = {_number(drain)}", f"alter vdrain_p dc = {_number(SUPPLY - drain)}"]
        for device, key in held:
            gate = bias[device, key] if device.letter == "n" else SUPPLY - bias[device, key]
            steps.append(f"alter vgate_{device.name} dc = {_number(gate)}")
        steps += ["op", f"write point{number}.raw"]
    lines += _control(steps)
    return _deck(name, lines, [f"point{number}.raw" for number in range(len(plan))], library)


def mismatch_deck(library, corner, bias):
    """The unit lengths, the reference and, at the typical corner, the pfet at every operating point.

    bias maps (device, current key) to the nominal gate-source voltage of that library and corner.
    """
    nfets, pfets = _mismatch_devices(corner)
    plan = _plan(nfets, pfets, OPERATING_POINTS, bias)
    return _point_deck(f"mismatch_{library}_{corner}", "mismatch", library, corner, SEEDS[library, corner],
                       nfets, pfets, plan, bias)


def _outer_points():
    return tuple((key, None) for group in CURRENT_GROUPS for key in group)


def outer_mismatch_deck(library, corner, bias):
    """The outer unit lengths at every current of the grid, with seeds of their own."""
    plan = _plan(OUTER_DEVICES, (), _outer_points(), bias)
    return _point_deck(f"mismatch_outer_{library}_{corner}", "mismatch of the outer unit lengths", library, corner,
                       OUTER_SEEDS[library, corner], OUTER_DEVICES, (), plan, bias)


def _size_points(model, bias):
    """The current keys of the grid at which each size of model is biased, as (number, group, key, devices)."""
    points = []
    for group, keys in enumerate(CURRENT_GROUPS):
        for key in keys:
            devices = [device for device in SIZE_DEVICES[model] if (device, key) in bias]
            if devices:
                points.append((len(points), group, key, devices))
    return points


def _sweep_output(group):
    return "sweep.raw" if group == 0 else f"sweep{group}.raw"


def size_sweep(bias, model):
    """Start, stop and step of the gate sweep that brackets every nominal gate of model by SIZE_SWEEP_MARGIN."""
    gates = [gate for (device, _), gate in bias.items() if device.model == model]
    if not gates:
        raise CharacteriseError(f"no size of {model} can be biased on the grid")
    start = max(0.0, math.floor((min(gates) - SIZE_SWEEP_MARGIN) * 100) / 100)
    stop = min(SUPPLY, math.ceil((max(gates) + SIZE_SWEEP_MARGIN) * 100) / 100)
    return start, stop, SIZE_SWEEP_STEP


def size_deck(library, corner, model, bias):
    """SAMPLES instances of each size of one model. Each group of currents has a gate sweep for sigma(VGS), then
    the nominal gate of each of its currents in turn for sigma(ID).

    bias maps (device, current key) to the nominal gate-source voltage, for the points to be tabulated only.
    """
    section, celsius = CORNERS[corner]
    seed = SIZE_SEEDS[library, corner, model]
    letter = SIZE_DEVICES[model][0].letter
    lines = _header(f"mismatch of the {letter}fet sizes, {library} library, {section}_mm at {celsius:g} C, seed {seed}",
                    library, f"{section}_mm", celsius, seed)
    lines += [f"Vdd vdd 0 {SUPPLY}", "Vsweep sweep 0 0"]
    if letter == "n":
        lines.append(f"Vdrain drain 0 {BIAS_VDS}")
    else:
        lines.append(f"Vdrain drain 0 {_number(SUPPLY - BIAS_VDS)}")
    for device in SIZE_DEVICES[model]:
        # each size's gate is the sweep plus an offset of its own, zero while sweeping
        if letter == "n":
            lines.append(f"Vgate_{device.name} gate_{device.name} sweep 0")
            source, body = "0", "0"
        else:
            lines += [f"Vgate_{device.name} vsg_{device.name} sweep 0", f"Egate_{device.name} vdd gate_{device.name} vsg_{device.name} 0 1"]
            source, body = "vdd", "vdd"
        for sample in range(SAMPLES):
            lines += _instance(f"mm{sample}_{device.name}", device, "drain", f"gate_{device.name}", source, body)

    # alter keeps each instance's draw from the sweeps through every operating point
    steps, outputs = [], []
    points = _size_points(model, bias)
    for group, keys in enumerate(CURRENT_GROUPS):
        chosen = [point for point in points if point[1] == group]
        if not chosen:
            continue
        if outputs:
            steps += [f"alter vgate_{device.name} dc = 0" for device in SIZE_DEVICES[model]]
        start, stop, step = size_sweep({point: gate for point, gate in bias.items() if point[1] in keys}, model)
        steps += [f"dc vsweep {_number(start)} {_number(stop)} {_number(step)}", f"write {_sweep_output(group)}",
                  "alter vsweep dc = 0"]
        outputs.append(_sweep_output(group))
        for number, _, key, devices in chosen:
            steps += [f"alter vgate_{device.name} dc = {_number(bias[device, key])}" for device in devices]
            steps += ["op", f"write point{number}.raw"]
            outputs.append(f"point{number}.raw")
    lines += _control(steps)
    return _deck(f"sizes_{library}_{corner}_{letter}fet", lines, outputs, library)


def early_deck(bias, key):
    """Drain sweeps at one current of the grid, each gate held where the nominal current flows at BIAS_VDS."""
    section, celsius = CORNERS[TYPICAL]
    lines = _header(f"drain sweeps at {key} A, {NOMINAL_LIBRARY} library, {section} at {celsius:g} C", NOMINAL_LIBRARY,
                    section, celsius)
    lines.append(f"Vsweep drain 0 {BIAS_VDS}")
    for device in EARLY_DEVICES:
        if (device, key) not in bias:
            continue
        lines.append(f"Vgate_{device.name} gate_{device.name} 0 {_number(bias[device, key])}")
        lines += _instance(f"early_{device.name}", device, "drain", f"gate_{device.name}", "0", "0")
    start, stop, step = EARLY_SWEEP
    lines += _control([f"dc vsweep {start} {stop} {step}", "write drain.raw"])
    return _deck(f"early_{key}", lines, ("drain.raw",), NOMINAL_LIBRARY)


def drain_deck(corner, nfet_bias, pfet_bias, key):
    """Drain sweeps at one corner and one current of the grid: each nfet gate held where the nominal current flows at
    BIAS_VDS, each pfet gate where it flows at EKV_VDS."""
    section, celsius = CORNERS[corner]
    lines = _header(f"drain sweeps at {key} A, {NOMINAL_LIBRARY} library, {section} at {celsius:g} C", NOMINAL_LIBRARY,
                    section, celsius)
    # the pfet drain sits the swept voltage below the supply
    lines += [f"Vdd vdd 0 {SUPPLY}", f"Vsweep drain 0 {BIAS_VDS}", "Epdrain pdrain 0 vdd drain 1"]
    for device in EARLY_DEVICES:
        if (device, key) in nfet_bias:
            lines.append(f"Vgate_{device.name} gate_{device.name} 0 {_number(nfet_bias[device, key])}")
            lines += _instance(f"drain_{device.name}", device, "drain", f"gate_{device.name}", "0", "0")
    for device in KNEE_PFETS:
        if (device, key) in pfet_bias:
            lines.append(f"Vgate_{device.name} vdd gate_{device.name} {_number(pfet_bias[device, key])}")
            lines += _instance(f"drain_{device.name}", device, "pdrain", f"gate_{device.name}", "vdd", "vdd")
    start, stop, step = DRAIN_SWEEP
    lines += _control([f"dc vsweep {start} {stop} {step}", "write drain.raw"])
    return _deck(f"drain_{corner}_{key}", lines, ("drain.raw",), NOMINAL_LIBRARY)


def pfet_knee_biases(raw, below):
    """The source-gate voltage of each pfet of KNEE_PFETS at each current that its saturated EKV sweep crosses."""
    sweep = raw["v(v-sweep)"]
    bias = {}
    for device in KNEE_PFETS:
        current = _current(raw, f"ekv_{device.name}")
        for key, target in CURRENTS.items():
            if current[0] >= target:
                below.add((device, key))
            elif np.any(current >= target):
                bias[device, key] = gate_for_current(sweep, current, target)
    return bias


def _off_tag(gate, drop, device):
    return f"off_{_name(gate)}_{_name(drop)}_{device.name}"


def off_deck(name):
    """Off pfet switches at every gate level, source level and width, at the lengths of one deck of OFF_DECKS,
    body at the supply."""
    section, celsius = CORNERS[OFF_CORNER]
    title = "switch off current"
    if name != "off_current":
        title += f" at L = {', '.join(f'{l:g}' for l in OFF_DECKS[name])} um"
    lines = _header(f"{title}, {NOMINAL_LIBRARY} library, {section} at {celsius:g} C", NOMINAL_LIBRARY, section, celsius)
    lines.append(f"Vbody body 0 {OFF_SUPPLY}")
    for drop in (0.0, OFF_DROP):
        lines += [f"Vsource_{_name(drop)} source_{_name(drop)} 0 {_number(OFF_SUPPLY - drop)}",
                  f"Vdrain_{_name(drop)} drain_{_name(drop)} 0 {_number(OFF_SUPPLY - drop - OFF_DROP)}"]
    for gate in OFF_GATES:
        lines.append(f"Vgate_{_name(gate)} gate_{_name(gate)} 0 {_number(gate)}")
        for drop in (0.0, OFF_DROP):
            for w in OFF_WIDTHS:
                for l in OFF_DECKS[name]:
                    device = Device(PMOS, w, l)
                    lines += _instance(_off_tag(gate, drop, device), device, f"drain_{_name(drop)}", f"gate_{_name(gate)}",
                                       f"source_{_name(drop)}", "body")
    lines += _control(["op", "write off.raw"])
    return _deck(name, lines, ("off.raw",), NOMINAL_LIBRARY)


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
    return _deck(f"cards_{library}", lines, (), library)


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


class _Memory:
    """The estimated megabytes of the decks running, held within a budget."""

    def __init__(self, budget):
        self.free = budget
        self.stopped = False
        self.condition = threading.Condition()

    def take(self, deck):
        with self.condition:
            self.condition.wait_for(lambda: self.stopped or self.free >= deck.megabytes)
            if self.stopped:
                raise CharacteriseError(f"{deck.name}: not started, since another deck failed")
            self.free -= deck.megabytes

    def give(self, deck):
        with self.condition:
            self.free += deck.megabytes
            self.condition.notify_all()

    def stop(self):
        with self.condition:
            self.stopped = True
            self.condition.notify_all()


def run_decks(decks, folder):
    """Run decks at most PARALLEL_RUNS at a time within MEMORY_BUDGET_MB; the first failure cancels those not yet started.

    The largest decks are queued first, so that the small ones fill the room they leave.
    """
    for deck in decks:
        if deck.megabytes > MEMORY_BUDGET_MB:
            raise CharacteriseError(f"{deck.name}: an estimated {deck.megabytes:.0f} MB exceeds the budget of "
                                    f"{MEMORY_BUDGET_MB:.0f} MB; split the deck")
    memory = _Memory(MEMORY_BUDGET_MB)

    def run(deck):
        memory.take(deck)
        try:
            return run_deck(deck, folder / deck.name)
        finally:
            memory.give(deck)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        queued = sorted(decks, key=lambda deck: -deck.megabytes)
        futures = {pool.submit(run, deck): deck.name for deck in queued}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            memory.stop()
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


def _grid_biases(raw, devices, below, currents=CURRENTS, required=()):
    """Nominal gate-source voltage and gm/ID of each device at each current its sweep crosses.

    A current that the sweep does not reach is left out, and so is one that it carries already at its start, which
    is added to the set below. A required current is always sought, and one that the sweep misses raises.
    """
    sweep = raw["v(v-sweep)"]
    bias = {}
    for device in devices:
        current = _current(raw, f"bias_{device.name}")
        for key, target in currents.items():
            if key not in required and current[0] >= target:
                below.add((device, key))
            elif key in required or np.any(current >= target):
                bias[device, key] = gate_for_current(sweep, current, target)
    return bias


def _nominal_biases(raw, corner, below):
    """Nominal gate-source voltage and gm/ID of every device of the unit mismatch and drain decks."""
    sweep = raw["v(v-sweep)"]
    bias = _grid_biases(raw, UNIT_DEVICES, below, required=PELGROM_CURRENTS[NMOS])
    for device in UNIT_DEVICES:
        bias[device, "strong"] = (STRONG_V, gm_over_id(sweep, _current(raw, f"strong_{device.name}"), STRONG_V))
    bias.update(_grid_biases(raw, CASCODE_DEVICES, below))
    if corner == TYPICAL:
        bias.update(_grid_biases(raw, (REFERENCE_DEVICE,), below, {"100e-9": 100e-9}, required=("100e-9",)))
        bias.update(_grid_biases(raw, (PMOS_MISMATCH_DEVICE,), below, PMOS_POINT_CURRENTS, required=PELGROM_CURRENTS[PMOS]))
        bias[PMOS_MISMATCH_DEVICE, "strong"] = (
            STRONG_V, gm_over_id(sweep, _current(raw, f"strong_{PMOS_MISMATCH_DEVICE.name}"), STRONG_V))
    return bias


def _inside_sweep(gate):
    return gate - SIZE_SWEEP_MARGIN >= 0.0 and gate + SIZE_SWEEP_MARGIN <= SUPPLY


def _within_sweep(sizes):
    """The gates of the sizes at the points that both libraries bias SIZE_SWEEP_MARGIN or more inside 0 V and the
    supply."""
    usable = {}
    for case, bias in sizes.items():
        corner = case[1]
        usable[case] = {point: gate for point, (gate, _) in bias.items()
                        if all(point in sizes[library, corner] and _inside_sweep(sizes[library, corner][point][0])
                               for library in LIBRARIES)}
    return usable


def _point_sigmas(run, plan, what):
    """sigma(ID)/ID of each (device, current key) of plan, read at the first point that biases it."""
    found = {}
    for number, (_, held) in enumerate(plan):
        raw = run.outputs[f"point{number}.raw"]
        for device, key in held:
            if (device, key) in found:
                continue
            currents = [float(_current(raw, f"mm{sample}_{device.name}")[0]) for sample in range(SAMPLES)]
            found[device, key] = relative_sigma(currents, f"{what} W={device.w} L={device.l} at {key}")
    return found


def _sigmas(runs, library, corner, bias):
    """sigma(ID)/ID of every device and operating point of the unit and outer mismatch decks."""
    nfets, pfets = _mismatch_devices(corner)
    what = f"{library} {corner}"
    found = _point_sigmas(runs[f"mismatch_{library}_{corner}"], _plan(nfets, pfets, OPERATING_POINTS, bias), what)
    found.update(_point_sigmas(runs[f"mismatch_outer_{library}_{corner}"],
                               _plan(OUTER_DEVICES, (), _outer_points(), bias), what))
    return found


def _size_sigmas(run, model, bias, what):
    """sigma(ID)/ID at the nominal gate and sigma(VGS) at the current, V, of each size and point of one size deck."""
    found = {}
    for number, group, key, devices in _size_points(model, bias):
        sweep = run.outputs[_sweep_output(group)]
        gate = sweep["v(v-sweep)"]
        raw = run.outputs[f"point{number}.raw"]
        for device in devices:
            label = f"{what} W={device.w} L={device.l} at {key}"
            currents = [float(_current(raw, f"mm{sample}_{device.name}")[0]) for sample in range(SAMPLES)]
            swept = np.array([_current(sweep, f"mm{sample}_{device.name}") for sample in range(SAMPLES)])
            gates = gates_for_currents(gate, swept, CURRENTS[key], label)
            found[device, key] = (relative_sigma(currents, label), gate_sigma(gates, label))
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
    cases = [(library, corner) for corner in CORNERS for library in LIBRARIES]
    first = [nominal_deck(library, corner) for library, corner in cases]
    first += [sizes_nominal_deck(library, corner) for library, corner in cases]
    first += [*(off_deck(name) for name in OFF_DECKS), *(cards_deck(library) for library in LIBRARIES)]
    runs = _stage("nominal sweeps, off current and model cards", first, BUILD, times)
    start = time.monotonic()
    biases, outer, sizes, below = {}, {}, {}, {}
    for library, corner in cases:
        below[library, corner] = set()
        biases[library, corner] = _nominal_biases(runs[f"nominal_{library}_{corner}"].outputs["sweep.raw"], corner,
                                                  below[library, corner])
        raw = runs[f"nominal_sizes_{library}_{corner}"].outputs["sweep.raw"]
        outer[library, corner] = _grid_biases(raw, OUTER_DEVICES, below[library, corner])
        sizes[library, corner] = _grid_biases(raw, (*SIZE_DEVICES[NMOS], *SIZE_DEVICES[PMOS]), below[library, corner])
    usable = _within_sweep(sizes)
    fit_seconds = time.monotonic() - start

    # mismatch and drain sweeps
    gates = {case: {key: value[0] for key, value in bias.items()} for case, bias in biases.items()}
    outer_gates = {case: {key: value[0] for key, value in bias.items()} for case, bias in outer.items()}
    second = []
    for library, corner in cases:
        second += [mismatch_deck(library, corner, gates[library, corner]),
                   outer_mismatch_deck(library, corner, outer_gates[library, corner])]
        for model in SIZES:
            chosen = {point: gate for point, gate in usable[library, corner].items() if point[0].model == model}
            second.append(size_deck(library, corner, model, chosen))
    early = {**gates[NOMINAL_LIBRARY, TYPICAL], **outer_gates[NOMINAL_LIBRARY, TYPICAL]}
    second += [early_deck(early, key) for key in CURRENTS]
    knee_bias, knee_below = {}, {corner: set() for corner in CORNERS}
    for corner in CORNERS:
        knee_bias[corner] = pfet_knee_biases(runs[f"nominal_{NOMINAL_LIBRARY}_{corner}"].outputs["sweep.raw"],
                                             knee_below[corner])
        drain_gates = {**gates[NOMINAL_LIBRARY, corner], **outer_gates[NOMINAL_LIBRARY, corner]}
        pfet_gates = {point: gate for point, (gate, _) in knee_bias[corner].items()}
        second += [drain_deck(corner, drain_gates, pfet_gates, key) for key in CURRENTS]
    runs.update(_stage("mismatch and drain sweeps", second, BUILD, times))

    start = time.monotonic()
    table = build_table(runs, biases, outer, sizes, below, root, version[0], (knee_bias, knee_below))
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


def _left_out(section, device, corner, key, reason):
    return {"section": section, "model": device.model, "w": device.w, "l": device.l, "corner": corner, "current": key,
            "reason": reason}


def _unreached(library):
    return f"the {library} library's nominal sweep does not reach the current by {SUPPLY:g} V"


def _below_start(library):
    return f"the {library} library's nominal gate for the current lies below the sweep's start at {SWEEP[0]:g} V"


def _unbiased(library, below):
    return _below_start(library) if below else _unreached(library)


def _why_left_out(biases, below, device, corner, key, margin=None):
    """Why a point has no figure: a nominal sweep that does not cross its current, or a gate too near either end
    of the size sweep's range."""
    reasons = []
    for library in LIBRARIES:
        bias = biases[library, corner]
        if (device, key) not in bias:
            reasons.append(_unbiased(library, (device, key) in below[library, corner]))
        elif margin is not None and bias[device, key][0] + margin > SUPPLY:
            reasons.append(f"the {library} library's nominal gate of {bias[device, key][0]:.3f} V lies within "
                           f"{margin:g} V of {SUPPLY:g} V")
        elif margin is not None and bias[device, key][0] - margin < 0.0:
            reasons.append(f"the {library} library's nominal gate of {bias[device, key][0]:.3f} V lies within "
                           f"{margin:g} V of 0 V")
    if not reasons:
        raise CharacteriseError(f"W={device.w} L={device.l} at {key}, {corner}: biased in both libraries but not measured")
    if reasons == [_unreached(library) for library in LIBRARIES]:
        return f"neither library's nominal sweep reaches the current by {SUPPLY:g} V"
    if reasons == [_below_start(library) for library in LIBRARIES]:
        return f"both libraries' nominal gates for the current lie below the sweep's start at {SWEEP[0]:g} V"
    return ", and ".join(reasons)


def build_table(runs, biases, outer, sizes, below, root, version, knees):
    """The table from the runs, with biases, outer and sizes the nominal (gate, gm/ID) of each library and corner
    for the devices of the unit decks, the outer lengths and the devices at their own size, and below the points
    of each whose gate lies below the nominal sweep's start."""
    nfet, pfet = {}, {}
    usable = _within_sweep(sizes)
    left_out = []

    def nominal(device, corner):
        deck = "nominal_sizes" if device in OUTER_FITTED else "nominal"
        return runs[f"{deck}_{NOMINAL_LIBRARY}_{corner}"].outputs["sweep.raw"]

    # EKV at the typical corner and threshold at the others
    for device in (*EKV_DEVICES, *OUTER_FITTED):
        target = nfet if device.letter == "n" else pfet
        raw = nominal(device, TYPICAL)
        fit = fit_ekv(raw["v(v-sweep)"], _current(raw, f"ekv_{device.name}"), device.w, device.l, CORNERS[TYPICAL][1])
        target.setdefault("ekv", {})[device.l] = {"w": device.w, **{key: _significant(value, 5 if key != "fit_error" else 2)
                                                               for key, value in fit.items()}}
        for corner in CORNERS:
            if corner == TYPICAL:
                continue
            raw = nominal(device, corner)
            corner_fit = fit_ekv(raw["v(v-sweep)"], _current(raw, f"ekv_{device.name}"), device.w, device.l, CORNERS[corner][1])
            target.setdefault("vt_corners", {}).setdefault(device.l, {})[corner] = _significant(corner_fit["vt"])
            target.setdefault("ekv_corners", {}).setdefault(device.l, {})[corner] = {
                key: _significant(value, 5 if key != "fit_error" else 2) for key, value in corner_fit.items()}

    # body effect of the nfet
    for device in (*EKV_DEVICES, *OUTER_FITTED):
        if device.letter != "n":
            continue
        raw = nominal(device, TYPICAL)
        thresholds = [fit_ekv(raw["v(v-sweep)"], _current(raw, f"body{_name(vsb)}_{device.name}"), device.w, device.l,
                              CORNERS[TYPICAL][1])["vt"] for vsb in BODY_VSB]
        slope = np.polyfit(BODY_VSB, thresholds, 1)[0]
        if slope <= 0:
            raise CharacteriseError(f"body effect of W={device.w} L={device.l}: vt falls as the source rises")
        nfet.setdefault("body_effect", {})[device.l] = _significant(slope, 4)

    # Early voltage
    typical_bias = {**biases[NOMINAL_LIBRARY, TYPICAL], **outer[NOMINAL_LIBRARY, TYPICAL]}
    for key in CURRENTS:
        drain = runs[f"early_{key}"].outputs["drain.raw"]
        for device in EARLY_DEVICES:
            if (device, key) not in typical_bias:
                reason = _unbiased(NOMINAL_LIBRARY, (device, key) in below[NOMINAL_LIBRARY, TYPICAL])
                left_out.append(_left_out("early_voltage", device, TYPICAL, key, reason))
                continue
            voltages = early_voltages(drain["v(v-sweep)"], _current(drain, f"early_{device.name}"), EARLY_POINTS)
            nfet.setdefault("early_voltage", {}).setdefault(key, {})[device.l] = {
                "w": device.w, "vgs": _significant(typical_bias[device, key][0]),
                "va": {vds: _significant(value, 4) for vds, value in voltages.items()}}

    # drain sweeps at every corner: Early voltage near the knee and the knee itself
    knee_bias, knee_below = knees
    for corner in CORNERS:
        nfet_bias = {**biases[NOMINAL_LIBRARY, corner], **outer[NOMINAL_LIBRARY, corner]}
        for key in CURRENTS:
            drain = runs[f"drain_{corner}_{key}"].outputs["drain.raw"]
            for device, bias, below_here, target in (
                    *((device, nfet_bias, below[NOMINAL_LIBRARY, corner], nfet) for device in EARLY_DEVICES),
                    *((device, knee_bias[corner], knee_below[corner], pfet) for device in KNEE_PFETS)):
                section = "drain_corners" if device.letter == "n" else "knee_corners"
                if (device, key) not in bias:
                    left_out.append(_left_out(section, device, corner, key, _unbiased(NOMINAL_LIBRARY, (device, key) in below_here)))
                    continue
                current = _current(drain, f"drain_{device.name}")
                try:
                    at_knee = knee(drain["v(v-sweep)"], current)
                except KneeError as error:
                    left_out.append(_left_out(section, device, corner, key, f"no knee: {error}"))
                    continue
                entry = {"w": device.w, "vgs": _significant(bias[device, key][0]), "knee": _significant(at_knee, 4)}
                if device.letter == "n":
                    voltages = early_voltages(drain["v(v-sweep)"], current, DRAIN_POINTS)
                    entry["va"] = {vds: _significant(value, 4) for vds, value in voltages.items()}
                target.setdefault(section, {}).setdefault(corner, {}).setdefault(key, {})[device.l] = entry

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
    off = {l: runs[name].outputs["off.raw"] for name, lengths in OFF_DECKS.items() for l in lengths}
    for gate in OFF_GATES:
        for w in OFF_WIDTHS:
            for l in OFF_LENGTHS:
                device = Device(PMOS, w, l)
                worst = max(abs(float(_current(off[l], _off_tag(gate, drop, device))[0])) for drop in (0.0, OFF_DROP))
                pfet.setdefault("off_current", {}).setdefault(gate, {}).setdefault(w, {})[l] = _significant(worst, 4)

    # mismatch of the units
    gates = {case: {point: gate for point, (gate, _) in {**biases[case], **outer[case]}.items()} for case in biases}
    sigmas = {(library, corner): _sigmas(runs, library, corner, gates[library, corner])
              for library in LIBRARIES for corner in CORNERS}
    for corner in CORNERS:
        section = "sigma_id_sqrt_wl" if corner == TYPICAL else "sigma_id_sqrt_wl_corners"
        place = nfet.setdefault(section, {})
        if corner != TYPICAL:
            place = place.setdefault(corner, {})
        cases = [(device, key) for key in CURRENTS for device in (*UNIT_DEVICES, *OUTER_DEVICES)]
        if corner == TYPICAL:
            cases += [(PMOS_MISMATCH_DEVICE, key) for key in CURRENTS]
        for device, key in cases:
            if any((device, key) not in sigmas[library, corner] for library in LIBRARIES):
                left_out.append(_left_out(section, device, corner, key, _why_left_out(gates, below, device, corner, key)))
                continue
            entry = {library: _significant(sigmas[library, corner][device, key] * math.sqrt(device.w * device.l), 4)
                     for library in LIBRARIES}
            entry["design"] = max(entry.values())
            target = place if device.model == NMOS else pfet.setdefault("sigma_id_sqrt_wl", {})
            target.setdefault(key, {})[device.l] = entry

    for target, devices in ((nfet, UNIT_DEVICES), (pfet, (PMOS_MISMATCH_DEVICE,))):
        points = (*PELGROM_CURRENTS[devices[0].model], "strong")
        fits = {}
        for library in LIBRARIES:
            data = [(device.w * device.l, biases[library, TYPICAL][device, point][1], sigmas[library, TYPICAL][device, point])
                    for device in devices for point in points]
            fits[library] = {key: _significant(value, 4 if key != "fit_error" else 2)
                             for key, value in fit_pelgrom(data).items()}
        fits["design"] = {key: max(fits[library][key] for library in LIBRARIES) for key in ("a_vt", "a_k")}
        target["pelgrom"] = fits

    reference = {library: _significant(sigmas[library, TYPICAL][REFERENCE_DEVICE, "100e-9"], 4) for library in LIBRARIES}

    # mismatch of each device at its own size
    for model, target in ((NMOS, nfet), (PMOS, pfet)):
        letter = SIZE_DEVICES[model][0].letter
        found = {(library, corner): _size_sigmas(runs[f"sizes_{library}_{corner}_{letter}fet"], model, usable[library, corner],
                                                 f"{library} {corner}")
                 for library in LIBRARIES for corner in CORNERS}
        for device in SIZE_DEVICES[model]:
            entry = {"w": device.w, "l": device.l, "sigma_id": {}, "sigma_vgs": {}}
            for corner in CORNERS:
                for key in CURRENTS:
                    if any((device, key) not in found[library, corner] for library in LIBRARIES):
                        reason = _why_left_out(sizes, below, device, corner, key, SIZE_SWEEP_MARGIN)
                        left_out.append(_left_out("mismatch_at_size", device, corner, key, reason))
                        continue
                    for figure, index in (("sigma_id", 0), ("sigma_vgs", 1)):
                        values = {library: _significant(found[library, corner][device, key][index], 4) for library in LIBRARIES}
                        values["design"] = max(values.values())
                        entry[figure].setdefault(corner, {})[key] = values
            target.setdefault("mismatch_at_size", {})[f"{device.w:g}x{device.l:g}"] = entry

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
            "sigma_id": "sigma(ID)/ID",
            "sigma_vgs": "V, of VSG for the pfet",
            "a_vt": "V um",
            "a_k": "um",
            "off_current": "A",
        },
        "ekv": {"vds": EKV_VDS, "window": list(EKV_WINDOW),
                "form": "ID = I_S * ln(1 + exp((VGS - vt) / (2 n UT)))^2 with the source at the body, fitted over I_S times window"},
        "body_effect": {"vsb": list(BODY_VSB), "vds": EKV_VDS},
        "currents": list(CURRENTS),
        "early_voltage": {"bias": f"gate held where ID is the named current at VDS = {BIAS_VDS} V", "corner": TYPICAL},
        "ekv_corners": "the fit of ekv at each other corner, at that corner's temperature",
        "drain_corners": {
            "bias": f"gate held where ID is the named current at VDS = {BIAS_VDS} V", "library": NOMINAL_LIBRARY,
            "sweep": list(DRAIN_SWEEP), "va": "ID / gds at each drain-source voltage, from a local quadratic",
            "knee": "the highest drain-source voltage at which ID falls short of its saturation trend, by the rule of "
                    "beacon_weights/knee.py with the current at the top of the sweep as reference",
        },
        "knee_corners": {
            "bias": f"gate held where ID is the named current at VSD = {EKV_VDS} V", "library": NOMINAL_LIBRARY,
            "sweep": list(DRAIN_SWEEP), "knee": "source-drain voltage, by the same rule as drain_corners",
        },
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
            "pelgrom_points": {model: [*points, "strong"] for model, points in PELGROM_CURRENTS.items()},
            "grid": "the currents of the grid beyond the Pelgrom points are further operating points of the same decks, "
                    "reached by alter after them, so that each instance keeps its draw from one current to the next. "
                    "The groups of currents run in the order listed, each after the one before",
            "groups": [list(group) for group in CURRENT_GROUPS],
            "outer_lengths": {
                "w": UNIT_W, "l": list(OUTER_LENGTHS),
                "seeds": {library: {corner: OUTER_SEEDS[library, corner] for corner in CORNERS} for library in LIBRARIES},
                "note": "run in decks of their own. 2 um at W 1.5 is tabulated in sigma_id_sqrt_wl only, since ekv, vt_corners, "
                        "body_effect and early_voltage hold the short W 1.0 device under the 2 um key. The combined "
                        "library's nfet bins end at L = 20.2 um, so no unit is tabulated longer than 20 um",
            },
            "reference": {"w": REFERENCE[0], "l": REFERENCE[1], "current": "100e-9", "corner": TYPICAL,
                          "sigma_id": reference},
            "draws": "each instance draws its own AGAUSS(0, 1, 1) for each varied parameter when MC_MM_SWITCH is 1, "
                     "scaled by the constant over sqrt(l w mult) with l and w in um; the toxe constant is a fraction of toxe",
            "models": {"combined": combined_mismatch(root), "ngspice": ngspice_mismatch(root, by_model)},
        },
        "mismatch_at_size": {
            "sizes": {model: [f"{w:g}x{l:g}" for w, l in sizes] for model, sizes in SIZES.items()},
            "samples": SAMPLES,
            "seeds": {model: {library: {corner: SIZE_SEEDS[library, corner, model] for corner in CORNERS} for library in LIBRARIES}
                      for model in SIZES},
            "bias": {NMOS: f"VDS {BIAS_VDS} V, source and body at 0", PMOS: f"VSD {BIAS_VDS} V, source and body at {SUPPLY:g} V"},
            "sigma_id": "sample standard deviation over the mean of ID at an operating point with the gate where the nominal "
                        "run of the same library and corner gives the current",
            "sigma_vgs": f"sample standard deviation of the gate voltage at which each instance carries the current. A dc "
                         f"sweep of the common gate in {SIZE_SWEEP_STEP * 1000:g} mV steps for each group of currents gives "
                         "each instance's ID(VGS), and log ID is interpolated linearly between the two points that straddle "
                         "the current",
            "sweep": f"from {SIZE_SWEEP_MARGIN:g} V below the group's lowest nominal gate to {SIZE_SWEEP_MARGIN:g} V above its "
                     f"highest, within 0 to {SUPPLY:g} V. A point is tabulated only where the nominal gates of both libraries "
                     f"lie {SIZE_SWEEP_MARGIN:g} V or more inside 0 to {SUPPLY:g} V",
            "design": "the larger of the two libraries",
        },
        "left_out": left_out,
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
