"""Input 1 dB compression point from the gain at a rising series of input powers.

Reads the lines 'point PIN_DBM GAIN_DB' that the deck prints into run.log in $SIGNOFF_DIR.
"""

import os
import re
import sys
from pathlib import Path

POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s*$", re.M)


class CompressionError(RuntimeError):
    pass


def points(text):
    found = []
    for power, gain in POINT.findall(text):
        try:
            found.append((float(power), float(gain)))
        except ValueError:
            raise CompressionError(f"a point that is not a number: {power} {gain}") from None
    if len(found) < 3:
        raise CompressionError(f"{len(found)} points, too few for a compression curve")
    return sorted(found)


def p1db(curve):
    """Input power where the gain is 1 dB below its value at the lowest power, by linear interpolation."""
    curve = sorted(curve)
    target = curve[0][1] - 1.0
    for (power_a, gain_a), (power_b, gain_b) in zip(curve, curve[1:]):
        if gain_a > target >= gain_b:
            return power_a + (gain_a - target) / (gain_a - gain_b) * (power_b - power_a)
    raise CompressionError(f"the gain never falls 1 dB below {curve[0][1]:.2f} dB up to {curve[-1][0]:g} dBm")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        value = p1db(points((folder / "run.log").read_text(errors="replace")))
    except (CompressionError, OSError) as error:
        print(f"p1db failed: {error}", file=sys.stderr)
        return 1
    print(f"p1db_dbm = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
