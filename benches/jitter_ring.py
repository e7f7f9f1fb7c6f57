"""Free-running phase noise of the ring from its own devices at the corner's 4 GHz lock point, an
estimate from the impulse sensitivity of a kicked transient and .noise of one stage at frozen
points of the cycle."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from major import measure, spice  # noqa: E402,F401


@dataclass
class RingNoise:
    frequency: float
    offsets: np.ndarray
    sphi: np.ndarray
    shares: dict
    power: float
    footer_gain: float
    kick: float
    step: float
    lines: list = field(default_factory=list)


def measure(folder, band, vctrl, frequency) -> RingNoise:
    raise NotImplementedError("ring noise not built yet")
