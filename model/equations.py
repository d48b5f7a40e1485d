"""Flip fraction and key failure from the cells' decision offsets."""
import math
from dataclasses import dataclass

import numpy as np

CODE_LENGTH = 255
CORRECTABLE = 55

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@dataclass
class Joint:
    """Bivariate normal fit of one set of cells at the enrollment and at another point."""
    mean_enroll: float
    mean_point: float
    sigma_enroll: float
    sigma_point: float
    rho: float


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def race_offsets(charging_q, charging_qb, temp):
    """Each cell's decision offset VT ln(Iq / Iqb) from its two nodes' charging currents.

    The nodes share one capacitance and start from one level, so the node that charges faster
    gets ahead. In subthreshold each current goes as exp(V / (n VT)), so the log of their ratio is
    linear in the devices' threshold mismatch, and so normal. It is taken in volts with n left out.
    """
    charging_q = np.asarray(charging_q, dtype=float)
    charging_qb = np.asarray(charging_qb, dtype=float)
    if charging_q.shape != charging_qb.shape or charging_q.ndim != 1:
        raise ValueError("node currents need two equal sets of cells")
    if not (np.all(np.isfinite(charging_q)) and np.all(np.isfinite(charging_qb))):
        raise ValueError("a node current is not finite")
    held = np.nonzero((charging_q <= 0) | (charging_qb <= 0))[0]
    if held.size:
        raise ValueError(f"cells {' '.join(map(str, held))} have a node that does not charge at the seed")
    return thermal_voltage(temp) * np.log(charging_q / charging_qb)


def race_noise(noise_q, noise_qb, charging_q, charging_qb, temp):
    """RMS of the offset VT ln(Iq / Iqb) from independent noise on each node's current.

    A small change of ln(I) is the current's change over I, so each node adds VT times its
    relative noise, and the two add in power.
    """
    if min(noise_q, noise_qb) < 0:
        raise ValueError("noise must not be negative")
    if min(charging_q, charging_qb) <= 0:
        raise ValueError("node currents must be positive")
    return thermal_voltage(temp) * math.hypot(noise_q / charging_q, noise_qb / charging_qb)


def race_band(conductance, capacitance):
    """Noise bandwidth of the race, G / (4 C), from the split's regeneration at the seed.

    The race weighs a current's noise by the regeneration that follows it. As VDDA rises, the
    regeneration rate G / C, the node currents and their shot noise grow in proportion, so against
    the offset the race keeps the noise of one pole at G / C, taken at the same bias as the
    currents, whose noise bandwidth is G / (4 C). The flicker noise is cut at the same band.
    """
    if not (conductance > 0 and capacitance > 0):
        raise ValueError(f"split does not regenerate (G {conductance:.3g} S, C {capacitance:.3g} F)")
    return conductance / (4.0 * capacitance)


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def fit(enroll, point):
    enroll = np.asarray(enroll, dtype=float)
    point = np.asarray(point, dtype=float)
    if enroll.ndim != 1 or enroll.shape != point.shape or enroll.size < 3:
        raise ValueError("offsets need two equal sets of three or more cells")
    if not (np.all(np.isfinite(enroll)) and np.all(np.isfinite(point))):
        raise ValueError("offsets hold a value that is not finite")
    if np.ptp(enroll) == 0 or np.ptp(point) == 0:
        raise ValueError("offsets have no spread")
    sigma_enroll = float(np.std(enroll))
    sigma_point = float(np.std(point))
    covariance = float(np.mean((enroll - enroll.mean()) * (point - point.mean())))
    rho = min(1.0, max(-1.0, covariance / (sigma_enroll * sigma_point)))
    return Joint(float(enroll.mean()), float(point.mean()), sigma_enroll, sigma_point, rho)


def both_below(h, k, rho, steps=4000):
    """P(X < h, Y < k) for standard normal X and Y with correlation rho.

    Integrates the density's derivative in rho, with rho = sin(theta):
    Phi2 = Phi(h) Phi(k) + 1 / (2 pi) * integral from 0 to asin(rho) of
    exp(-(h^2 + k^2 - 2 h k sin(theta)) / (2 cos^2(theta))) d theta.
    """
    if not -1.0 <= rho <= 1.0:
        raise ValueError(f"correlation {rho} outside -1 to 1")
    theta = np.linspace(0.0, math.asin(rho), steps + 1)
    sine = np.sin(theta)
    cosine_squared = np.cos(theta) ** 2

    # the exponent split so that it stays finite at rho = 1
    with np.errstate(divide="ignore", invalid="ignore"):
        apart = np.where(h == k, 0.0, (h - k) ** 2 / (2.0 * cosine_squared))
    exponent = apart + h * k / (1.0 + sine)
    integrand = np.exp(-exponent)
    return normal_cdf(h) * normal_cdf(k) + float(np.trapezoid(integrand, theta)) / (2.0 * math.pi)


def flip_fraction(joint):
    """Share of cells whose sign differs between the two points."""
    h = -joint.mean_enroll / joint.sigma_enroll
    k = -joint.mean_point / joint.sigma_point
    share = normal_cdf(h) + normal_cdf(k) - 2.0 * both_below(h, k, joint.rho)
    return min(1.0, max(0.0, share))


def with_noise(joint, noise_enroll, noise_point):
    """The fit with independent noise added to each power-up's decision.

    The noise is drawn afresh at each power-up, so it adds to both variances and leaves the
    covariance alone.
    """
    if noise_enroll < 0 or noise_point < 0:
        raise ValueError("noise must not be negative")
    sigma_enroll = math.hypot(joint.sigma_enroll, noise_enroll)
    sigma_point = math.hypot(joint.sigma_point, noise_point)
    rho = joint.rho * joint.sigma_enroll * joint.sigma_point / (sigma_enroll * sigma_point)
    return Joint(joint.mean_enroll, joint.mean_point, sigma_enroll, sigma_point, rho)


def key_failure_log10(p, length=CODE_LENGTH, correctable=CORRECTABLE):
    """log10 of the chance that more than correctable of length cells flip.

    The sum over i > correctable of C(length, i) p^i (1 - p)^(length - i), added in logs so that
    a small p does not underflow.
    """
    if not 0.0 < p <= 1.0:
        raise ValueError(f"flip probability {p} outside (0, 1]")
    if p == 1.0:
        return 0.0
    terms = [math.lgamma(length + 1) - math.lgamma(count + 1) - math.lgamma(length - count + 1)
             + count * math.log(p) + (length - count) * math.log1p(-p)
             for count in range(correctable + 1, length + 1)]
    largest = max(terms)
    total = largest + math.log(sum(math.exp(term - largest) for term in terms))
    return total / math.log(10.0)


def worst_point(figures):
    """Name of the largest figure; figures maps point names to values."""
    if not figures:
        raise ValueError("no points to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"point {name} has no finite figure")
    return max(figures, key=figures.get)
