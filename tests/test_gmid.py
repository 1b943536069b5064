# ==============================================================================
# test_gmid.py : gm/ID table reading and lookups
# ==============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import gmid  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic device
# ------------------------------------------------------------------------------

# EKV interpolation ID/W = D0 ln^2(1 + exp((VGS - VT) / (2 n UT))), which
# gives gm/ID = (1 - exp(-q)) / (q n UT) with q = sqrt(ID/W / D0), so the
# known answer spans weak and strong inversion. gds = ID / VA.
SLOPE    = 1.3
THERMAL  = 0.02585    # V
VT       = 0.4        # V
D0       = 2.0        # uA/um
EARLY    = 5.0        # V at |VDS| = 0.2 V, tripled at 0.6 V


def level(vgs):
    return np.logaddexp(0, (np.asarray(vgs) - VT) / (2 * SLOPE * THERMAL))


def gm_id_of_level(q):
    return (1 - np.exp(-q)) / (q * SLOPE * THERMAL)


def synthetic_columns(device="sg13_lv_nmos", length=0.5, step=0.005):
    """wrdata columns as ngspice would return them for one deck."""
    vgs = np.arange(0, gmid.SUPPLY + step / 2, step)
    q = level(vgs)
    current = D0 * q**2 * gmid.WIDTH * 1e-6
    columns = {"v-sweep": vgs}
    for index, vds in enumerate(gmid.DRAIN_VOLTAGES):
        for other in gmid.DEVICES:
            for other_length in gmid.LENGTHS:
                columns[gmid.probe(other, other_length, index, "ids")] = current
                columns[gmid.probe(other, other_length, index, "gm")] = current * gm_id_of_level(q)
                columns[gmid.probe(other, other_length, index, "gds")] = current / (EARLY * vds / 0.2)
    return columns


@pytest.fixture
def table_path(tmp_path):
    path = tmp_path / gmid.table_name("sg13_lv_nmos", "tt", 27, 0.5)
    gmid.write_table(path, gmid.build_table("sg13_lv_nmos", 0.5, synthetic_columns()))
    return path


@pytest.fixture
def sweep(table_path):
    return gmid.select(gmid.read_table(table_path), 0.2)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("density", [0.02, 0.3, 2.0, 20.0])
def test_gm_id_at_density(sweep, density):
    q = np.sqrt(density / D0)
    vgs, gm_id, gain = gmid.at_density(sweep, density)
    assert gm_id == pytest.approx(gm_id_of_level(q), rel=0.01)
    assert vgs == pytest.approx(VT + 2 * SLOPE * THERMAL * np.log(np.expm1(q)), abs=0.002)
    assert gain == pytest.approx(gm_id_of_level(q) * EARLY, rel=0.01)


@pytest.mark.parametrize("target", [10, 15, 20])
def test_density_at_gm_id(sweep, target):
    q = brentq(lambda x: gm_id_of_level(x) - target, 1e-6, 100)
    vgs, density, gain = gmid.at_gm_id(sweep, target)
    assert density == pytest.approx(D0 * q**2, rel=0.02)
    assert vgs == pytest.approx(VT + 2 * SLOPE * THERMAL * np.log(np.expm1(q)), abs=0.002)
    assert gain == pytest.approx(target * EARLY, rel=0.01)


def test_strong_inversion_square_law(sweep):
    vgs, gm_id, _ = gmid.at_density(sweep, 50.0)
    assert gm_id == pytest.approx(2 / (vgs - VT), rel=0.05)


def test_drain_voltage_selects_sweep(table_path):
    sweeps = gmid.read_table(table_path)
    assert sorted(sweeps) == [0.2, 0.6]
    assert gmid.at_gm_id(sweeps[0.6], 15)[2] == pytest.approx(3 * 15 * EARLY, rel=0.01)
    with pytest.raises(gmid.TableError):
        gmid.select(sweeps, 0.4)


def test_unreachable_target(sweep):
    assert gmid.at_gm_id(sweep, 1.1 / (SLOPE * THERMAL)) is None


def test_density_outside_table(sweep):
    with pytest.raises(gmid.TableError):
        gmid.at_density(sweep, 1e4)


