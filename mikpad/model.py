"""Model of errors and noise: thresholds, sampled noise and the bit error rate of the four-pad OR."""
import math
import statistics

import numpy
from scipy.special import log_ndtr, ndtri

PADS = 4
WORST_SIGMAS = 3.0
STEP_MV = 100.0
LN10 = math.log(10.0)


class ModelError(Exception):
    pass


def offset_statistics(trips_mv, spacing_mv):
    """Mean and sigma of one amplifier's offset, from its seeded trip samples and the tap spacing."""
    if len(trips_mv) < 2:
        raise ModelError(f"{len(trips_mv)} trip samples give no sigma")
    offsets = [trip - spacing_mv for trip in trips_mv]
    return statistics.mean(offsets), statistics.stdev(offsets)


def threshold_mv(spacing_mv, offset_mv):
    return spacing_mv + offset_mv


def worst_thresholds(spacing_mv, offset_mean_mv, offset_sigma_mv, sigmas=WORST_SIGMAS):
    """Highest and lowest threshold at mean +- sigmas, the 3-sigma worst of each side."""
    nominal = threshold_mv(spacing_mv, offset_mean_mv)
    return nominal + sigmas * offset_sigma_mv, nominal - sigmas * offset_sigma_mv


def amplifier_noise_mv(pad_mv, reference_mv, front_mv):
    """Input noise of one amplifier: pad, its replica and the front end, uncorrelated."""
    return math.sqrt(pad_mv ** 2 + reference_mv ** 2 + front_mv ** 2)


def log_q(x):
    """Natural log of the Gaussian tail Q(x), finite far beyond where Q(x) underflows."""
    return float(log_ndtr(-x))


def log_any(log_p, count):
    """Log of the chance that at least one of count independent events of chance p occurs."""
    if log_p < -30:
        return math.log(count) + log_p
    return math.log(-math.expm1(count * math.log1p(-math.exp(log_p))))


def log_union(log_a, log_b):
    """Log of the sum of two chances, a bound on the chance that either occurs."""
    return min(0.0, float(numpy.logaddexp(log_a, log_b)))


def log_wrong_cycle(step_mv, far_threshold_mv, near_threshold_mv, far_noise_mv, near_noise_mv, pads=PADS):
    """Log chance that one cycle with a step on every pad gives a wrong decision.

    The amplifier facing the step must fire on at least one pad, so the cycle is lost when
    every pad misses it at the highest threshold. The opposite amplifier must stay quiet on
    every pad, so one of them firing at the lowest threshold is a wrong decision too.
    """
    log_miss = pads * log_q((step_mv - far_threshold_mv) / far_noise_mv)
    log_false = log_any(log_q((step_mv + near_threshold_mv) / near_noise_mv), pads)
    return log_union(log_miss, log_false)


def ber_log10(up, dn, step_mv=STEP_MV):
    """log10 of the bit error rate at a step, the worse of an up and a down step.

    up and dn each hold spacing_mv, offset_mean_mv, offset_sigma_mv and noise_mv.
    """
    up_high, up_low = worst_thresholds(up["spacing_mv"], up["offset_mean_mv"], up["offset_sigma_mv"])
    dn_high, dn_low = worst_thresholds(dn["spacing_mv"], dn["offset_mean_mv"], dn["offset_sigma_mv"])
    wrong_up_step = log_wrong_cycle(step_mv, up_high, dn_low, up["noise_mv"], dn["noise_mv"])
    wrong_dn_step = log_wrong_cycle(step_mv, dn_high, up_low, dn["noise_mv"], up["noise_mv"])
    return max(wrong_up_step, wrong_dn_step) / LN10


def step50_mv(threshold, noise_mv, pads=PADS):
    """Step at which the OR of nominal pads fires in half the cycles.

    With every pad at the same threshold, 1 - (1 - P)^pads = 1/2 needs each pad to fire with
    P = 1 - 2^(-1/pads), which the noise reaches slightly below the threshold.
    """
    each = 1.0 - 0.5 ** (1.0 / pads)
    return threshold + noise_mv * float(ndtri(each))


def half_step(below_mv, above_mv):
    """Step between the largest missed and the smallest detected one of a search."""
    if not below_mv < above_mv:
        raise ModelError(f"the search's missed step {below_mv} mV is not below its detected step {above_mv} mV")
    return (below_mv + above_mv) / 2
