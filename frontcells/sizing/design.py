import math
import tomllib

import numpy as np

from ..layout.params import W_MIN
from . import ekv, spice

TYPICAL = "tt_hot"  # the typical corner of the budget and the picks

# M1 SWEEP
FINGER_W = 10.0  # um, one finger of M1 and M1c
M1_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)
M1_FINGERS = tuple(int(round(value)) for value in np.unique(np.round(np.geomspace(10, 800, 46))))
M1_CURRENTS = (150e-6, 185e-6, 220e-6)
CD_SWEEP = (1e-12, 2e-12, 3.3e-12, 5e-12, 7e-12, 10e-12)

# SUPPLY
I_OUT = 25e-6  # output branch, M3 and the sink
BIAS_BRANCHES = 70e-6  # IREF and bias branches, the upper end of the plan's estimate
SUPPLY_MARGIN = 0.10

# M1C, M2, SINK
M1C_L = 0.15
M1C_LEVELS = (0.3, 1.0, 3.0)  # inversion levels at the typical hot corner, the lowest total ENC is taken
M2_L = 2.0
SINK_L = 2.0
FOLD_TOP = 1.50  # V, highest fold node
HEADROOM_MARGIN = 0.05  # V, kept between V_SD and V_DSsat
SINK_VDSAT = 0.25  # V

# RESET AND INPUT SINK
RESET_RATIO = 0.4  # W/L
RESET_LENGTHS = (2.5, 5.0, 10.0)
RESET_LEVEL_MAX = 1.0  # stays in weak or low moderate inversion
RESET_COUPLING_SHARE = 0.02  # of the smallest Cf, the reset's charge coupling across Cf
WELLS = ("vdd", "out")
WELL = "vdd"
MB_W = 0.5  # um; W 0.42 um at L 20 um stops ngspice at ss
MB_L = 10.0
MB_COUNTS = (6, 10, 14, 20, 30)
MB_VDSAT_MAX = 0.30  # V
MB_ENC_SHARE = 0.01  # fewest instances within this share of the quietest stack
IB_SPREAD = 0.06  # planned, either side of nominal
SPREAD_WANTED = 0.10
RETURN_LIMIT = 20e-6
RETURN_ROUNDS = 3  # check runs that may move Ir
CHECK_CORNERS = ("tt_hot", "ss_hot", "ff_hot", "sf_hot", "fs_hot")

# FEEDBACK AND INPUT CAPACITORS
CF_UNIT_TARGET = 20e-15
CF0_UNITS = 8
BIT_UNITS = (1, 2)
CINJ_UNITS = 2
CF_MAX = 225e-15  # about 220 fF, the largest Cf that the return allows (design review, P9)
BANK_CHOICES = ((1, 1), (1, 2), (1, 3), (2, 3))  # bank bits in units, for the table of the largest Cf
MIM_GRID = 0.01  # um
C_WIRING = 50e-15  # IN wiring, the reset and Mb drains, the MiM top-plate parasitics

# BUDGET
GOAL = 300.0

LIMITS = spice.LIMITS
INSTANCE_L_MAX = 20.0  # um, one instance of a series stack, inside the simulated bins


def spec_limit(name, key="max", limits=LIMITS):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    for row in data.get("spec", []):
        if row.get("name") == name and key in row:
            return float(row[key])
    raise spice.SpiceError(f"{limits}: no {key} for row {name}")


def m1_current_max(limits=LIMITS):
    """The largest M1 current that leaves the other branches and a margin inside the supply row."""
    return spec_limit("supply_current", limits=limits) * 1e-6 * (1.0 - SUPPLY_MARGIN) - I_OUT - BIAS_BRANCHES


def mim_capacitance(kit, side):
    """Capacitance (F) of a square cap_mim_m3_1 of this side (um), from the kit's area and perimeter figures."""
    return kit.mim_area * (side * 1e-6) ** 2 + kit.mim_perimeter * 4.0 * side * 1e-6


def mim_unit(kit):
    """Side (um) and capacitance (F) of the smallest square MiM unit on the grid of at least CF_UNIT_TARGET.

    At least, so that Cinj of CINJ_UNITS units takes qfull with a test-pulse step of 1.25 V or less.
    """
    for step in range(100, 2000):
        side = round(step * MIM_GRID, 2)
        value = mim_capacitance(kit, side)
        if value >= CF_UNIT_TARGET:
            return side, value
    raise ValueError(f"no MiM unit up to {2000 * MIM_GRID} um reaches {CF_UNIT_TARGET * 1e15:g} fF")


def width_for(current, level, length, ispec_sq, finger=None):
    """W (um) that puts a current at an inversion level, rounded up to whole fingers when given."""
    width = current * length / (level * ispec_sq)
    if finger:
        return max(1, math.ceil(width / finger - 1e-9)) * finger
    return max(width, W_MIN)


def fold_vdsat():
    """V_DSsat left to M2 between VDD and the top of the fold node."""
    return 1.8 - FOLD_TOP - HEADROOM_MARGIN
TRIM_SHARE = 0.005  # trim ratio error that the reset's charge coupling across Cf may cause

# CAPACITIVE MATCHING CHECK
MATCHING_CURRENT = 220e-6
MATCHING_STRONG_CS = 5e-15
MATCHING_CD = (2e-12, 5e-12, 10e-12)
MATCHING_TOLERANCE = 0.10  # of C_S/3, strong inversion
MATCHING_BELOW = 0.5  # of C_S/3 at most, moderate inversion
MODERATE = (0.1, 10.0)
STRONG_LEVEL = 10.0

# SECOND SIMULATIONS
IR_GUESS = 4.5e-9
CHECK_FINGERS = 100  # W 1000 um
CHECK_L = 0.5
CHECK_CURRENT = 220e-6
CHECK_CASCODE_FINGERS = 20
WHITE_FROM = 1e7  # Hz, where the simulated spectrum is taken as white
PLOT_CD = (2e-12, 5e-12, 10e-12)
