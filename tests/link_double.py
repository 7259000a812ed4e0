import json
from dataclasses import asdict, dataclass, field

import numpy as np

from murva import strobe
from murva.bench import UI

# A stand-in for the link model with a rectangular eye whose centre is known exactly, for the
# logic's known-answer tests. It is no model of the link.
DELAY_WINDOW = (60, 150)                       # passing delay codes at both polarities
VREF_CENTRES = [[40 + 3 * dq, 44 + 2 * dq] for dq in range(8)]
VREF_HALF = 18


@dataclass
class Params:
    corner: str = "double"
    vddq: float = 1.8
    target: float = 1.6
    replica_current: list = field(default_factory=lambda: [0.18e-3 * code for code in range(64)])
    strobe_delay: list = field(default_factory=lambda: [[[0.3e-9 + 6e-12 * code + (pol + edge) * UI for edge in (0, 1)]
                                                          for code in range(strobe.CODES)] for pol in (0, 1)])
    delay_window: list = field(default_factory=lambda: list(DELAY_WINDOW))

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))


def stated(corner):
    return Params(corner=corner)


class Link:
    def __init__(self, params, drive_code):
        self.params = params
        self.drive_code = drive_code

    def cal_pin_voltage(self, code):
        return self.params.vddq - self.params.replica_current[code] * 25.0

    def error_map(self, dq, edge):
        low, high = self.params.delay_window
        codes = np.arange(strobe.CODES)[:, None]
        vrefs = np.arange(128)[None, :]
        inside = (codes >= low) & (codes <= high) & (np.abs(vrefs - VREF_CENTRES[dq][edge]) <= VREF_HALF)
        plane = np.where(inside, 1e-30, 0.5)
        return np.stack([plane, plane])

    def centre(self, dq, edge, code, polarity):
        return VREF_CENTRES[dq][edge]

    def margin(self, dq, edge, vref_code, code, polarity):
        """Twice the nearer distance to the rectangle's sides, at 6 ps a delay code and 4 mV a Vref code."""
        low, high = self.params.delay_window
        across = 2 * min(code - low, high - code) * 6e-12 / UI
        up = 2 * (VREF_HALF - abs(vref_code - VREF_CENTRES[dq][edge])) * 4e-3
        return across, up
