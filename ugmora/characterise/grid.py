"""Index grids and thresholds of the kit's libraries"""

from dataclasses import dataclass

# ns, pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)

# shares of VDD
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


@dataclass(frozen=True)
class Grid:
    """Table indices: input slews and loads of the delay and power tables, slews of the constraints."""
    slews: tuple = SLEWS
    loads: tuple = LOADS
    constraint_slews: tuple = CONSTRAINT_SLEWS


KIT = Grid()


def ramp_ns(slew_ns):
    """Full 0 to 100% time of a straight ramp with this 20 to 80% slew."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)
