"""Characterisation corners, grid and thresholds (the specification, section 7).

One table for the three Liberty corners: model section of the kit's combined library,
temperature and supply. Thresholds are those of the kit's sky130_fd_sc_hd Liberty files.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # Liberty corner / operating_conditions name
    section: str       # section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
    temp_c: float      # junction temperature, degrees C
    vdd: float         # VPWR (and VPB) in V; VGND = VNB = 0 V
    process: float = 1.0   # operating_conditions process value (as the kit's files)


CORNERS = {c.name: c for c in (
    Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    Corner("ss_100C_1v60", "ss", 100.0, 1.60),
    Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
)}

# The 6 x 6 grid (the specification, section 7): 20-80 % input slews in ns, loads in pF.
SLEWS_NS = (0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
LOADS_PF = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6)

# Thresholds, fractions of VPWR (as the kit's Liberty header).
DELAY_TH = 0.5               # input and output 50 %
SLEW_LO, SLEW_HI = 0.2, 0.8  # slews 20-80 %
SLEW_DERATE = 1.0            # slew_derate_from_library
# A linear ramp whose 20-80 % time is s takes s / (SLEW_HI - SLEW_LO) from 0 to 100 %.
RAMP_FULL_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)

DEFAULT_MAX_TRANSITION_NS = 1.5


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
