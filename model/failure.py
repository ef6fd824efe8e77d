"""Read failure rates from the Gaussian tail, kept as log10 so that tiny rates stay readable."""

import math


def log10_gaussian_tail(x):
    """log10 of P(Z > x) for a standard normal Z.

    erfc underflows near x = 38, so large x takes the asymptotic series, which agrees with
    erfc to within 2e-9 in log10 from x = 20 on.
    """
    if x < 20:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def sense_margin_sigmas(differential_mv, systematic_mv, offset_sigma_mv, noise_sigma_mv):
    """The differential, less the systematic offset that works against it, in sigmas."""
    return (differential_mv - abs(systematic_mv)) / math.hypot(offset_sigma_mv, noise_sigma_mv)


def log10_read_failure(differential_mv, systematic_mv, offset_sigma_mv, noise_sigma_mv):
    return log10_gaussian_tail(sense_margin_sigmas(differential_mv, systematic_mv, offset_sigma_mv, noise_sigma_mv))


def log10_any_failure(log10_single, count):
    """log10 of the chance that at least one of count independent senses fails."""
    single = 10.0 ** log10_single
    if single > 1e-12:
        return math.log10(-math.expm1(count * math.log1p(-single)))
    return log10_single + math.log10(count)
