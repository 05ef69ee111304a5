"""EKV quantities of a device: slope factor, specific current and inversion coefficient.

We use the charge-based EKV relation gm·n·UT/ID = 2/(1 + sqrt(1 + 4·IC)), with
IC = ID/IS and IS = 2·n·β·UT². The slope factor n comes from the weak-inversion slope of
ln(ID) against VGS, and the specific current per square from the moderate-inversion part
of the gm/ID curve once n is known.
"""

import math

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class EkvError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def slope_factor(vgs, drain, temp_c):
    """n from the steepest step of ln(ID) against VGS, the weak-inversion slope.

    The derivative is taken from the ID column alone, so it does not lean on the
    simulator's gm. A sweep whose steepest step is its first or last one has not shown
    the peak, and is refused.
    """
    vgs = numpy.asarray(vgs, dtype=float)
    drain = numpy.asarray(drain, dtype=float)
    if vgs.size < 2 or vgs.size != drain.size:
        raise EkvError("slope factor: need at least two points of VGS and ID of equal count")
    if (drain <= 0).any():
        raise EkvError("slope factor: ID must be positive at every point")
    if (numpy.diff(vgs) <= 0).any():
        raise EkvError("slope factor: VGS must rise from point to point")
    slopes = numpy.diff(numpy.log(drain)) / numpy.diff(vgs)
    steepest = int(slopes.argmax())
    if slopes[steepest] <= 0:
        raise EkvError("slope factor: ID never rises with VGS")
    if steepest in (0, len(slopes) - 1):
        raise EkvError("slope factor: the steepest step is at an end of the sweep, so the sweep does not hold the peak")
    return 1 / (thermal_voltage(temp_c) * slopes[steepest])


def specific_current(n, beta, ut):
    return 2 * n * beta * ut ** 2


def inversion_coefficient(drain, n, beta, ut):
    return drain / specific_current(n, beta, ut)


def weak_inversion_gm_id(n, ut):
    return 1 / (n * ut)


def gm_id(ic, n, ut):
    """gm/ID at an inversion coefficient, from weak inversion (1/(n UT)) to strong."""
    return 2 / (n * ut * (1 + math.sqrt(1 + 4 * ic)))


def inversion_from_gm_id(ratio, n, ut):
    """The inversion coefficient at which the EKV relation gives this gm/ID."""
    normalised = ratio * n * ut
    if not 0 < normalised < 1:
        raise EkvError(f"gm/ID of {ratio:.4g} /V is outside the EKV range (0 to {1 / (n * ut):.4g} /V)")
    return ((2 / normalised - 1) ** 2 - 1) / 4


def specific_current_per_square(density, ratio, n, ut, lower=0.3, upper=0.7):
    """IS/(W/L): the median of ID/(W/L)/IC over the moderate-inversion points.

    Points are used where gm·n·UT/ID lies between lower and upper (IC from about 0.6 to
    8), where the relation is well conditioned and velocity saturation is still small.
    """
    density = numpy.asarray(density, dtype=float)
    ratio = numpy.asarray(ratio, dtype=float)
    normalised = ratio * n * ut
    chosen = (normalised > lower) & (normalised < upper)
    if not chosen.any():
        raise EkvError(f"specific current: no point with gm n UT/ID between {lower} and {upper}")
    estimates = [value / inversion_from_gm_id(point, n, ut) for value, point in zip(density[chosen], ratio[chosen])]
    return float(numpy.median(estimates))
