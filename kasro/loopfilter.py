"""Loop filter placement and the continuous-time loop response"""

import argparse
import dataclasses
import math
import sys

import numpy as np


@dataclasses.dataclass
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


@dataclasses.dataclass
class Loop:
    kpd: float          # V/rad of reference phase
    gm: float           # S
    kvco: float         # Hz/V
    n: int
    filter: Filter
    pd_pole: float = math.inf   # Hz
    rout: float = math.inf      # transconductor output resistance, ohm

    def open_loop(self, frequency):
        """Loop gain at the given frequencies in Hz."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        part = self.filter
        # vc node: R1-C1 branch, C2, the transconductor's own resistance, and the R3-C3 branch
        branch1 = part.r1 + 1 / (s * part.c1)
        branch3 = part.r3 + 1 / (s * part.c3)
        admittance = 1 / branch1 + s * part.c2 + 1 / branch3 + 1 / self.rout
        vt_per_vc = (1 / (s * part.c3)) / branch3
        detector = 1 / (1 + s / (2 * math.pi * self.pd_pole))
        return self.kpd * detector * self.gm / admittance * vt_per_vc * 2 * math.pi * self.kvco / (self.n * s)

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def figures(self, low=1e4, high=1e9, points=4000):
        """Closed-loop -3 dB bandwidth (Hz), peaking (dB), unity-gain crossover (Hz) and phase margin (degrees)."""
        frequency = np.logspace(math.log10(low), math.log10(high), points)
        response = np.abs(self.closed_loop(frequency))
        peaking = 20 * math.log10(response.max())
        below = np.nonzero(response < 1 / math.sqrt(2))[0]
        if below.size == 0:
            raise ValueError("the closed loop never falls 3 dB inside the sweep")
        edge = below[0]
        bandwidth = np.interp(1 / math.sqrt(2), [response[edge], response[edge - 1]], [frequency[edge], frequency[edge - 1]])
        gain = np.abs(self.open_loop(frequency))
        cross = np.nonzero(gain < 1)[0][0]
        crossover = frequency[cross]
        margin = 180 + math.degrees(np.angle(self.open_loop(crossover)))
        return {"bandwidth_hz": float(bandwidth), "peaking_db": float(peaking), "crossover_hz": float(crossover),
                "phase_margin_deg": float(margin)}


def place(kpd, gm, kvco, n, crossover=8.5e6, zero_ratio=8.0, pole_ratio=8.0, c2_ratio=16.0, r3=10e3):
    """Filter values for a crossover, with the zero at crossover/zero_ratio and the third pole at crossover*pole_ratio.

    C2 puts its own pole at crossover*c2_ratio, and R3 is chosen by the caller.
    """
    omega = 2 * math.pi * crossover
    r1 = n * crossover / (kpd * gm * kvco)
    c1 = zero_ratio / (omega * r1)
    c2 = 1 / (omega * c2_ratio * r1)
    c3 = 1 / (omega * pole_ratio * r3)
    return Filter(r1, c1, c2, r3, c3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the loop filter from measured gains and print the loop figures.")
    parser.add_argument("--kpd", type=float, required=True, help="V/rad")
    parser.add_argument("--gm", type=float, required=True, help="S")
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V")
    parser.add_argument("--n", type=int, default=32)
    parser.add_argument("--pd-pole", type=float, default=math.inf, help="Hz")
    parser.add_argument("--rout", type=float, default=math.inf, help="ohm")
    parser.add_argument("--r3", type=float, default=10e3, help="ohm")
    args = parser.parse_args(argv)
    part = place(args.kpd, args.gm, args.kvco, args.n, r3=args.r3)
    print(f"r1 = {part.r1:.4g}\nc1 = {part.c1:.4g}\nc2 = {part.c2:.4g}\nr3 = {part.r3:.4g}\nc3 = {part.c3:.4g}")
    loop = Loop(args.kpd, args.gm, args.kvco, args.n, part, args.pd_pole, args.rout)
    for key, value in loop.figures().items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