def test_mirror_ratio_at_same_vgs(sweep):
    vgs, _, _ = gmid.at_density(sweep, 1.0)
    assert gmid.density_at(sweep, vgs) == pytest.approx(1.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="cannot read"):
        gmid.read_table(tmp_path / "sg13_lv_nmos_tt_27_L0.5.csv")


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def scale_column(lines, column, factor):
    values = lines[5].split(",")
    values[column] = f"{float(values[column]) * factor:.9e}"
    return lines[:5] + [",".join(values)] + lines[6:]


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "header"),
    (lambda lines: ["vgs,id"] + lines[1:], "header"),
    (lambda lines: lines[:3] + ["0.1,0.2,x,1,1,1,1,1"] + lines[4:], "non-numeric"),
    (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:], "unequal"),
    (lambda lines: lines[:3] + [lines[3].replace(lines[3].split(",")[2], "nan")] + lines[4:], "non-finite"),
    (lambda lines: scale_column(lines, 6, 2), "disagrees"),
    (lambda lines: scale_column(lines, 7, 0.5), "disagrees"),
    (lambda lines: lines[:300], "cut short"),
    (lambda lines: lines[:200], "expected"),
    (lambda lines: [lines[0]] + lines[1:][::-1], "not ascending"),
])
def test_garbled_table(table_path, change, message):
    rewrite(table_path, change)
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_table(table_path)


def test_swapped_gm_sign(tmp_path):
    columns = synthetic_columns()
    for index in range(len(gmid.DRAIN_VOLTAGES)):
        columns[gmid.probe("sg13_lv_pmos", 1, index, "gm")] *= -1
    path = tmp_path / "swapped.csv"
    gmid.write_table(path, gmid.build_table("sg13_lv_pmos", 1, columns))
    with pytest.raises(gmid.TableError, match="gm not positive"):
        gmid.read_table(path)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    ("v-sweep a\n0 1\n0.1 2 3\n", "unequal"),
    ("v-sweep a\n0 1\n0.1 oops\n", "non-numeric"),
    ("v-sweep a\n0 1\n0.1 nan\n", "non-finite"),
    ("v-sweep a a\n0 1 1\n0.1 2 2\n", "repeated"),
])
def test_garbled_wrdata(text, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.parse_wrdata(text, "test")


# ------------------------------------------------------------------------------
# Command line and simulator faults
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    spiceinit = tmp_path / "pdk" / gmid.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def fake_ngspice(folder, monkeypatch, body):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))


def test_unknown_corner():
    with pytest.raises(SystemExit) as stop:
        gmid.main(["--corner", "xx"])
    assert stop.value.code != 0


def test_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert gmid.main(["--corner", "tt", "--out", str(tmp_path / "out")]) == 1
    assert "no ihp-sg13g2 kit" in capsys.readouterr().err


def test_missing_ngspice(fake_kit, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(fake_kit / "empty"))
    assert gmid.main(["--corner", "tt", "--out", str(fake_kit / "out")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_failed_run(fake_kit, monkeypatch, capsys):
    fake_ngspice(fake_kit, monkeypatch, "echo 'Error: unknown model'\nexit 1\n")
    assert gmid.main(["--corner", "tt", "--out", str(fake_kit / "out")]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_garbled_run(fake_kit, monkeypatch, capsys):
    fake_ngspice(fake_kit, monkeypatch, "printf 'v-sweep x\\n0 1\\n0.1 2\\n' > sweep.txt\n")
    assert gmid.main(["--corner", "tt", "--out", str(fake_kit / "out")]) == 1
    assert "no vector" in capsys.readouterr().err
    assert not (fake_kit / "out").exists()


def test_operating_points_name_real_devices():
    for point in gmid.OPERATING_POINTS:
        assert point.device in gmid.DEVICES and point.length in gmid.LENGTHS
        text = (ROOT / "circuits" / f"{point.cell}.sp").read_text()
        for name in point.instances.split():
            assert f"\n{name} " in text, name
    for names in gmid.MIRRORS:
        for name in names:
            gmid.operating_point(*name)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_sweep(tmp_path):
    columns = gmid.run_ngspice("tt", 27, 0.01)
    for device, length, density, low, high in (("sg13_lv_nmos", 0.5, 1.22, 17, 23),
                                               ("sg13_lv_pmos", 0.5, 0.92, 13, 16)):
        path = tmp_path / gmid.table_name(device, "tt", 27, length)
        gmid.write_table(path, gmid.build_table(device, length, columns))
        _, gm_id, gain = gmid.at_density(gmid.select(gmid.read_table(path), 0.2), density)
        assert low < gm_id < high
        assert 5 < gain < 100
