import math

import numpy as np

from arbeon.measure import MeasureError, crossings

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
TNOM = 27.0  # C, the kit's nominal temperature and the model's


class FitError(ValueError):
    """Block data that cannot give a model parameter."""


def columns(*arrays, least=2):
    """Equal one-dimensional float arrays of least points or more, all finite."""
    result = []
    for array in arrays:
        try:
            array = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise FitError(f"not a number array: {error}") from error
        if array.ndim != 1:
            raise FitError("arrays must be one-dimensional")
        if not np.all(np.isfinite(array)):
            raise FitError("array holds a NaN or an infinity")
        result.append(array)
    lengths = {array.size for array in result}
    if len(lengths) != 1:
        raise FitError(f"arrays of unequal length {sorted(lengths)}")
    if lengths.pop() < least:
        raise FitError(f"at least {least} points are needed")
    return result


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


# HBT UNITS
def diode_points(temp_c, v1, i1, v2, i2):
    """Emission coefficient and saturation current at each temperature from two bias points.

    I = Is*exp(V/(nf*VT)) is solved through both points, so Vbe is exact at each of them.
    """
    temp_c, v1, i1, v2, i2 = columns(temp_c, v1, i1, v2, i2, least=1)
    if np.any(i1 <= 0) or np.any(i2 <= 0):
        raise FitError("bias currents must be positive")
    ratio = np.log(i2 / i1)
    if np.any(np.abs(ratio) < 1e-3):
        raise FitError("the two bias currents must differ")
    vt = thermal_voltage(temp_c)
    nf = (v2 - v1) / (vt * ratio)
    if np.any(nf <= 0.5) or np.any(nf >= 2.0):
        raise FitError("emission coefficient outside 0.5 to 2: the bias points are not on one diode")
    saturation = i1 * np.exp(-v1 / (nf * vt))
    return nf, saturation


def fit_emission(temp_c, nf):
    """nf0 and tnf of nf = nf0*(1 + tnf*(T - TNOM))."""
    temp_c, nf = columns(temp_c, nf)
    slope, intercept = np.polyfit(temp_c - TNOM, nf, 1)
    return float(intercept), float(slope / intercept)


def emission(temp_c, nf0, tnf):
    return nf0 * (1 + tnf * (np.asarray(temp_c, dtype=float) - TNOM))


def saturation_shape(temp_c, xis, ea, nf0):
    """Is(T)/Is(TNOM) of the kit's HBT: (rT^xis * exp(ea*(rT - 1)/VT))^(1/nf0)."""
    ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (TNOM + KELVIN)
    return np.exp((xis * np.log(ratio) + ea * (ratio - 1) / thermal_voltage(temp_c)) / nf0)


def fit_saturation(temp_c, saturation, nf0, shape=None):
    """is0, xis and ea of Is(T) = is0*saturation_shape(T).

    With shape = (xis, ea) given, only is0 is fitted, so units of one device share their
    temperature law.
    """
    temp_c, saturation = columns(temp_c, saturation)
    if np.any(saturation <= 0):
        raise FitError("saturation currents must be positive")
    if shape is not None:
        xis, ea = shape
        log_is0 = np.mean(np.log(saturation) - np.log(saturation_shape(temp_c, xis, ea, nf0)))
        return float(math.exp(log_is0)), float(xis), float(ea)
    if temp_c.size < 3:
        raise FitError("three temperatures or more are needed for xis and ea")
    ratio = (temp_c + KELVIN) / (TNOM + KELVIN)
    design = np.column_stack([np.ones_like(temp_c), np.log(ratio) / nf0, (ratio - 1) / (thermal_voltage(temp_c) * nf0)])
    solution, *_ = np.linalg.lstsq(design, np.log(saturation), rcond=None)
    return float(math.exp(solution[0])), float(solution[1]), float(solution[2])


def diode_voltage(current, saturation, nf, temp_c):
    current, saturation = np.asarray(current, dtype=float), np.asarray(saturation, dtype=float)
    return nf * thermal_voltage(temp_c) * np.log(current / saturation)


# RESISTORS AND THE VD LINE
def fit_resistance(temp_c, resistance):
    """r0, tc1 and tc2 of R = r0*(1 + tc1*dT + tc2*dT^2), dT from TNOM."""
    temp_c, resistance = columns(temp_c, resistance)
    if temp_c.size < 3:
        raise FitError("three temperatures or more are needed")
    if np.any(resistance <= 0):
        raise FitError("resistances must be positive")
    second, first, r0 = np.polyfit(temp_c - TNOM, resistance, 2)
    return float(r0), float(first / r0), float(second / r0)


def resistance(temp_c, r0, tc1, tc2):
    delta = np.asarray(temp_c, dtype=float) - TNOM
    return r0 * (1 + tc1 * delta + tc2 * delta**2)


