"""Synthetic sweep files"""

import dataclasses

import numpy as np

VCM = 0.8
SOURCE_RESISTANCE = 200.0
LEVELS = np.round(np.linspace(-1.0, 1.0, 41), 6)


@dataclasses.dataclass
class Network:
    """Pin capacitance C(u) = c0 + c1 (u - VCM) + c2 (u - VCM)^2 in each leg behind 200 ohm, and a delay odd in the level."""

    c0: float = 5e-12
    c1: float = 0.0
    c2: float = 0.0
    odd_delay: float = 0.0

    def capacitance(self, node):
        offset = node - VCM
        return self.c0 + self.c1 * offset + self.c2 * offset ** 2

    def delay(self, level):
        """Mean of the two legs' RC delays, which leaves the even part tau0 + (R c2 / 4) x^2, plus the odd term."""
        legs = self.capacitance(VCM + level / 2) + self.capacitance(VCM - level / 2)
        return SOURCE_RESISTANCE * legs / 2 + self.odd_delay * level

    @property
    def tau0(self):
        return SOURCE_RESISTANCE * self.c0

    @property
    def tau2(self):
        return SOURCE_RESISTANCE * self.c2 / 4


def sweep_lines(supply, network, levels=LEVELS):
    """Echo lines of one supply, as ngspice prints them."""
    lines = []
    for level in levels:
        inp = 1e12 * network.capacitance(VCM + level / 2)
        inn = 1e12 * network.capacitance(VCM - level / 2)
        lines.append(f"sweep supply {supply:g} level {level:.6e} delay_ns {1e9 * network.delay(level):.9e} "
                     f"gain 9.970000e-01 inp_pf {inp:.9e} inn_pf {inn:.9e}")
    return lines


def sweep_log(networks, levels=LEVELS):
    """A sweep file as the deck writes it: its comment line, then the lines of each supply."""
    lines = ["* sampled delay of the input network"]
    for supply, network in networks.items():
        lines += sweep_lines(supply, network, levels)
    return "\n".join(lines) + "\n"
