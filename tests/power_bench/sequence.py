"""The stimulus: a fixed-seed sequence of a fixed count of input changes.

random.Random(f"{SEED}:{cell}") (a str seed: the same sequence on every run and machine):
the initial input vector, then COUNT events, each a single input flipped or, on cells with 3
or more inputs, with probability PAIR_FRACTION a pair of distinct inputs flipped together
(the second of the pair starts PAIR_SKEW_NS after the first, so that it is the later-arriving
one: the ramps overlap).  Events start at LEAD_NS and every `interval` ns after (the same
interval at every corner: every output is checked by the simulation side to sit at its
level at each interval's end; fa_1 at ss, the slowest cell, drew 0.22 % more energy with 4 ns
intervals than with 2 ns, and 0.08 % less at reltol 1e-5 / 20 ps largest step / 1 ps step
than with sim.py's settings, both far inside the 1 % of a simulated UNMET.md figure and the
10 % of the check); every ramp is linear with 20-80 % time = the comparison input transition.
200 changes cost 0.4-6 s of ngspice CPU per cell and corner (fa_1 the most), about 26 s for
our five cells at tt and ss.
"""
from __future__ import annotations

import random
from dataclasses import dataclass, field

SEED = 18
COUNT = 200
PAIR_FRACTION = 0.25
PAIR_SKEW_NS = 0.02
LEAD_NS = 1.0
INTERVAL_NS = 2.0


@dataclass
class Sequence:
    inputs: list[str]
    start: dict[str, int]
    events: list[tuple[str, ...]]          # the pins flipped, in arrival order
    slew: float                            # ns, 20-80 %
    load: float                            # pF on every output
    interval: float = INTERVAL_NS
    lead: float = LEAD_NS
    skew: float = PAIR_SKEW_NS
    _states: list = field(default=None, repr=False)

    @property
    def t_end(self) -> float:
        return self.lead + len(self.events) * self.interval

    def time(self, k: int) -> float:
        return self.lead + k * self.interval

    def bounds(self) -> list[float]:
        """0, then each event's start, then the end: interval k is the time in state k."""
        return [0.0] + [self.time(k) for k in range(len(self.events))] + [self.t_end]

    def states(self) -> list[dict[str, int]]:
        """The input vector of each interval (len(events) + 1)."""
        if self._states is None:
            st = dict(self.start)
            out = [dict(st)]
            for ev in self.events:
                for p in ev:
                    st[p] = 1 - st[p]
                out.append(dict(st))
            self._states = out
        return self._states

    def waveform(self, pin: str, V: float) -> list[tuple[float, float]]:
        ramp = self.slew / 0.6
        lv = self.start[pin]
        pts = [(0.0, lv * V)]
        for k, ev in enumerate(self.events):
            if pin in ev:
                t = self.time(k) + self.skew * ev.index(pin)
                pts += [(t, lv * V), (t + ramp, (1 - lv) * V)]
                lv = 1 - lv
        return pts


def make(cell: str, inputs: list[str], slew: float, load: float, count: int = COUNT) -> Sequence:
    rng = random.Random(f"{SEED}:{cell}")
    start = {p: rng.randint(0, 1) for p in inputs}
    events = []
    for _ in range(count):
        if len(inputs) >= 3 and rng.random() < PAIR_FRACTION:
            events.append(tuple(rng.sample(inputs, 2)))
        else:
            events.append((rng.choice(inputs),))
    return Sequence(list(inputs), start, events, slew, load)