def leakage_shape(temp_c, energy):
    """I(T)/I(TNOM) of a junction leakage with activation energy energy, in eV."""
    ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (TNOM + KELVIN)
    return np.exp(energy * (ratio - 1) / thermal_voltage(temp_c))


LEAKAGE_ENERGIES = np.arange(0.6, 1.8001, 0.002)  # eV, searched for the leakage of Ipt


def fit_ipt(temp_c, ipt, nf, ln_ratio, energies=LEAKAGE_ENERGIES):
    """rpt, tc1, tc2, ileak and eal of Ipt = nf*VT*ln_ratio/Rpt(T) + ileak*leakage_shape(T, eal).

    Q2's collector-substrate leakage leaves Q2's branch and is replaced by the loop, so
    it adds to Ipt and grows with an activation energy near the band gap. For each energy
    the fit is linear in the conductance of Rpt and in ileak; the energy with the smallest
    largest error wins. Without a positive leakage, ileak is 0 and Rpt alone is fitted.
    """
    temp_c, ipt, nf = columns(temp_c, ipt, nf)
    if temp_c.size < 5:
        raise FitError("five temperatures or more are needed")
    if np.any(ipt <= 0):
        raise FitError("Ipt must be positive")
    delta = temp_c - TNOM
    ideal = nf * thermal_voltage(temp_c) * ln_ratio
    best = (math.inf, 0.0, 0.0)
    for energy in energies:
        leakage = leakage_shape(temp_c, energy)
        design = np.column_stack([ideal, ideal * delta, ideal * delta**2, leakage])
        solution, *_ = np.linalg.lstsq(design / ipt[:, None], np.ones_like(ipt), rcond=None)
        if solution[3] <= 0:
            continue
        error = float(np.max(np.abs(design @ solution / ipt - 1)))
        if error < best[0]:
            best = (error, float(solution[3]), float(energy))
    _, ileak, energy = best
    rpt, tc1, tc2 = fit_resistance(temp_c, ideal / (ipt - ileak * leakage_shape(temp_c, energy)))
    return rpt, tc1, tc2, ileak, energy


def ipt_law(temp_c, nf, ln_ratio, rpt, tc1, tc2, ileak, energy):
    return nf * thermal_voltage(temp_c) * ln_ratio / resistance(temp_c, rpt, tc1, tc2) + ileak * leakage_shape(temp_c, energy)


def fit_line(vd, vref, drop):
    """a and Rxt of Vd = a*VREF - Rxt*drop, drop being n*Ipt*Rxt(T)/Rxt at each point."""
    vd, drop = columns(vd, drop)
    if not (isinstance(vref, (int, float)) and math.isfinite(vref) and vref > 0):
        raise FitError("VREF must be a positive number")
    design = np.column_stack([np.full_like(vd, vref), -drop])
    (a, rxt), *_ = np.linalg.lstsq(design, vd, rcond=None)
    if not 0 < a < 1 or rxt <= 0:
        raise FitError(f"the Vd line gives a = {a:.4g} and Rxt = {rxt:.4g}: not a divider and a sink")
    return float(a), float(rxt)


# COMPARISON
def largest_difference(model, reference):
    """Largest absolute difference of two equal arrays, any shape."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0:
        raise FitError(f"cannot compare shapes {model.shape} and {reference.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise FitError("a compared value is a NaN or an infinity")
    return float(np.max(np.abs(model - reference)))


# COMPARATORS AND SWITCHING
def trip_level(vin, vout, threshold, direction):
    """Input at which a comparator output crosses threshold in direction, from a DC sweep.

    The sweep must show exactly one such crossing and no crossing back.
    """
    try:
        found = crossings(vin, vout, threshold, direction)
        back = crossings(vin, vout, threshold, "fall" if direction == "rise" else "rise")
    except MeasureError as error:
        raise FitError(str(error)) from error
    if len(found) != 1 or back:
        raise FitError(f"{len(found)} {direction} and {len(back)} opposite crossings in a trip sweep, one and none expected")
    return found[0]


def switching_temperature(temp_c, vs, level):
    """Temperature at which Vs, falling as temperature rises, crosses a trip level; nan if it never does."""
    temp_c, vs = columns(temp_c, vs)
    if not np.all(np.diff(temp_c) > 0):
        raise FitError("temperatures must rise")
    try:
        found = crossings(temp_c, vs, level, "both")
    except MeasureError as error:
        raise FitError(str(error)) from error
    if len(found) > 1:
        raise FitError(f"Vs crosses the trip level {len(found)} times")
    if not found:
        return float("nan")
    if vs[0] < vs[-1]:
        raise FitError("Vs rises with temperature")
    return found[0]
