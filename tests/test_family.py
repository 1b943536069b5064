# ==============================================================================
# test_family.py : netlist parsing of the family bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import family  # noqa: E402
import filter as bench  # noqa: E402

BIAS = "vdd vss vbp vbpc vbn vbnc vcm"


def top_level(tmp_path, lines, biquad=".subckt biquad a b kd=0.0760 kt=0.0637\n"):
    (tmp_path / "circuits").mkdir()
    text = "\n".join(f"{name} op on ip in en {BIAS} ota_gm {options}" for name, options in lines.items())
    (tmp_path / "circuits" / "denflf.sp").write_text(text + "\n")
    (tmp_path / "circuits" / "biquad.sp").write_text(biquad)
    return tmp_path


def members(x_of_gs3="1"):
    lines = {name: f"k=0.{index + 1:02d}" for index, (name, _, _) in enumerate(family.MEMBERS[1:])}
    lines["xgs3"] += f" x={x_of_gs3}"
    return lines


def test_members_with_and_without_x(tmp_path, monkeypatch):
    monkeypatch.setattr(family.bench, "ROOT", top_level(tmp_path, members()))
    found = family.netlist_members()
    assert found["xgin"] == (0.01, None)
    assert found["xgs3"] == (0.08, 1.0)
    assert found["xg0"] == (0.09, None)
    assert found["xd"] == (0.076, None)
    assert family.netlist_ratios()["xgs3"] == 0.08


def test_options_text():
    assert family.ota_gm_options(0.5, None) == "k=0.5"
    assert family.ota_gm_options(0.5, 1.0) == "k=0.5 x=1.0"


def test_missing_member_fails(tmp_path, monkeypatch):
    lines = members()
    del lines["xgf3"]
    monkeypatch.setattr(family.bench, "ROOT", top_level(tmp_path, lines))
    with pytest.raises(bench.BenchError, match="xgf3"):
        family.netlist_members()


def test_garbled_x_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(family.bench, "ROOT", top_level(tmp_path, members(x_of_gs3="one")))
    with pytest.raises(bench.BenchError, match="xgs3"):
        family.netlist_members()
