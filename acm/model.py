"""ACM equations of a MOSFET in saturation, with the source tied to the bulk unless given."""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, dtype=float) + ZERO_CELSIUS) / CHARGE


def f_function(level):
    """F(i_f) of the ACM gate equation, zero at i_f = 3."""
    root = np.sqrt(1.0 + np.asarray(level, dtype=float))
    return root - 2.0 + np.log(root - 1.0)


def level_from_f(value, iterations=60):
    """Inverse of F: with u = sqrt(1 + i_f) - 1, u + ln(u) = F + 1."""
    target = np.asarray(value, dtype=float) + 1.0
    # Newton on w = ln(u): e^w + w is convex, so a start on its right side converges monotonically
    log_u = np.where(target > 1.0, np.log(np.maximum(target, 1.0)), target)
    for _ in range(iterations):
        log_u = log_u - (np.exp(log_u) + log_u - target) / (np.exp(log_u) + 1.0)
    u = np.exp(log_u)
    return u * (u + 2.0)


def gm_over_id(level, n, ut):
    return 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + np.asarray(level, dtype=float))))


def level_from_gm_over_id(gm_id, n, ut):
    """Inversion level from g_m/I_D (dissertation, eq. 4.2)."""
    return (2.0 / (n * ut * np.asarray(gm_id, dtype=float)) - 1.0) ** 2 - 1.0


def specific_current(sheet_current, ratio):
    """I_S = I_SQ W/L, with I_SQ = K' n U_T^2 / 2 (eq. 2.8)."""
    return sheet_current * ratio


def kprime(sheet, n, ut):
    return 2.0 * sheet / (n * ut ** 2)


def gate_voltage(level, vt0, n, ut, source=0.0):
    """V_G = V_T0 + n (V_S + U_T F(i_f)); with V_S = 0 this is eq. 1.1."""
    return vt0 + n * (source + ut * f_function(level))


def level_from_gate(gate, vt0, n, ut, source=0.0):
    return level_from_f(((gate - vt0) / n - source) / ut)


def saturation_voltage(level, ut):
    """V_DSsat = U_T (sqrt(1 + i_f) + 3)."""
    return ut * (np.sqrt(1.0 + np.asarray(level, dtype=float)) + 3.0)


def ratio_for_level(level, vt0, n, ut, loop_resistance, sheet):
    """W/L that puts M4 at i_f when V_G = N R I_S i_f (eqs. 2.9 and 2.10), with N R as one resistance."""
    return gate_voltage(level, vt0, n, ut) / (loop_resistance * level * sheet)


class NoSolution(Exception):
    pass


def extractor_level(vt0, n, ut, loop_resistance, specific, iterations=200):
    """i_f of M4 where N R I_S i_f = V_T0 + n U_T F(i_f), on the branch with N R g_m4 > 1.

    The other root is the zero-current state that the start-up cell leaves; the two merge
    where the slope of the load line equals n U_T F'(i_f) / (N R I_S).
    """
    vt0, n, ut, load, specific = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in
                                                      (vt0, n, ut, loop_resistance, specific)))
    slope = load * specific

    def excess(level):
        return slope * level - vt0 - n * ut * f_function(level)

    root_at_turn = 1.0 + n * ut / (2.0 * slope)
    low = np.log(root_at_turn ** 2 - 1.0)
    if np.any(excess(np.exp(low)) >= 0.0):
        raise NoSolution("the load line N R I_S i_f never meets V_G of M4: only the zero-current state is left")
    high = np.full_like(low, np.log(1e7))
    if np.any(excess(np.exp(high)) <= 0.0):
        raise NoSolution("M4 would need an inversion level above 1e7")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = excess(np.exp(middle)) > 0.0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.exp(0.5 * (low + high))
