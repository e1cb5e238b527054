"""LO-to-RF leakage bench figures"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from wesmi import conv
from wesmi.measure import MeasureError, leakage_db, phasor
from wesmi.stimulus import (LO_DBM, LO_HZ, LO_SOURCE_OHMS, POINTS_PER_PERIOD, SOURCE_OHMS,
                            open_circuit_amplitude)


def measure(waves: dict, points: int = POINTS_PER_PERIOD,
            settle: int = conv.SETTLE_PERIODS) -> dict:
    """Return the power at the LO into the RF source's resistor over the available LO power."""
    times, window = conv.window(waves, points, settle)

    # Take the LO as read, since linear interpolation reads both tones at the
    # LO equally low, and check that the deck made the bench's level
    lo = phasor(times, window["v(lo_source_p)"] - window["v(lo_source_n)"], LO_HZ)
    amplitude = open_circuit_amplitude(LO_DBM, LO_SOURCE_OHMS)
    if abs(abs(lo) / amplitude - 1) > conv.SOURCE_TOLERANCE:
        raise MeasureError(f"the LO source reads {abs(lo):.5g} V, not the bench's "
                           f"{amplitude:.5g} V")
    if np.ptp(window["v(rf_source)"]) != 0:
        raise MeasureError("the RF source is not at zero, so the bench is no leakage run")
    resistor = phasor(times, window["v(rf)"] - window["v(rf_source)"], LO_HZ)
    return {"leak_db": leakage_db(resistor, SOURCE_OHMS, lo, LO_SOURCE_OHMS)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Report the LO-to-RF leakage of a leak run.")
    parser.add_argument("--mode", choices=tuple(conv.MODES), required=True)
    parser.add_argument("--folder", type=Path, help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))

    print(f"leak: {args.mode} mode, window {conv.WINDOW_PERIODS} LO periods after "
          f"{conv.SETTLE_PERIODS}", flush=True)
    try:
        # Refuse a dead operating point, whose leakage would read low and pass
        try:
            log = (folder / "run.log").read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the deck's log: {error}") from error
        conv.read_replica_current(log)
        figures = measure(conv.read_waves(folder / conv.WAVES))
    except MeasureError as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    print(f"lo_rf_{args.mode}_db = {figures['leak_db']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
