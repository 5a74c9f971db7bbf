#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crosscheck.py : independent solve of the detector equations
# ----------------------------------------------------------------------------

import argparse
import bisect
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

BOLTZMANN     = 1.380649e-23
CHARGE        = 1.602176634e-19
ZERO_CELSIUS  = 273.15

BOUND         = 0.01
EXACT_BOUND   = 0.01
PEAK_SHARE    = 0.10
HALF_STEP     = 10e-6
FOLD_STEP     = 0.1e-3
MIN_KNOTS     = 4
GRID_SLACK    = 1e-9
RAIL_MARGIN   = 1e-14

# The output reaches nanovolts near the rails, so below 1 mV a voltage is
# held to 1 percent of 1 mV rather than 1 percent of itself.
VOLT_FLOOR    = 1e-3

# The Tcl writes its inputs back with ten digits, so an echo that is off by
# more than rounding means it read the wrong row or column.
INPUT_BOUND   = 1e-6

PAPER_VDD     = 0.5
PAPER_TEMP    = 25.0

KITS          = ("ihp-sg13g2",)
CURVE_HEADER  = ["vb_v", "vin_v", "vout_v", "av", "avp", "k"]
DEVICES       = ("nmos", "pmos")
TABLE_COLUMNS = ["device", "w_um", "l_um", "n", "io_ua", "vt0_mv", "lambda_ds"]
SHIFT_HEADER  = ["device", "w_um", "l_um", "vds_mv", "vgs_mv", "shift_mv"]

# A plain decimal in ASCII digits. Python's float() also takes 1_0, inf, nan
# and the digits of other scripts, none of which the Tcl writes.
DECIMAL       = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
CORNER_NAME   = re.compile(r"[A-Za-z0-9_]+")


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# The one reader of numbers, for every table, curve, JSON file and option:
# the value of a plain decimal, or None when the text is anything else or the
# value is not finite (1e999 is decimal but overflows to inf)
def decimal(text):
    if not DECIMAL.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path} is not text") from None


# A JSON number that is not a finite decimal, such as NaN or 1e999, kept as
# its text so that the reader can name the field it stands in
@dataclass(frozen=True)
class BadNumber:
    text: str


def json_number(text):
    value = decimal(text)
    return BadNumber(text) if value is None else value


# A JSON object that remembers the keys it was given more than once
class JsonObject(dict):

    def __init__(self, pairs):
        super().__init__(pairs)
        keys = [key for key, _ in pairs]
        self.repeated = sorted({key for key in keys if keys.count(key) > 1})


# Refuse a repeated key or a number that is not a finite decimal anywhere in
# the file, read or not, naming the field by its path from the top
def check_json(value, path, place=""):
    if isinstance(value, BadNumber):
        raise CheckError(f"{place or 'the value'} in {path} is not a finite decimal number: {value.text}")
    if isinstance(value, dict):
        if value.repeated:
            raise CheckError(f"{path} gives {place + '.' if place else ''}{value.repeated[0]} twice")
        for key, item in value.items():
            check_json(item, path, f"{place}.{key}" if place else key)
    elif isinstance(value, list):
        for index, item in enumerate(value):
            check_json(item, path, f"{place}[{index}]")


# Every number comes back as a float, read by decimal()
def read_json(path):
    text = read_text(path)
    try:
        data = json.loads(text, parse_float=json_number, parse_int=json_number,
                          parse_constant=BadNumber, object_pairs_hook=JsonObject)
        check_json(data, path)
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} is not JSON: {error}") from None
    except RecursionError:
        raise CheckError(f"{path} is nested too deep to be a Pigtrim file") from None
    return data


def lookup(data, keys, path):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise CheckError(f"{path} has no {'.'.join(keys)}")
        value = value[key]
    return value


def number(data, keys, path):
    value = lookup(data, keys, path)
    if not isinstance(value, float):
        raise CheckError(f"{'.'.join(keys)} in {path} is not a number: {value!r}")
    return value


def numbers(data, keys, path):
    value = lookup(data, keys, path)
    if not isinstance(value, list) or not value or not all(isinstance(item, float) for item in value):
        raise CheckError(f"{'.'.join(keys)} in {path} is not a list of numbers")
    return np.array(value)


