# Synthetic tester for the production trim


def linear(raw, step, carry=0.0):
    """Offset of one column against its code: raw at mid-range, one step a code, carry at 7 to 8."""
    def offset(code):
        value = raw - step * (code - 7.5)
        if code >= 8:
            value += carry * step
        return value
    return offset


class SyntheticTester:
    """Q bit c is 1 when the split, plus Gaussian read noise if a generator is given, exceeds
    that column's offset at its code. garble = (read number, Q) replaces one read."""

    def __init__(self, offsets, garble=None, noise=0.0, generator=None):
        self.offsets = offsets
        self.garble = garble
        self.noise = noise
        self.generator = generator
        self.split = 0.0
        self.trim = 0
        self.reads = 0

    def set_rails(self, vpre_t, vpre_c):
        self.split = vpre_t - vpre_c

    def set_trim(self, trim):
        self.trim = trim

    def read(self):
        self.reads += 1
        if self.garble and self.reads == self.garble[0]:
            return self.garble[1]
        q = 0
        for column, offset in self.offsets.items():
            code = (self.trim >> (4 * column)) & 15
            split = self.split
            if self.generator is not None:
                split += self.generator.gauss(0.0, self.noise)
            if split > offset(code):
                q |= 1 << column
        return q
