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


def run_folder(tmp_path, raw_name):
    (tmp_path / "run.log").write_text((CASES / "headroom_listing.log").read_text())
    (tmp_path / raw_name).write_text((CASES / "headroom_small.raw").read_text())
    return tmp_path


def test_main_reads_the_named_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "enable_edges.raw")))
    assert headroom.main(["enable_edges.raw"]) == 0
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.7000" in printed
    assert "vbc_max_v = 0.2000" in printed


def test_main_reads_headroom_raw_by_default(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "headroom.raw")))
    assert headroom.main([]) == 0
    assert "vce_max_v = 1.7000" in capsys.readouterr().out


def test_main_without_the_named_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "headroom.raw")))
    assert headroom.main(["enable_edges.raw"]) == 1
    captured = capsys.readouterr()
    assert "vce_max_v" not in captured.out
    assert "no waveforms" in captured.err


def test_main_with_two_raw_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "headroom.raw")))
    assert headroom.main(["headroom.raw", "other.raw"]) == 2
    assert "vce_max_v" not in capsys.readouterr().out