# Every column but the named text columns must hold a finite decimal number.
# The Tcl writer ends every file in a newline, so a file without one has lost
# the end of its last line.
def read_csv(path, text_columns=()):
    content = read_text(path)
    lines = content.splitlines()
    if content and not content.endswith("\n"):
        raise CheckError(f"{path} line {len(lines)} is cut short: the file does not end in a newline")
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise CheckError(f"{path} has no rows")
    header = [key.strip() for key in lines[0].split(",")]
    for key in header:
        if header.count(key) > 1:
            raise CheckError(f"{path} line 1 names the column {key} twice")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise CheckError(f"{path} line {line_number} has {len(fields)} fields, "
                             f"the header {len(header)}: {line!r}")
        row = {}
        for key, text in zip(header, fields):
            text = text.strip()
            row[key] = text if key in text_columns else decimal(text)
            if row[key] is None:
                raise CheckError(f"{path} line {line_number}: {key} is {text!r}, "
                                 f"not a finite decimal number")
        rows.append(row)
    return header, rows


def read_curve(path):
    header, rows = read_csv(path)
    if header != CURVE_HEADER:
        raise CheckError(f"{path} header is {','.join(header)}, not {','.join(CURVE_HEADER)}")
    return {key: np.array([row[key] for row in rows]) for key in CURVE_HEADER}


# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    n: float
    io: float
    vt0: float
    lambda_ds: float


# The Tcl tables hold the two devices of the inverter and nothing else
def check_devices(rows, path):
    for line_number, row in enumerate(rows, start=2):
        if row["device"] not in DEVICES:
            raise CheckError(f"{path} line {line_number}: device is {row['device']!r}, not nmos or pmos")


def read_table(path):
    header, rows = read_csv(path, text_columns=("device",))
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise CheckError(f"{path} has no column {', '.join(missing)}")
    check_devices(rows, path)
    first = {}
    for line_number, row in enumerate(rows, start=2):
        key = (row["device"], row["l_um"])
        if key in first:
            raise CheckError(f"{path} line {line_number} repeats the {row['device']} row "
                             f"at L = {row['l_um']:g} um of line {first[key]}")
        first[key] = line_number
    return rows


def device(rows, path, name, length=None, width=None):
    found = [row for row in rows if row["device"] == name
             and (length is None or abs(row["l_um"] - length) < 1e-9)
             and (width is None or abs(row["w_um"] - width) < 1e-9)]
    where = ("" if width is None else f" at W = {width:g} um") + ("" if length is None else f" at L = {length:g} um")
    if len(found) != 1:
        raise CheckError(f"{path} has {len(found)} {name} rows{where}, expected one")
    row = found[0]
    if row["n"] <= 0 or row["io_ua"] <= 0:
        raise CheckError(f"{path}: {name} n and io_ua must be positive{where}")
    return Device(n=row["n"], io=row["io_ua"] * 1e-6, vt0=row["vt0_mv"] * 1e-3,
                  lambda_ds=row["lambda_ds"])


# ----------------------------------------------------------------------------
# Shift tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Knots:
    vds: np.ndarray
    shift: np.ndarray


def read_shift_table(path):
    header, rows = read_csv(path, text_columns=("device",))
    if header != SHIFT_HEADER:
        raise CheckError(f"{path} header is {','.join(header)}, not {','.join(SHIFT_HEADER)}")
    check_devices(rows, path)
    first = {}
    for line_number, row in enumerate(rows, start=2):
        row["line"] = line_number
        key = (row["device"], row["l_um"], row["vds_mv"])
        if key in first:
            raise CheckError(f"{path} line {line_number} repeats the {row['device']} knot at "
                             f"L = {row['l_um']:g} um, V_DS = {row['vds_mv']:g} mV of line {first[key]}")
        first[key] = line_number
    return rows


