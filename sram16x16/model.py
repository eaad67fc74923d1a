# Read access time model

from dataclasses import dataclass

# The sense amplifier is timed from a split of a tenth of the supply
SPLIT_SHARE = 0.1


@dataclass(frozen=True)
class ReadSide:
    """One way of reading: the cell pulls one bitline down and Q moves one way."""
    read_current_ua: float
    bitline_ff: float
    sae_to_q_ns: float

    def split_ns(self, vdd):
        """Time for the cell's read current to pull its bitline a tenth of VDD below the other."""
        if self.read_current_ua <= 0 or self.bitline_ff <= 0:
            raise ValueError(f"read current {self.read_current_ua} uA and bitline {self.bitline_ff} fF "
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
        raise ValueError(f"transistor access time {transistor_ns} ns must be positive")
    return 100.0 * (model_ns - transistor_ns) / transistor_ns
