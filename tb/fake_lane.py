import random

SLICERS = ("ep", "em", "op", "om", "mon")
GROUP_BITS = 32
CODE_LIMIT = 63


class LaneModel:
    """Test double of the bit-by-bit lane: one cursor and one post-cursor, no channel or CTLE."""

    def __init__(self, parameters=None, seed=1):
        parameters = dict(parameters or {})
        self.cursor_mv = float(parameters.pop("cursor_mv", 70.0))
        self.h1_mv = float(parameters.pop("h1_mv", 15.0))
        self.step_mv = float(parameters.pop("step_mv", 2.0))
        self.band_mv = float(parameters.pop("band_mv", 0.5))
        if parameters:
            raise ValueError(f"unknown parameters {sorted(parameters)}")
        self.offsets_mv = {name: 0.0 for name in SLICERS}
        self._random = random.Random(seed)
        self._state = 0x7F
        self._sent_before = 0
        self._decided_before = 0

    def _next_bit(self):
        bit = ((self._state >> 6) ^ (self._state >> 5)) & 1
        self._state = ((self._state << 1) | bit) & 0x7F
        return bit

    def _decide(self, level_mv, code, name):
        margin = level_mv - code * self.step_mv - self.offsets_mv[name]
        if abs(margin) < self.band_mv / 2:
            return self._random.randint(0, 1)
        return int(margin > 0)

    def group(self, codes, quiet=False):
        if set(codes) != set(SLICERS):
            raise ValueError(f"codes {sorted(codes)} are not the five slicers")
        for name, code in codes.items():
            if not isinstance(code, int) or abs(code) > CODE_LIMIT:
                raise ValueError(f"code {name} = {code!r} is outside -63 to 63")
        lines = []
        mon = 0
        for index in range(GROUP_BITS):
            bit = self._next_bit()
            level = 0.0
            if not quiet:
                level = self.cursor_mv * (2 * bit - 1) + self.h1_mv * (2 * self._sent_before - 1)
            self._sent_before = bit

            # unrolled tap: the previous decision picks the +h1 or the -h1 slicer
            phase = "e" if index % 2 == 0 else "o"
            name = phase + ("p" if self._decided_before else "m")
            decision = self._decide(level, codes[name], name)
            if index == 0:
                mon = self._decide(level, codes["mon"], "mon")
            lines.append(decision)
            self._decided_before = decision
        return lines, mon

    def conditioned_levels(self):
        """Lowest one and highest zero at the slicer input for each (d[k], d[k-1]), in mV."""
        return {
            (1, 1): self.cursor_mv + self.h1_mv,
            (1, 0): self.cursor_mv - self.h1_mv,
            (0, 1): -self.cursor_mv + self.h1_mv,
            (0, 0): -self.cursor_mv - self.h1_mv,
        }