# The knots of one device, length and width in volts, in the order of the file
def shift_knots(rows, path, name, length, width=None):
    found = [row for row in rows if row["device"] == name and abs(row["l_um"] - length) < 1e-9
             and (width is None or abs(row["w_um"] - width) < 1e-9)]
    where = f"{name} at " + ("" if width is None else f"W = {width:g} um and ") + f"L = {length:g} um"
    if not found:
        raise CheckError(f"{path} has no {where}")
    if len(found) < MIN_KNOTS:
        raise CheckError(f"{path} has {len(found)} knots for the {where}, fewer than {MIN_KNOTS}")
    for before, after in zip(found, found[1:]):
        if not after["vds_mv"] > before["vds_mv"]:
            raise CheckError(f"{path} line {after['line']}: vds_mv {after['vds_mv']:g} of the {where} "
                             f"does not rise from {before['vds_mv']:g} of line {before['line']}")
    return Knots(vds=1e-3 * np.array([row["vds_mv"] for row in found]),
                 shift=1e-3 * np.array([row["shift_mv"] for row in found]))


# Natural cubic spline through the knots, continued as its end tangents, so
# that the shift is C2 everywhere and its second derivative is 0 outside.
# scipy would continue the end cubics instead.
class Shift:

    def __init__(self, knots):
        self.spline = CubicSpline(knots.vds, knots.shift, bc_type="natural")
        self.low, self.high = float(knots.vds[0]), float(knots.vds[-1])
        self.ends = [(float(self.spline(end)), float(self.spline(end, 1))) for end in (self.low, self.high)]

        # scalar pieces for the root search, where a scipy call per step
        # would cost more than the rest of the balance together
        self.breaks = [float(value) for value in knots.vds]
        self.pieces = [tuple(float(value) for value in self.spline.c[:, index])
                       for index in range(len(self.breaks) - 1)]

    def value(self, volts):
        if volts <= self.low:
            value, slope = self.ends[0]
            return value + slope * (volts - self.low)
        if volts >= self.high:
            value, slope = self.ends[1]
            return value + slope * (volts - self.high)
        index = bisect.bisect_right(self.breaks, volts) - 1
        cubic, square, linear, constant = self.pieces[index]
        step = volts - self.breaks[index]
        return ((cubic * step + square) * step + linear) * step + constant

    def __call__(self, volts, order=0):
        volts = np.asarray(volts, dtype=float)
        inside = np.clip(volts, self.low, self.high)
        if order == 0:
            return self.spline(inside) + self.spline(inside, 1) * (volts - inside)
        if order == 1:
            return self.spline(inside, 1)
        return np.where(volts == inside, self.spline(inside, 2), 0.0)


# ----------------------------------------------------------------------------
# Equations 12 to 19
# ----------------------------------------------------------------------------

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


# e^(-V/V_T) / (1 - e^(-V/V_T)) of equations 14, 18 and 19
def rail_ratio(volts, vt):
    return np.exp(-volts / vt) / -np.expm1(-volts / vt)


# Root search of V_OUT for either form, which gives balance(vout, vin)
class Inverter:

    def output(self, vin):
        low = RAIL_MARGIN * self.vdd
        high = self.vdd - low
        try:
            vout, result = brentq(self.balance, low, high, args=(vin,), xtol=1e-15,
                                  maxiter=200, full_output=True, disp=False)
        except ValueError as error:
            raise CheckError(f"brentq cannot bracket V_OUT at V_IN = {1e3 * vin:.4f} mV: {error}") from None
        if not result.converged:
            raise CheckError(f"brentq did not converge at V_IN = {1e3 * vin:.4f} mV: {result.flag}")
        return vout

    def second_difference(self, vin, vout):
        above = np.array([self.output(value + HALF_STEP) for value in vin])
        below = np.array([self.output(value - HALF_STEP) for value in vin])
        return (above - 2.0 * vout + below) / HALF_STEP ** 2


