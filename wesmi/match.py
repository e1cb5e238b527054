"""RF input match bench figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from wesmi import conv
from wesmi.measure import MeasureError, input_impedance, phasor, reflection, return_loss_db
from wesmi.stimulus import POINTS_PER_PERIOD, RF_HZ, SOURCE_OHMS


def measure(waves: dict, points: int = POINTS_PER_PERIOD,
            settle: int = conv.SETTLE_PERIODS) -> dict:
    """Return S11 in dB and the port impedance at the RF, with the LO running."""
    times, window = conv.window(waves, points, settle)

    # The port's current is the source resistor's voltage over its resistance
    source = phasor(times, window["v(rf_source)"], RF_HZ)
    port = phasor(times, window["v(rf)"], RF_HZ)
    if source == 0:
        raise MeasureError("the RF source has no tone at its frequency")
    impedance = input_impedance(source, port, SOURCE_OHMS)
    return {"s11_db": return_loss_db(impedance, SOURCE_OHMS),
            "s11_deg": math.degrees(np.angle(reflection(impedance, SOURCE_OHMS))),
            "zin_re_ohm": impedance.real, "zin_im_ohm": impedance.imag}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Report S11 of a match run.")
    parser.add_argument("--folder", type=Path, help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))

    print(f"match: {RF_HZ / 1e9:g} GHz, window {conv.WINDOW_PERIODS} LO periods after "
          f"{conv.SETTLE_PERIODS}", flush=True)
    try:
        figures = measure(conv.read_waves(folder / conv.WAVES))
    except MeasureError as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    print(f"s11_db = {figures['s11_db']:.5g}")
    print(f"s11_deg = {figures['s11_deg']:.4g}")
    print(f"zin_re_ohm = {figures['zin_re_ohm']:.5g}")
    print(f"zin_im_ohm = {figures['zin_im_ohm']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
