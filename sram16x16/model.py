# Read access time, cell margins and trim yield

import math
from dataclasses import dataclass

import numpy as np

# The sense amplifier is timed from a split of a tenth of the supply
SPLIT_SHARE = 0.1

# Vmin is the supply at which the N-curve mu/sigma reaches this
TARGET = 5.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class ReadSide:
    """One way of reading: the cell pulls one bitline down and Q moves one way."""
    read_current_ua: float
    bitline_ff: float
    sae_to_q_ns: float

    def split_ns(self, vdd):
        """Time for the cell's read current to pull its bitline a tenth of VDD below the other."""
        if self.read_current_ua <= 0 or self.bitline_ff <= 0:
            raise ModelError(f"read current {self.read_current_ua} uA and bitline {self.bitline_ff} fF "
                             "must both be positive")
        charge_fc = self.bitline_ff * SPLIT_SHARE * vdd
        return charge_fc / self.read_current_ua


@dataclass(frozen=True)
class ReadPath:
    """Parameters of the read path at one corner, each from a block run."""
    vdd: float
    decode_ns: float
    wordline_ns: float
    sae_delay_ns: float
    zero: ReadSide
    one: ReadSide

    def split_ns(self, side):
        """CLK rise to a split of a tenth of VDD at the sense amplifier."""
        return self.decode_ns + self.wordline_ns + side.split_ns(self.vdd)

    def access_ns(self, side):
        """CLK rise to the split, plus SAE rise to Q at VDD/2."""
        return self.split_ns(side) + side.sae_to_q_ns

    def worst_split_ns(self):
        return max(self.split_ns(self.zero), self.split_ns(self.one))

    def worst_access_ns(self):
        return max(self.access_ns(self.zero), self.access_ns(self.one))

    def clock_to_q_ns(self, high_ns):
        """CLK rise to Q at VDD/2: SAE fires after CLK falls, so the high phase comes first."""
        return high_ns + self.sae_delay_ns + max(self.zero.sae_to_q_ns, self.one.sae_to_q_ns)


def error_pct(model_ns, transistor_ns):
    """Signed error of the model against the transistors, in percent of the transistors."""
    if transistor_ns <= 0:
        raise ModelError(f"transistor access time {transistor_ns} ns must be positive")
    return 100.0 * (model_ns - transistor_ns) / transistor_ns


# Bit-cell margins

def pelgrom(coefficient, width_um, length_um):
    return coefficient / math.sqrt(width_um * length_um)


def current_sigma(sensitivities, sigmas):
    """sqrt(sum (dI/dp_i sigma_p_i)^2)"""
    if len(sensitivities) != len(sigmas) or not sensitivities:
        raise ModelError("one sigma is needed for each sensitivity")
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in zip(sensitivities, sigmas)))


def mu_over_sigma(current, sensitivities, sigmas):
    sigma = current_sigma(sensitivities, sigmas)
    if sigma <= 0:
        raise ModelError("the critical current does not move with any mismatch parameter")
    return current / sigma


def crossing(supplies, ratios, target=TARGET):
    """Vmin: the supply below which mu/sigma first falls under target, coming down from the top."""
    supplies = np.asarray(supplies, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if supplies.ndim != 1 or supplies.shape != ratios.shape or supplies.size < 2:
        raise ModelError("supplies and mu/sigma must be 1-D arrays of one length, at least two points")
    if not np.all(np.isfinite(ratios)):
        raise ModelError("NaN or infinite mu/sigma")
    if np.any(np.diff(supplies) <= 0):
        raise ModelError("supplies must rise")
    if ratios[-1] < target:
        raise ModelError(f"mu/sigma is {ratios[-1]:.2f} at {supplies[-1]} V, under {target} at the top supply")

    for index in range(supplies.size - 1, 0, -1):
        if ratios[index - 1] < target:
            high, low = ratios[index], ratios[index - 1]
            share = (high - target) / (high - low)
            return float(supplies[index] - share * (supplies[index] - supplies[index - 1]))
    raise ModelError(f"mu/sigma stays at or above {target} down to {supplies[0]} V")


# Sense amplifier offset

def raw_sigma(magnitudes):
    """sqrt(mean(x^2)) of offset magnitudes"""
    if len(magnitudes) < 2:
        raise ModelError(f"{len(magnitudes)} raw offset samples, at least 2 needed")
    return math.sqrt(sum(value * value for value in magnitudes) / len(magnitudes))