class Detector(Inverter):

    def __init__(self, nmos, pmos, vdd, vt):
        self.vdd = vdd
        self.vt = vt

        # equations 11 and 13, with the logarithm of I_So
        self.n_eff = 1.0 / (1.0 / nmos.n + 1.0 / pmos.n)
        self.log_iso = (math.log(nmos.io / pmos.io) - vdd / (pmos.n * vt)
                        - (nmos.vt0 / (nmos.n * vt) - pmos.vt0 / (pmos.n * vt))
                        - pmos.lambda_ds * vdd / (pmos.n * vt))
        self.dibl = nmos.lambda_ds / nmos.n + pmos.lambda_ds / pmos.n

        # one n and one lambda_DS in equations 14 and 17
        self.n = 0.5 * (nmos.n + pmos.n)
        self.lambda_ds = 0.5 * (nmos.lambda_ds + pmos.lambda_ds)

    # Logarithm of equation 12, left side less right side
    def balance(self, vout, vin):
        vt = self.vt
        right = (math.log(-math.expm1(-(self.vdd - vout) / vt)) - math.log(-math.expm1(-vout / vt))
                 - self.dibl * vout / vt)
        return self.log_iso + vin / (self.n_eff * vt) - right

    # equation 14
    def gain(self, vout):
        upper = rail_ratio(self.vdd - vout, self.vt)
        lower = rail_ratio(vout, self.vt)
        return -1.0 / (self.lambda_ds + 0.5 * self.n * upper + 0.5 * self.n * lower)

    # equations 17 to 19
    def curvature(self, vout):
        upper = rail_ratio(self.vdd - vout, self.vt)
        lower = rail_ratio(vout, self.vt)
        alpha = upper * (1.0 + upper)
        beta = lower * (1.0 + lower)
        return self.gain(vout) ** 3 / self.vt * 0.5 * self.n * (alpha - beta)

    # Derivative of equation 12 itself, with the two n and the two lambda_DS
    # kept apart, for the self-check of the second difference
    def exact_curvature(self, vout):
        upper = rail_ratio(self.vdd - vout, self.vt)
        lower = rail_ratio(vout, self.vt)
        gain = -1.0 / (self.n_eff * (upper + lower + self.dibl))
        return gain ** 3 / self.vt * self.n_eff * (upper * (1.0 + upper) - lower * (1.0 + lower))


# ----------------------------------------------------------------------------
# Equation 12 with the tabulated shift
# ----------------------------------------------------------------------------

# V_IN is explicit in V_OUT, V_IN = n_eff V_T (C + g(V_OUT)), and the gain and
# its derivative follow from g' and g''
class ShiftDetector(Inverter):

    def __init__(self, nmos, pmos, nmos_shift, pmos_shift, vdd, vt):
        self.nmos, self.pmos = nmos, pmos
        self.nmos_shift, self.pmos_shift = nmos_shift, pmos_shift
        self.vdd = vdd
        self.vt = vt
        self.n_eff = 1.0 / (1.0 / nmos.n + 1.0 / pmos.n)
        self.constant = (math.log(pmos.io / nmos.io) + (vdd - pmos.vt0) / (pmos.n * vt)
                         + nmos.vt0 / (nmos.n * vt))

    def input(self, vout):
        vt = self.vt
        upper = self.vdd - vout
        g = (self.pmos_shift.value(upper) / (self.pmos.n * vt) - self.nmos_shift.value(vout) / (self.nmos.n * vt)
             + math.log(-math.expm1(-upper / vt)) - math.log(-math.expm1(-vout / vt)))
        return self.n_eff * vt * (self.constant + g)

    def balance(self, vout, vin):
        return self.input(vout) - vin

    # g'
    def slope(self, vout):
        vt = self.vt
        upper = self.vdd - vout
        return (-self.pmos_shift(upper, 1) / (self.pmos.n * vt) - self.nmos_shift(vout, 1) / (self.nmos.n * vt)
                - (rail_ratio(upper, vt) + rail_ratio(vout, vt)) / vt)

    # g''
    def bend(self, vout):
        vt = self.vt
        upper = self.vdd - vout
        high = rail_ratio(upper, vt)
        low = rail_ratio(vout, vt)
        return (self.pmos_shift(upper, 2) / (self.pmos.n * vt) - self.nmos_shift(vout, 2) / (self.nmos.n * vt)
                + (low * (1.0 + low) - high * (1.0 + high)) / vt ** 2)

    def gain(self, vout):
        return 1.0 / (self.n_eff * self.vt * self.slope(vout))

    def curvature(self, vout):
        return -self.bend(vout) / ((self.n_eff * self.vt) ** 2 * self.slope(vout) ** 3)

    # V_IN must fall as V_OUT rises over the whole span of the curve, between
    # its points as well, or the root found at some V_IN is one of several
    def refuse_fold(self, vout):
        span = np.linspace(np.min(vout), np.max(vout), int(np.ceil(np.ptp(vout) / FOLD_STEP)) + 1)
        points = np.concatenate([vout, span])
        slope = self.slope(points)
        folds = np.nonzero(~(slope < 0.0))[0]
        if len(folds):
            at = points[folds[np.argmin(points[folds])]]
            raise CheckError(f"the transfer curve is not monotone: dV_IN/dV_OUT is "
                             f"{self.n_eff * self.vt * float(self.slope(at)):.3g} at V_OUT = {1e3 * at:.4f} mV")


