"""Input offset of the mirror-loaded pair from device areas, the kit's mismatch and simulated gm.

    sigma_os^2 = sigma(dVth_n)^2 + (gm_p/gm_n)^2 sigma(dVth_p)^2 + (V_OV/2)^2 sigma(dbeta/beta)^2
                 + (output stage / A1)^2
"""

import math


# one group of devices
def threshold_sigma_mv(group, mismatch):
    return mismatch.threshold_mv_um / math.sqrt(group.area_um2)


def current_factor_sigma(group, mismatch):
    """Relative sigma of the group's current factor: mobility, then width and length.

    Each instance draws its own width and length, so n equal fingers of total width W give
    sqrt(n) * 4 nm over W, and their common length averages to 2 nm / sqrt(n) over L.
    """
    mobility = mismatch.mobility_pct_um / 100 / math.sqrt(group.area_um2)
    width = mismatch.width_nm * 1e-3 * math.sqrt(group.count) / group.width_um
    length = mismatch.length_nm * 1e-3 / math.sqrt(group.count) / group.length_um
    return math.sqrt(mobility ** 2 + width ** 2 + length ** 2)


# two matched groups
def pair_threshold_sigma_mv(first, second, mismatch):
    return math.hypot(threshold_sigma_mv(first, mismatch), threshold_sigma_mv(second, mismatch))


def pair_current_factor_sigma(first, second, mismatch):
    return math.hypot(current_factor_sigma(first, mismatch), current_factor_sigma(second, mismatch))


# the terms
def overdrive_half_mv(drain_current, gm):
    """I_D / gm: V_OV / 2 in strong inversion and n U_T in weak, the factor that refers a
    current-factor mismatch to the input at any inversion level."""
    return 1000 * drain_current / gm


def pair_term_mv(sigma_vth_n_mv):
    return sigma_vth_n_mv


def mirror_term_mv(gm_p, gm_n, sigma_vth_p_mv):
    return gm_p / gm_n * sigma_vth_p_mv


def current_factor_term_mv(overdrive_half, sigma_beta_n, sigma_beta_p):
    return overdrive_half * math.hypot(sigma_beta_n, sigma_beta_p)


def output_stage_term_mv(sigma_vth_output_mv, sigma_vth_sink_mv, gm_output, gm_sink, first_stage_gain):
    """The output device against its current sink, referred back through the first stage."""
    at_x = math.hypot(sigma_vth_output_mv, gm_sink / gm_output * sigma_vth_sink_mv)
    return at_x / first_stage_gain


def offset_sigma_mv(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))
