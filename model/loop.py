"""Loop gain and margins"""

import math
from dataclasses import dataclass

import numpy

SQRT_HALF = 1 / math.sqrt(2)
BISECTIONS = 200
GRID_POINTS = 4001


class LoopError(ValueError):
    """A loop whose parameters or response give no figure."""


@dataclass(frozen=True)
class Loop:
    """A type II third-order charge-pump loop with the detector's sampling delay.

    icp in A, r1 in ohm, c1 and c2 in F, kvco the magnitude of the tuning gain in Hz/V,
    n the divide ratio and fref the reference frequency in Hz.
    """

    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    n: float
    fref: float

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "kvco", "n", "fref"):
            value = getattr(self, name)
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = math.nan
            if isinstance(value, (bool, str)) or not math.isfinite(number) or number <= 0:
                raise LoopError(f"{name} = {value!r} is not a positive number")
            object.__setattr__(self, name, number)

    @property
    def delay(self):
        """Sampling delay of the detector, half a reference period."""
        return 0.5 / self.fref

    @property
    def pole_time(self):
        """Time constant of the filter's high-frequency pole, R1 C1 C2 / (C1 + C2)."""
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, s):
        """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
        return (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.pole_time))

    def open_loop(self, frequency):
        """G(s) = Icp / (2 pi) Z(s) 2 pi Kvco / s / N e^(-s Tref / 2), at s = j 2 pi f."""
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        detector = self.icp / (2 * math.pi)
        oscillator = 2 * math.pi * self.kvco / s
        return detector * self.impedance(s) * oscillator / self.n * numpy.exp(-s * self.delay)

    def phase(self, frequency):
        """Phase of G in degrees, summed factor by factor so that it does not wrap."""
        omega = 2 * math.pi * frequency
        radians = (math.atan(omega * self.r1 * self.c1) - math.pi
                   - math.atan(omega * self.pole_time) - omega * self.delay)
        return math.degrees(radians)

    def closed_loop(self, frequency):
        """Phase transfer H = G / (1 + G), output phase over N times reference phase."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def crossover(self):
        """Frequency in Hz where |G| = 1. |G| falls monotonically, so bisect in log f."""
        low, high = 1.0, self.fref * 1e3
        if abs(self.open_loop(low)) < 1 or abs(self.open_loop(high)) > 1:
            raise LoopError("crossover outside 1 Hz to 1000 fref")
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        """180 degrees plus the phase of G at crossover, in degrees."""
        return 180.0 + self.phase(self.crossover())

    def bandwidth(self):
        """Closed-loop -3 dB frequency in Hz: the highest f where |H| >= 1 / sqrt 2.

        Scan a log grid of 0.01 to 100 fc for the last point above, then bisect to the next.
        """
        centre = self.crossover()
        grid = numpy.logspace(math.log10(centre / 100), math.log10(centre * 100), GRID_POINTS)
        above = numpy.nonzero(numpy.abs(self.closed_loop(grid)) >= SQRT_HALF)[0]
        if above.size == 0 or above[-1] == grid.size - 1 or above[0] != 0:
            raise LoopError("closed-loop -3 dB point outside 0.01 to 100 fc")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= SQRT_HALF:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def figures(self):
        """Crossover and -3 dB bandwidth in Hz and phase margin in degrees."""
        return {"crossover_hz": self.crossover(), "bandwidth_hz": self.bandwidth(),
                "phase_margin_deg": self.phase_margin()}