# ----------------------------------------------------------------------------
# Figures of a curve
# ----------------------------------------------------------------------------

# Vertex of the parabola through the discrete extreme and its two neighbours
def extreme(x, y, sense):
    best = int(np.argmax(sense * y))
    if best == 0 or best == len(y) - 1:
        return float(x[best]), float(y[best])
    before, middle, after = y[best - 1], y[best], y[best + 1]
    bend = before - 2.0 * middle + after
    if bend == 0.0:
        return float(x[best]), float(middle)
    shift = 0.5 * (before - after) / bend
    step = 0.5 * (x[best + 1] - x[best - 1])
    return float(x[best] + shift * step), float(middle - 0.25 * (before - after) * shift)


def switching_point(vb, vin, vout):
    difference = vout - vin
    falls = np.nonzero((difference[:-1] >= 0.0) & (difference[1:] < 0.0))[0]
    if len(falls) == 0:
        raise CheckError("the Python curve never falls through V_OUT = V_IN")
    i = falls[0]
    return float(vb[i] + difference[i] / (difference[i] - difference[i + 1]) * (vb[i + 1] - vb[i]))


@dataclass
class Solution:
    vb: np.ndarray
    vin: np.ndarray
    vout: np.ndarray
    av: np.ndarray
    avp: np.ndarray
    vs: float
    avmin: tuple
    avp_min: tuple
    avp_max: tuple


def solve(detector, vb, offset):
    vin = vb + offset
    return figures(detector, vb, vin, np.array([detector.output(value) for value in vin]))


def solve_shift(detector, vb, offset):
    vin = vb + offset
    vout = np.array([detector.output(value) for value in vin])
    detector.refuse_fold(vout)
    return figures(detector, vb, vin, vout)


def figures(detector, vb, vin, vout):
    av = detector.gain(vout)
    avp = detector.curvature(vout)
    return Solution(vb=vb, vin=vin, vout=vout, av=av, avp=avp,
                    vs=switching_point(vb, vin, vout),
                    avmin=extreme(vb, av, -1.0),
                    avp_min=extreme(vb, avp, -1.0),
                    avp_max=extreme(vb, avp, 1.0))


def peak_mask(values):
    return np.abs(values) > PEAK_SHARE * np.max(np.abs(values))


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

@dataclass
class Comparison:
    label: str
    error: float
    tcl: float = math.nan
    python: float = math.nan
    bound: float = BOUND
    note: str = ""
    internal: bool = False

    @property
    def failed(self):
        return not self.error <= self.bound


def relative(tcl, python):
    if python == 0.0:
        return 0.0 if tcl == 0.0 else math.inf
    return abs(tcl - python) / abs(python)


# Index of the greatest error, the first one on a tie
def worst(errors):
    return int(np.argmax(np.asarray(errors, dtype=float)))


def figure(label, tcl, python, scale=1.0):
    return Comparison(label, relative(tcl, python), scale * tcl, scale * python)


# Greatest error over the masked points, with the V_B where it occurs
def curve(label, vb, tcl, python, floor=0.0, mask=None, scale=1.0):
    errors = np.abs(tcl - python) / np.maximum(np.abs(python), floor)
    if mask is not None:
        errors = np.where(mask, errors, -1.0)
    index = worst(errors)
    return Comparison(label, float(errors[index]), scale * tcl[index], scale * python[index],
                      note=f"V_B {1e3 * vb[index]:.2f} mV")


def inputs(pairs, label="inputs"):
    errors = [relative(tcl, python) for name, tcl, python in pairs]
    index = worst(errors)
    return Comparison(label, errors[index], bound=INPUT_BOUND, note=pairs[index][0])


