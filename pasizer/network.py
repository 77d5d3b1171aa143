"""Off-chip drain network: a feed inductor to the supply, and a low-pass L match into the load.

The feed inductor returns to the board supply node, which reaches the supply
source through the shared resistance, so that resistance is in its branch. The
match is a shunt capacitor at the drain and a series inductor into the load,
behind a DC block. Every part is ideal with the stated Q at the carrier,
modelled by a fixed series resistance.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from pasizer import PasizerError

FEED_SHARE = 0.05  # feed loss conductance over the load conductance
BLOCK_SHARE = 0.05  # DC block reactance over the load resistance


@dataclass(frozen=True)
class Network:
    ld_h: float  # feed inductor, drain to supply
    cp_f: float  # shunt capacitor at the drain
    ls_h: float  # series inductor
    cb_f: float  # DC block
    c_drain_f: float
    freq_hz: float
    q_inductor: float = 40.0
    q_capacitor: float = 200.0
    load_ohm: float = 50.0
    supply_ohm: float = 5.0

    @property
    def omega(self):
        return 2 * math.pi * self.freq_hz

    def inductor(self, henry, harmonic):
        return self.omega * henry / self.q_inductor + 1j * self.omega * harmonic * henry

    def capacitor(self, farad, harmonic):
        return 1 / (self.omega * farad * self.q_capacitor) + 1 / (1j * self.omega * harmonic * farad)

    def series_branch(self, harmonic=1):
        return self.capacitor(self.cb_f, harmonic) + self.inductor(self.ls_h, harmonic) + self.load_ohm

    def drain_impedance(self, harmonic=1):
        admittance = (1j * self.omega * harmonic * self.c_drain_f
                      + 1 / (self.supply_ohm + self.inductor(self.ld_h, harmonic))
                      + 1 / self.capacitor(self.cp_f, harmonic)
                      + 1 / self.series_branch(harmonic))
        return 1 / admittance

    def load_voltage(self, drain_voltage, harmonic=1):
        return drain_voltage * self.load_ohm / self.series_branch(harmonic)

    @property
    def efficiency(self):
        """Load power over the power into the network at the carrier."""
        load = self.load_ohm * abs(1 / self.series_branch(1)) ** 2
        return load / (1 / self.drain_impedance(1)).real

    def parts(self):
        return {"feed_inductor_nh": self.ld_h * 1e9, "shunt_capacitor_pf": self.cp_f * 1e12,
                "series_inductor_nh": self.ls_h * 1e9, "dc_block_pf": self.cb_f * 1e12}


def feed_inductor(rl_ohm, freq_hz, q_inductor, supply_ohm):
    """The smallest feed inductor whose loss, with the shared resistance, is FEED_SHARE of the load."""
    omega = 2 * math.pi * freq_hz

    def excess(log_henry):
        branch = supply_ohm + omega * math.exp(log_henry) / q_inductor + 1j * omega * math.exp(log_henry)
        return (1 / branch).real * rl_ohm - FEED_SHARE

    low, high = math.log(1e-10), math.log(1e-5)
    if excess(low) < 0 or excess(high) > 0:
        raise PasizerError(f"no feed inductor between 0.1 nH and 10 uH takes {FEED_SHARE:.0%} of a {rl_ohm:.0f} ohm "
                           "load with this Q and shared resistance")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12))


def design(rl_ohm, c_drain_f, freq_hz, q_inductor=40.0, q_capacitor=200.0, load_ohm=50.0, supply_ohm=5.0):
    """The network that presents rl_ohm, real, at the drain."""
    omega = 2 * math.pi * freq_hz
    if not rl_ohm > load_ohm:
        raise PasizerError(f"a drain load of {rl_ohm:.0f} ohm is not above the {load_ohm:g} ohm load, "
                           "which an L match from the drain cannot present")
    ld = feed_inductor(rl_ohm, freq_hz, q_inductor, supply_ohm)
    cb = 1 / (omega * BLOCK_SHARE * rl_ohm)

    # Lossless start: series reactance q * R into the load, the rest of the drain susceptance on the shunt capacitor
    q_match = math.sqrt(rl_ohm / load_ohm - 1)
    ls_start = (q_match * load_ohm + 1 / (omega * cb)) / omega
    cp_start = max((q_match / rl_ohm + 1 / (omega * ld)) / omega - c_drain_f, 1e-15)

    def network(logs):
        return Network(ld, math.exp(logs[0]), math.exp(logs[1]), cb, c_drain_f, freq_hz, q_inductor, q_capacitor,
                       load_ohm, supply_ohm)

    def residual(logs):
        admittance = 1 / network(logs).drain_impedance()
        return [(admittance.real - 1 / rl_ohm) * rl_ohm, admittance.imag * rl_ohm]

    logs, _, status, _ = optimize.fsolve(residual, [math.log(cp_start), math.log(ls_start)],
                                         full_output=True, xtol=1e-12)
    if status != 1 or np.max(np.abs(residual(logs))) > 1e-9:
        raise PasizerError(f"no L match presents {rl_ohm:.0f} ohm at {freq_hz / 1e9:g} GHz with a drain "
                           f"capacitance of {c_drain_f * 1e15:.1f} fF")
    return network(logs)
