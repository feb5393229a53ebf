import collections

from model import plant


class StandIn:
    """PI filter, first-order sigma-delta and subtractive dither in Python, for the model's tests only."""

    def __init__(self, band, preset, kp, ki, ratio, latency=2, dither=True, gain=1.0):
        self.band = band
        self.kp = gain * kp
        self.ki = gain * ki
        self.p, self.s = divmod(ratio, 2)
        self.dither_on = dither
        self.accumulator = float(preset)
        self.residue = 0.0
        self.lfsr = 0x2A55
        self.dither = 0
        start = int(preset)
        self.pipeline = collections.deque([start] * (latency - 1))
        self.fine = start

    def codes(self):
        return plant.Codes(band=self.band, fine=self.fine, p=self.p, s=self.s, dither=self.dither)

    async def reset(self, writes):
        return self.codes()

    async def step(self, word, edges):
        e = 2 * bin(word).count("1") - plant.THRESHOLDS
        if self.dither_on:
            e -= (2 * self.dither - 7) / 8

        # filter and sigma-delta
        self.accumulator = min(max(self.accumulator + self.ki * e, 0.0), 64.0)
        y = min(max(self.accumulator + self.kp * e, 0.0), 64.0)
        whole = int(y)
        total = (y - whole) + self.residue
        carry = 1 if total >= 1.0 and whole < 64 else 0
        self.residue = total - carry if whole < 64 else self.residue
        self.pipeline.append(whole + carry)
        self.fine = self.pipeline.popleft()

        # 15-bit LFSR, x^15 + x^14 + 1
        if self.dither_on:
            bit = ((self.lfsr >> 14) ^ (self.lfsr >> 13)) & 1
            self.lfsr = ((self.lfsr << 1) | bit) & 0x7FFF
            self.dither = self.lfsr & 7
        return self.codes()