# Equation 14 takes the plain mean of lambda_DS where eq. 12 weights each by
# its own 1/n, and near V_S the gain is set by lambda_DS. Where n_n and n_p
# differ, eq. 17 can then sit up to about 10 percent of the peak off the true
# second derivative. That gap belongs to the paper's equations, so it is
# printed and bounds nothing. The second difference is held against the exact
# derivative of eq. 12 instead, which checks the solve itself.
def self_check(detector, solution):
    mask = peak_mask(solution.avp)
    peak = np.max(np.abs(solution.avp))
    vb = solution.vb[mask]
    numeric = detector.second_difference(solution.vin[mask], solution.vout[mask])
    results = []
    for label, reference, bound in (
            ("eq. 17 vs 2nd difference", solution.avp[mask], math.inf),
            ("eq. 12 vs 2nd difference", detector.exact_curvature(solution.vout[mask]), EXACT_BOUND)):
        errors = np.abs(numeric - reference) / peak
        index = worst(errors)
        results.append(Comparison(label, float(errors[index]), numeric[index], reference[index],
                                  bound=bound, note=f"V_B {1e3 * vb[index]:.2f} mV, of peak", internal=True))
    return results


def echo(summary, nmos, pmos, vdd, temp, path):
    pairs = [("V_DD", number(summary, ("vdd",), path), vdd),
             ("temperature", number(summary, ("temp_c",), path) + ZERO_CELSIUS, temp + ZERO_CELSIUS)]
    for name, model in (("nmos", nmos), ("pmos", pmos)):
        for key, attribute in (("n", "n"), ("io", "io"), ("vt0", "vt0"), ("lambda", "lambda_ds")):
            pairs.append((f"{name} {key}", number(summary, (name, key), path), getattr(model, attribute)))
    return pairs


# Every knot the Tcl echoes against the table. A count that differs fails by
# itself, and the knots both hold are still compared.
def knot_echo(summary, knots, path):
    pairs = []
    for name, table in (("nmos", knots[0]), ("pmos", knots[1])):
        for key, values in (("vds_v", table.vds), ("shift_v", table.shift)):
            echoed = numbers(summary, (name, key), path)
            pairs.append((f"{name} {key} count", float(len(echoed)), float(len(values))))
            pairs += [(f"{name} {key}[{index}]", float(tcl), float(python))
                      for index, (tcl, python) in enumerate(zip(echoed, values))]
    return pairs


def outcome(summary, table, solution, path, prefix=""):
    mask = peak_mask(solution.avp)
    results = [figure(f"{prefix}V_S (mV)", number(summary, ("vs_v",), path), solution.vs, 1e3)]
    for key, label in (("avmin", "min A_V"), ("avp_min", "min A'_V"), ("avp_max", "max A'_V")):
        at, value = getattr(solution, key)
        results.append(figure(prefix + label, number(summary, (key, "value"), path), value))
        results.append(figure(f"{prefix}{label} at (mV)", number(summary, (key, "at_v"), path), at, 1e3))
    results += [
        curve(f"{prefix}V_IN curve (mV)", solution.vb, table["vin_v"], solution.vin, VOLT_FLOOR, scale=1e3),
        curve(f"{prefix}V_OUT curve (mV)", solution.vb, table["vout_v"], solution.vout, VOLT_FLOOR, scale=1e3),
        curve(f"{prefix}A_V curve", solution.vb, table["av"], solution.av, mask=peak_mask(solution.av)),
        curve(f"{prefix}A'_V curve", solution.vb, table["avp"], solution.avp, mask=mask),
        curve(f"{prefix}k curve", solution.vb, table["k"], 0.5 * solution.avp, mask=mask)]
    return results


def compare(summary, table, solution, nmos, pmos, vdd, temp, path):
    return [inputs(echo(summary, nmos, pmos, vdd, temp, path))] + outcome(summary, table, solution, path)


def compare_shift(summary, table, solution, case, path):
    pairs = echo(summary, case.nmos, case.pmos, case.vdd, case.temp, path) + knot_echo(summary, case.knots, path)
    return [inputs(pairs, "shift inputs")] + outcome(summary, table, solution, path, "shift ")


