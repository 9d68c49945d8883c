"""The unit output resistance that a load and a cell count require, and the cascode's hand figure.

With n of N units on, a finite unit impedance Z_u bends a single-ended transfer curve, and the
end-point INL peaks at mid-scale at N^2 R_L / (4 Z_u) LSB with N = 2^bits.
"""


class RequirementError(ValueError):
    """A load or INL share that gives no requirement."""


def load_ohm(design):
    """R_T of one output, V_FS / (units * I_u)."""
    return design.full_scale_v / (design.units * design.unit_current_a)


def required_ohm(bits, load, share_lsb):
    """Z_u for an INL share: N^2 R_L / (4 Z_u) <= share with N = 2^bits."""
    if not share_lsb > 0:
        raise RequirementError(f"INL share {share_lsb} LSB: must be above zero")
    if not load > 0:
        raise RequirementError(f"load {load} ohm: must be above zero")
    return (2.0**bits) ** 2 * load / (4 * share_lsb)


def cascode_hand_ohm(gds_cs, gm_cas, gmb_cas, gds_cas):
    """r_o,cs + r_o,cas + (g_m + g_mb),cas r_o,cas r_o,cs."""
    ro_cs, ro_cas = 1 / gds_cs, 1 / gds_cas
    return ro_cs + ro_cas + (gm_cas + gmb_cas) * ro_cas * ro_cs
