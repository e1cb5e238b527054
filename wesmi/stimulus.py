"""Transient bench stimulus"""

import math

# LO and RF of every transient bench of the mixer. The LO sits below the RF.
LO_HZ = 2.33e9
RF_HZ = 2.4e9
IF_HZ = RF_HZ - LO_HZ
LO_DBM = 0.0
LO_SOURCE_OHMS = 100.0
SOURCE_OHMS = 50.0

# Points in each LO period of the mixer's transient benches. 50 costs half of
# 100, and each bench's halving test holds its figures at 50. The iip3 bench
# takes twice as many, as wesmi.two_tone explains.
POINTS_PER_PERIOD = 50

# Two tones of the iip3 bench and their levels a tone, 5 dB apart. The soa
# bench applies the upper level.
TONES_HZ = (2.400e9, 2.410e9)
TONE_LEVELS_DBM = (-20.0, -15.0)
UPPER_TONE_DBM = TONE_LEVELS_DBM[-1]

# Crest of the two-tone envelope, in LO periods. Both tones of the iip3 bench
# peak together here, and the soa bench runs the same stimulus 20 periods
# past it, so that it holds the IF swing on both sides of the crest.
TONE_CREST_PERIODS = 60
TONE_STOP_PERIODS = 80


def open_circuit_amplitude(dbm: float, ohms: float) -> float:
    """Return the peak open-circuit voltage of a source of OHMS that makes DBM available."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def lo_period() -> float:
    return 1 / LO_HZ


def time_step(points: int = POINTS_PER_PERIOD) -> float:
    """Return the largest time step of a run with POINTS in each LO period."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 1:
        raise ValueError(f"points in an LO period must be a whole number of 1 or more, "
                         f"not {points!r}")
    return lo_period() / points


def lo_tokens() -> dict:
    """Return the LO tokens of a testbench, half the differential source on each side."""
    return {"lo_ghz": f"{LO_HZ / 1e9:g}", "lo_dbm": f"{LO_DBM:g}", "lo_hz": f"{LO_HZ:.10g}",
            "lo_amplitude": f"{open_circuit_amplitude(LO_DBM, LO_SOURCE_OHMS) / 2:.10g}",
            "lo_ohms": f"{LO_SOURCE_OHMS / 2:g}"}


def tone_phases(peak_periods: int) -> tuple:
    """Return the sine phases in degrees that put both tones' crests after PEAK_PERIODS LO periods.

    Each tone is a cosine about the crest, so the two-tone envelope peaks there.
    """
    crest = peak_periods * lo_period()
    return tuple((90.0 - 360.0 * frequency * crest) % 360.0 for frequency in TONES_HZ)


def tone_sources() -> dict:
    """Return the two tones' frequencies and phases, crests at TONE_CREST_PERIODS."""
    first, second = tone_phases(TONE_CREST_PERIODS)
    return {"tone1_hz": f"{TONES_HZ[0]:.10g}", "tone2_hz": f"{TONES_HZ[1]:.10g}",
            "tone1_phase": f"{first:.6f}", "tone2_phase": f"{second:.6f}"}


def tone_amplitude(dbm: float) -> str:
    """Return the open-circuit peak voltage of one tone at DBM, as a deck writes it."""
    return f"{open_circuit_amplitude(dbm, SOURCE_OHMS):.10g}"


def tone_tokens(dbm: float) -> dict:
    """Return the two-tone tokens of a testbench at DBM a tone."""
    return {**tone_sources(), "tone_dbm": f"{dbm:g}", "tone_amplitude": tone_amplitude(dbm)}