# The shift form has no closed form beside it, so its exact A'_V is the one
# reference for the second difference
def shift_self_check(detector, solution):
    mask = peak_mask(solution.avp)
    peak = np.max(np.abs(solution.avp))
    vb = solution.vb[mask]
    numeric = detector.second_difference(solution.vin[mask], solution.vout[mask])
    reference = detector.curvature(solution.vout[mask])
    errors = np.abs(numeric - reference) / peak
    index = worst(errors)
    return [Comparison("shift A'_V vs 2nd difference", float(errors[index]), numeric[index], reference[index],
                       bound=EXACT_BOUND, note=f"V_B {1e3 * vb[index]:.2f} mV, of peak", internal=True)]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    nmos: Device
    pmos: Device
    vdd: float
    temp: float
    knots: tuple = None
    offset: float = math.nan
    shift_offset: float = math.nan
    results: list = field(default_factory=list)


def corner_cases(spec_path, sizing_path, params_dir):
    spec = read_json(spec_path)
    kit = lookup(spec, ("kit",), spec_path)
    if kit not in KITS:
        raise CheckError(f"{spec_path}: kit {kit} is not supported (only {', '.join(KITS)})")
    sizing = read_json(sizing_path)
    nmos_length = number(sizing, ("unit", "nmos_l"), sizing_path)
    pmos_length = number(sizing, ("unit", "pmos_l"), sizing_path)
    nmos_width = number(sizing, ("unit", "nmos_w"), sizing_path)
    pmos_width = number(sizing, ("unit", "pmos_w"), sizing_path)
    corners = lookup(spec, ("corner",), spec_path)
    if not isinstance(corners, list) or not corners:
        raise CheckError(f"{spec_path} lists no corners")
    cases = []
    for index, corner in enumerate(corners):
        name = lookup(corner, ("name",), spec_path)
        if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
            raise CheckError(f"corner[{index}].name in {spec_path} is not a plain name: {name!r}")
        if name in (case.name for case in cases):
            raise CheckError(f"{spec_path} lists the corner {name} twice (corner[{index}])")
        temp = number(corner, ("temp",), spec_path)
        if temp <= -ZERO_CELSIUS:
            raise CheckError(f"{spec_path}: corner {name} has temp {temp:g} C, "
                             f"at or below absolute zero ({-ZERO_CELSIUS:g} C)")
        vdd = number(corner, ("params", "vdet"), spec_path)
        if vdd <= 0.0:
            raise CheckError(f"{spec_path}: corner {name} has params.vdet {vdd:g} V, not above 0 V")
        path = Path(params_dir) / f"{name}.csv"
        rows = read_table(path)
        shift_path = Path(params_dir) / f"{name}.shift.csv"
        shift_rows = read_shift_table(shift_path)
        knots = (shift_knots(shift_rows, shift_path, "nmos", nmos_length, nmos_width),
                 shift_knots(shift_rows, shift_path, "pmos", pmos_length, pmos_width))
        cases.append(Case(name, device(rows, path, "nmos", nmos_length, nmos_width),
                          device(rows, path, "pmos", pmos_length, pmos_width), vdd, temp, knots))
    return cases


# Section IV-B of the paper takes the mean n for both devices
def paper_case(path):
    rows = read_table(path)
    nmos = device(rows, path, "nmos")
    pmos = device(rows, path, "pmos")
    mean = 0.5 * (nmos.n + pmos.n)
    return Case("paper", Device(mean, nmos.io, nmos.vt0, nmos.lambda_ds),
                Device(mean, pmos.io, pmos.vt0, pmos.lambda_ds), PAPER_VDD, PAPER_TEMP)


def grid(vdd, step):
    count = int(round(vdd / step))
    return np.arange(count + 1) * step


# The Tcl curve and summary of one form, with the curve held to the V_B grid
def tcl_results(case, solve_dir, step, stem, form=""):
    curve_path = Path(solve_dir) / f"{stem}.csv"
    summary_path = Path(solve_dir) / f"{stem}.json"
    if not curve_path.exists() and not summary_path.exists():
        raise CheckError(f"no Tcl {form}results for {case.name} in {solve_dir}")
    table = read_curve(curve_path)
    summary = read_json(summary_path)
    if lookup(summary, ("name",), summary_path) != case.name:
        raise CheckError(f"{summary_path} names case {summary['name']!r}, not {case.name!r}")
    offset = number(summary, ("offset_v",), summary_path)

    vb = grid(case.vdd, step)
    steps = f"V_B is not 0 to {case.vdd:g} V in {1e3 * step:g} mV steps"
    if len(table["vb_v"]) != len(vb):
        raise CheckError(f"{curve_path}: {steps}: {len(table['vb_v'])} rows, expected {len(vb)}")
    off = np.abs(table["vb_v"] - vb)
    index = worst(off)
    if off[index] > GRID_SLACK:
        raise CheckError(f"{curve_path}: {steps}: line {index + 2} has vb_v {float(table['vb_v'][index])!r}, "
                         f"{float(off[index]):.3g} V off {float(vb[index]):.10g}")
    return table, summary, summary_path, offset, vb


