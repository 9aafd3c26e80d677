"""Largest forward base-collector voltage and largest Vce of every HBT over a transient.

Reads the expanded listing that the deck prints (ngspice 'listing e') from run.log and the
waveforms of an ngspice ASCII raw file, headroom.raw unless another name is given, both in
$SIGNOFF_DIR.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

DEVICE = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I | re.M)


class HeadroomError(RuntimeError):
    pass


def devices(listing):
    """{device: (collector, base, emitter)} of every bipolar in an expanded listing."""
    found = {match[1].lower(): (match[2].lower(), match[3].lower(), match[4].lower()) for match in DEVICE.finditer(listing)}
    if not found:
        raise HeadroomError("the listing names no bipolar device")
    return found


def read_raw(path):
    """{vector name: values} of an ngspice ASCII raw file with one real plot."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise HeadroomError(f"no waveforms in {path}: {error.strerror}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise HeadroomError(f"{path} has no raw file header") from None
    if header.get("Flags", "").lower() != "real":
        raise HeadroomError(f"{path} is not a real ASCII raw file")
    names = [lines[index + 1 + n].split()[1].lower() for n in range(count)]
    index += count + 1
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise HeadroomError(f"{path} has no values")
    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise HeadroomError(f"{path} holds {len(words)} numbers where {points * (count + 1)} were expected; the run was cut short")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise HeadroomError(f"{path} holds a value that is not a number") from None
    return dict(zip(names, table.T))


def voltage(waves, node, length):
    if node in ("0", "gnd"):
        return np.zeros(length)
    try:
        return waves[f"v({node})"]
    except KeyError:
        raise HeadroomError(f"no waveform of node {node}") from None


def worst(listing, waves):
    """((largest forward Vbc, device), (largest Vce, device))."""
    length = len(waves["time"]) if "time" in waves else len(next(iter(waves.values())))
    forward, across = (-np.inf, ""), (-np.inf, "")
    for name, (collector, base, emitter) in devices(listing).items():
        vc, vb, ve = (voltage(waves, node, length) for node in (collector, base, emitter))
        forward = max(forward, (float(np.max(vb - vc)), name))
        across = max(across, (float(np.max(vc - ve)), name))
    return forward, across


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1:
        print("usage: headroom.py [RAW_FILE]", file=sys.stderr)
        return 2
    raw_name = arguments[0] if arguments else "headroom.raw"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        listing = (folder / "run.log").read_text(errors="replace")
        (vbc, vbc_device), (vce, vce_device) = worst(listing, read_raw(folder / raw_name))
    except (HeadroomError, OSError) as error:
        print(f"headroom failed: {error}", file=sys.stderr)
        return 1
    print(f"largest forward Vbc at {vbc_device}, largest Vce at {vce_device}")
    print(f"vbc_max_v = {vbc:.4f}")
    print(f"vce_max_v = {vce:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
