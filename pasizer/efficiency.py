"""Drain efficiency of the tuned switching PA under the letter's assumptions.

The matching network has a high Q, so the drain voltage is a sinusoid about
VDD, and the switch is a resistance Ron that conducts for the duty cycle D,
centred on the drain voltage's minimum. The swing follows from the balance of
the switch current's fundamental against the load, so it is solved, not chosen.
"""

import math

import sympy
from scipy import integrate, optimize

from pasizer import PasizerError

# DERIVATION
theta = sympy.Symbol("theta", real=True)
duty, vdd, swing, ron, rl = sympy.symbols("D V_DD V_p R_on R_L", positive=True)

DRAIN_VOLTAGE = vdd - swing * sympy.cos(theta)
SWITCH_CURRENT = DRAIN_VOLTAGE / ron
HALF_ANGLE = sympy.pi * duty


def _over_conduction(expression):
    return sympy.integrate(expression, (theta, -HALF_ANGLE, HALF_ANGLE))


# Supply current: the switch current averaged over a period
DC_CURRENT_OF_SWING = sympy.simplify(_over_conduction(SWITCH_CURRENT) / (2 * sympy.pi))

# Fundamental of the switch current, which the tank passes to the load
FUNDAMENTAL_OF_SWING = sympy.simplify(_over_conduction(SWITCH_CURRENT * sympy.cos(theta)) / sympy.pi)

SWING = sympy.simplify(sympy.solve(sympy.Eq(FUNDAMENTAL_OF_SWING, swing / rl), swing)[0])
DC_CURRENT = sympy.simplify(DC_CURRENT_OF_SWING.subs(swing, SWING))
OUTPUT_POWER = sympy.simplify(SWING**2 / (2 * rl))
SUPPLY_POWER = sympy.simplify(vdd * DC_CURRENT)
SWITCH_LOSS = sympy.simplify(
    (_over_conduction(SWITCH_CURRENT**2 * ron) / (2 * sympy.pi)).subs(swing, SWING))
DRAIN_EFFICIENCY = sympy.simplify(OUTPUT_POWER / SUPPLY_POWER)

_ARGUMENTS = (duty, ron, rl, vdd)
swing_v = sympy.lambdify(_ARGUMENTS, SWING, "numpy")
dc_current_a = sympy.lambdify(_ARGUMENTS, DC_CURRENT, "numpy")
output_power_w = sympy.lambdify(_ARGUMENTS, OUTPUT_POWER, "numpy")
supply_power_w = sympy.lambdify(_ARGUMENTS, SUPPLY_POWER, "numpy")
switch_loss_w = sympy.lambdify(_ARGUMENTS, SWITCH_LOSS, "numpy")
drain_efficiency = sympy.lambdify(_ARGUMENTS, DRAIN_EFFICIENCY, "numpy")


def ideal_switch_swing(duty_cycle):
    """Swing over VDD in the limit Ron -> 0."""
    return float(sympy.limit(SWING / vdd, ron, 0).subs(duty, duty_cycle))


# NUMERICAL FORM
def drain_numeric(current, vdd_v, rl_ohm, breakpoints=(), swing_limit=3.0):
    """Swing, supply current and load power for any switch current i(theta, v).

    Integrates one period directly and solves the fundamental balance for the
    swing with a bracketing root finder. `breakpoints` are angles where the
    current is not smooth (the ends of conduction).
    """
    points = sorted(set(float(point) for point in breakpoints if -math.pi < point < math.pi))

    def harmonic(order, amplitude):
        def integrand(angle):
            return current(angle, vdd_v - amplitude * math.cos(angle)) * math.cos(order * angle)

        value, _ = integrate.quad(integrand, -math.pi, math.pi, points=points or None,
                                  limit=200, epsabs=1e-15, epsrel=1e-12)
        return value / (math.pi if order else 2 * math.pi)

    def balance(amplitude):
        return harmonic(1, amplitude) - amplitude / rl_ohm

    top = swing_limit * vdd_v
    if balance(0.0) <= 0 or balance(top) >= 0:
        raise PasizerError("the drain balance has no swing between 0 and "
                           f"{top:g} V for this switch and load")
    amplitude = optimize.brentq(balance, 0.0, top, xtol=1e-14, rtol=1e-13, maxiter=200)
    dc = harmonic(0, amplitude)
    return {"swing_v": amplitude, "dc_current_a": dc, "output_power_w": amplitude**2 / (2 * rl_ohm),
            "supply_power_w": vdd_v * dc}


def resistive_switch(duty_cycle, ron_ohm):
    """The letter's switch as a current function for drain_numeric."""
    half = math.pi * duty_cycle

    def current(angle, voltage):
        return voltage / ron_ohm if abs(angle) <= half else 0.0

    return current, (-half, half)