def run_case(case, solve_dir, step):
    vt = thermal_voltage(case.temp)
    table, summary, path, case.offset, vb = tcl_results(case, solve_dir, step, case.name)
    detector = Detector(case.nmos, case.pmos, case.vdd, vt)
    solution = solve(detector, vb, case.offset)
    case.results = compare(summary, table, solution, case.nmos, case.pmos, case.vdd, case.temp, path)
    case.results += self_check(detector, solution)
    if case.knots is None:
        return

    # shift form, for corners only
    table, summary, path, case.shift_offset, vb = tcl_results(case, solve_dir, step, f"{case.name}.shift", "shift ")
    detector = ShiftDetector(case.nmos, case.pmos, Shift(case.knots[0]), Shift(case.knots[1]), case.vdd, vt)
    try:
        solution = solve_shift(detector, vb, case.shift_offset)
    except CheckError as error:
        raise CheckError(f"the shift form of {case.name}: {error}") from None
    case.results += compare_shift(summary, table, solution, case, path)
    case.results += shift_self_check(detector, solution)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(case, points):
    offsets = f"offset {1e3 * case.offset:g} mV"
    if case.knots is not None:
        offsets += f", shift form offset {1e3 * case.shift_offset:g} mV"
    print(f"{case.name}: V_DD {case.vdd:g} V, {case.temp:g} C, {offsets}, {points} points")
    for internal, first, second in ((False, "Tcl", "Python"), (True, "2nd diff", "equation")):
        print(f"  {'self-check' if internal else 'comparison':<30} {first:>13} {second:>13} "
              f"{'error':>9} {'bound':>9}  worst at")
        for result in case.results:
            if result.internal != internal:
                continue
            tcl = "" if math.isnan(result.tcl) else f"{result.tcl:.6g}"
            python = "" if math.isnan(result.python) else f"{result.python:.6g}"
            flag = "  FAIL" if result.failed else ""
            print(f"  {result.label:<30} {tcl:>13} {python:>13} {result.error:9.2e} {result.bound:9.1e}"
                  f"  {result.note}{flag}")
    for result in case.results:
        if result.failed:
            where = f" ({result.note})" if result.note else ""
            print(f"crosscheck mismatch {case.name}: {result.label}, error {result.error:.3e} "
                  f"past {result.bound:.1e}{where}")
    print()


def step_option(text):
    value = decimal(text)
    if value is None or value <= 0.0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive decimal number")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Cross-check of the Pigtrim equation core")
    parser.add_argument("--spec", required=True, help="specification as JSON")
    parser.add_argument("--sizing", required=True, help="sizing JSON, for the channel lengths")
    parser.add_argument("--params", required=True, help="folder of CORNER.csv and CORNER.shift.csv tables")
    parser.add_argument("--paper", required=True, help="Table I of the paper")
    parser.add_argument("--solve", required=True, help="folder of the Tcl curves and summaries")
    parser.add_argument("--step-mv", type=step_option, default=0.1, help="V_B step of the Tcl curves (mV)")
    options = parser.parse_args(arguments)

    failures = 0
    try:
        cases = corner_cases(options.spec, options.sizing, options.params) + [paper_case(options.paper)]
        for case in cases:
            run_case(case, options.solve, 1e-3 * options.step_mv)
            report(case, len(grid(case.vdd, 1e-3 * options.step_mv)))
            failures += sum(result.failed for result in case.results)
    except CheckError as error:
        print(f"crosscheck error: {error}", file=sys.stderr)
        return 2

    if failures:
        print(f"crosscheck: {failures} mismatches over {len(cases)} cases")
        return 1
    print(f"crosscheck pass: {len(cases)} cases agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
