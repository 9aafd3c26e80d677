import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import headroom  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_worst_device_and_value():
    listing = (CASES / "headroom_listing.log").read_text()
    (vbc, vbc_device), (vce, vce_device) = headroom.worst(listing, headroom.read_raw(CASES / "headroom_small.raw"))
    assert vbc == pytest.approx(0.2)
    assert vbc_device == "q.xrx.xa.qnpn13g2"
    assert vce == pytest.approx(1.7)
    assert vce_device == "q.xrx.xb.qnpn13g2"


def test_worst_does_not_depend_on_listing_order():
    lines = (CASES / "headroom_listing.log").read_text().split("\n")
    swapped = "\n".join(lines[:4] + [lines[5], lines[4]] + lines[6:])
    waves = headroom.read_raw(CASES / "headroom_small.raw")
    assert headroom.worst(swapped, waves) == headroom.worst("\n".join(lines), waves)


def test_truncated_raw_fails():
    with pytest.raises(headroom.HeadroomError, match="cut short"):
        headroom.read_raw(CASES / "headroom_truncated.raw")


def test_listing_without_devices_fails():
    with pytest.raises(headroom.HeadroomError, match="no bipolar"):
        headroom.devices("     1 : title\n    10 : vcc vcc 0 2.5\n")


def test_missing_node_fails():
    listing = "     4 : q.x.q1 nx ny 0 s t model\n"
    with pytest.raises(headroom.HeadroomError, match="no waveform of node nx"):
        headroom.worst(listing, headroom.read_raw(CASES / "headroom_small.raw"))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="no waveforms"):
        headroom.read_raw(tmp_path / "absent.raw")
