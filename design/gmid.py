#!/usr/bin/env python3
# ==============================================================================
# gmid.py : gm/ID tables of the SG13G2 low-voltage MOS devices
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gmid"
KIT = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

# The PSP card gives wrong currents for fingers wider than 10 um, so the
# tables use one 5 um finger, as the circuits do. The card is fitted up to
# L = 10 um, so the 12 um tables of the DAC mirrors are extrapolated.

DEVICES         = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS         = ("tt", "ss", "ff", "sf", "fs")
DEFAULT_CORNERS = ("tt", "ss", "ff")
HOT_COLD        = ("ss", "ff")
TEMPERATURES    = (-40, 27, 125)         # C
LENGTHS         = (0.13, 0.5, 0.7, 1, 2, 4, 12)  # um
DRAIN_VOLTAGES  = (0.2, 0.6)             # V, magnitude
WIDTH           = 5                      # um, one finger
SUPPLY          = 1.2                    # V, sweep end and PMOS source
STEP            = 0.005                  # V
FINE_STEP       = 0.001                  # V, --full
TARGETS         = (10, 15, 20)           # gm/ID, 1/V
REPORT_VDS      = 0.2                    # V
MINUTES         = 2                      # per deck

COLUMNS = ("vgs_v", "vds_v", "id_a", "id_w_ua_um", "gm_s", "gds_s", "gm_id_per_v", "gm_gds")


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Key operating points of the circuits
# ------------------------------------------------------------------------------

# Densities at tt with the servo's unit current I_u = 5 uA (0.25 uA/um on the
# vbp and vbn lines). A target is given only where a circuit comment states
# the gm/ID it was sized for. cell names the file in circuits/.


@dataclass(frozen=True)
class OperatingPoint:
    cell: str
    instances: str
    device: str
    length: float        # um
    density: float       # uA/um
    target: float = None  # gm/ID at tt, 27 C


OPERATING_POINTS = (
    OperatingPoint("ota_int", "xip xin",   "sg13_lv_pmos", 0.5,  75 / 90,    15),
    OperatingPoint("ota_int", "xtp xtn",   "sg13_lv_pmos", 1,    75 / 300),
    OperatingPoint("ota_int", "xopp xopn", "sg13_lv_pmos", 1,    120 / 480),
    OperatingPoint("ota_int", "xocp xocn", "sg13_lv_pmos", 2,    120 / 480),
    OperatingPoint("ota_int", "xsfp xsfn", "sg13_lv_nmos", 2,    135 / 540),
    OperatingPoint("ota_int", "xscp xscn", "sg13_lv_nmos", 2,    45 / 180),
    OperatingPoint("ota_int", "xncp xncn", "sg13_lv_nmos", 0.7,  120 / 200),
    OperatingPoint("ota_int", "xb1p xb2p", "sg13_lv_pmos", 1,    20 / 32),
    OperatingPoint("ota_int", "xb3p xb4p", "sg13_lv_nmos", 1,    20 / 8),
    OperatingPoint("ota_int", "xb5p xb6p", "sg13_lv_nmos", 1,    20 / 32),
    OperatingPoint("ota_int", "xctp xctn", "sg13_lv_pmos", 1,    10 / 40),
    OperatingPoint("ota_int", "xcsp xcrp", "sg13_lv_pmos", 0.5,  5 / 6),
    OperatingPoint("ota_int", "xcd",       "sg13_lv_nmos", 2,    10 / 40),
    OperatingPoint("ota_gm",  "xncp xncn", "sg13_lv_nmos", 1,    120 / 400),
    OperatingPoint("bias",    "xref xbig", "sg13_lv_pmos", 0.5,  0.92,       15),
    OperatingPoint("bias",    "xmir xdio", "sg13_lv_nmos", 12,   0.92 * 4.7 / 40),
    OperatingPoint("bias",    "xpu",       "sg13_lv_pmos", 1,    20 / 80),
    OperatingPoint("bias",    "xnu",       "sg13_lv_nmos", 2,    20 / 80),
    OperatingPoint("bias",    "xnuc",      "sg13_lv_nmos", 1,    20 / 65),
    OperatingPoint("bias",    "xpcd",      "sg13_lv_pmos", 2,    5 / 20),
    OperatingPoint("bias",    "xncd",      "sg13_lv_nmos", 1,    5 / 15),
    OperatingPoint("bias",    "xvf",       "sg13_lv_pmos", 0.5,  5 / 80),
    OperatingPoint("bias",    "xvcp",      "sg13_lv_pmos", 0.5,  5 / 6),
)
TARGET_TOLERANCE = 0.1

# Mirrors across a cell boundary, at equal length and finger width, so the
# copy ratio is W/L alone up to the difference in drain voltage.
MIRRORS = (
    (("bias", "xnu"), ("ota_int", "xsfp xsfn")),
    (("bias", "xpu"), ("ota_int", "xtp xtn")),
)


def operating_point(cell, instances):
    for point in OPERATING_POINTS:
        if (point.cell, point.instances) == (cell, instances):
            return point
    raise TableError(f"no operating point {cell} {instances}")


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def length_label(length):
    return f"L{length:g}"


def table_name(device, corner, temperature, length):
    return f"{device}_{corner}_{temperature}_{length_label(length)}.csv"


def plan(corners, full=False):
    """(corner, temperature) pairs to sweep."""
    pairs = []
    for corner in corners:
        if corner not in CORNERS:
            raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
        temperatures = TEMPERATURES if full or corner in HOT_COLD else (27,)
        pairs += [(corner, temperature) for temperature in temperatures]
    return pairs


# ------------------------------------------------------------------------------
# Kit and ngspice
# ------------------------------------------------------------------------------

def kit_paths():
    """PDK_ROOT to export and the kit's .spiceinit.

    PDK_ROOT may name the folder that holds the kit or the kit itself.
    """
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir() and root.name == KIT:
        root = root.parent
    spiceinit = root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise TableError(f"no {KIT} kit under PDK_ROOT={root} (missing {spiceinit})")
    return root, spiceinit


def ngspice_path():
    found = shutil.which("ngspice")
    if found is None:
        raise TableError("ngspice is not on PATH")
    return found


def instance(device, length, vds_index):
    kind = "n" if device.endswith("nmos") else "p"
    return f"x{kind}{vds_index}_l{length:g}".replace(".", "p")


def probe(device, length, vds_index, quantity):
    return f"@n.{instance(device, length, vds_index)}.n{device}[{quantity}]"


def deck(corner, temperature, step, data):
    lines = [
        f"* gm/ID sweep {corner} {temperature} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temperature}",
        f"vdd vdd 0 {SUPPLY}",
        "vgs gn 0 0",
        "egp gp 0 vdd gn 1",
    ]
    vectors = []
    for index, vds in enumerate(DRAIN_VOLTAGES):
        lines += [f"vdn{index} dn{index} 0 {vds}", f"vdp{index} dp{index} 0 {SUPPLY - vds:.6g}"]
        for device in DEVICES:
            for length in LENGTHS:
                name = instance(device, length, index)
                if device.endswith("nmos"):
                    pins = f"dn{index} gn 0 0"
                else:
                    pins = f"dp{index} gp vdd vdd"
                lines.append(f"{name} {pins} {device} w={WIDTH}u l={length:g}u ng=1")
                vectors += [probe(device, length, index, quantity) for quantity in ("ids", "gm", "gds")]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vgs 0 {SUPPLY} {step}",
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*no such vector.*|"
                    r".*could not be simulated.*|.*unable to open.*|.*not found.*|.*couldn't be loaded.*)$")


def run_ngspice(corner, temperature, step):
    """One deck for every device, length and |VDS| of a corner; vectors by name."""
    executable = ngspice_path()
    root, spiceinit = kit_paths()
    environment = dict(os.environ, PDK_ROOT=str(root), PDK=KIT)
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        data = folder / "sweep.txt"
        text, vectors = deck(corner, temperature, step, data.name)
        (folder / "sweep.sp").write_text(text)
        try:
            done = subprocess.run([executable, "-b", "sweep.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise TableError(f"{corner} {temperature} C: ngspice ran longer than {MINUTES} minutes") from None
        log = done.stdout + done.stderr
        found = [match[0].strip() for match in ERRORS.finditer(log)]
        if done.returncode != 0 or found:
            reason = "; ".join(found[:3]) or f"exit code {done.returncode}"
            raise TableError(f"{corner} {temperature} C: ngspice failed ({reason})")
        if not data.is_file():
            raise TableError(f"{corner} {temperature} C: ngspice wrote no data")
        columns = parse_wrdata(data.read_text(), f"{corner} {temperature} C sweep")

    points = int(round(SUPPLY / step)) + 1
    missing = [name for name in vectors if name not in columns]
    if missing:
        raise TableError(f"{corner} {temperature} C: no vector {missing[0]} in the sweep output")
    if len(columns["v-sweep"]) != points:
        raise TableError(f"{corner} {temperature} C: {len(columns['v-sweep'])} sweep points, expected {points}")
    return columns


def parse_wrdata(text, origin):
    """Columns of a single-scale wrdata file with a name header."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise TableError(f"{origin}: fewer than two data rows")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise TableError(f"{origin}: repeated vector names in the header")
    if any(len(row) != len(names) for row in rows[1:]):
        raise TableError(f"{origin}: rows of unequal length")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise TableError(f"{origin}: non-numeric entry ({error})") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{origin}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def build_table(device, length, columns):
    """Rows of one table, both |VDS| sweeps stacked, in COLUMNS order."""
    vgs = columns["v-sweep"]
    blocks = []
    for index, vds in enumerate(DRAIN_VOLTAGES):
        current = np.abs(columns[probe(device, length, index, "ids")])
        gm = columns[probe(device, length, index, "gm")]
        gds = columns[probe(device, length, index, "gds")]
        with np.errstate(divide="ignore", invalid="ignore"):
            blocks.append(np.column_stack([vgs, np.full_like(vgs, vds), current, current / WIDTH * 1e6,
                                           gm, gds, gm / current, gm / gds]))
    table = np.vstack(blocks)
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise TableError(f"{device} {length_label(length)}: zero or non-finite current, gm or gds")
    return table


def write_table(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.9e")


@dataclass
class Sweep:
    vgs: np.ndarray        # |VGS|, V
    density: np.ndarray    # ID/W, uA/um
    gm_id: np.ndarray      # 1/V
    gain: np.ndarray       # gm/gds


def read_table(path):
    """Sweeps of one CSV table keyed by |VDS|."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = [line.split(",") for line in lines[1:] if line.strip()]
    if any(len(row) != len(COLUMNS) for row in rows):
        raise TableError(f"{path}: rows of unequal length")
    try:
        data = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    except ValueError as error:
        raise TableError(f"{path}: non-numeric entry ({error})") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")

    vgs, vds, current, density, gm, gds, gm_id, gain = data.T
    if np.any(current <= 0) or np.any(gds <= 0):
        raise TableError(f"{path}: current or gds not positive")

    # Leakage leaves gm slightly negative near VGS = 0 at -40 C, so the sign
    # is only checked on the upper half of the sweep.
    if np.any(gm[vgs >= vgs.max() / 2] <= 0):
        raise TableError(f"{path}: gm not positive in strong inversion")
    if not (np.allclose(gm_id, gm / current, rtol=1e-6) and np.allclose(gain, gm / gds, rtol=1e-6)):
        raise TableError(f"{path}: gm/ID or gm/gds disagrees with gm, gds and ID")

    sweeps = {}
    for level in np.unique(vds):
        rows = vds == level
        if rows.sum() < 3 or np.any(np.diff(vgs[rows]) <= 0):
            raise TableError(f"{path}: |VDS| = {level:g} V sweep is short or not ascending in VGS")
        if np.any(np.diff(density[rows]) <= 0):
            raise TableError(f"{path}: ID/W does not rise with VGS at |VDS| = {level:g} V")
        sweeps[round(float(level), 6)] = Sweep(vgs[rows], density[rows], gm_id[rows], gain[rows])

    if sorted(sweeps) != sorted(DRAIN_VOLTAGES):
        raise TableError(f"{path}: sweeps at |VDS| = {sorted(sweeps)} V, expected {list(DRAIN_VOLTAGES)}")
    first = sweeps[DRAIN_VOLTAGES[0]].vgs
    if any(not np.array_equal(sweep.vgs, first) for sweep in sweeps.values()):
        raise TableError(f"{path}: the |VDS| sweeps do not share one VGS grid, so the file is cut short")
    return sweeps


def select(sweeps, vds, origin="table"):
    try:
        return sweeps[round(float(vds), 6)]
    except KeyError:
        raise TableError(f"{origin}: no sweep at |VDS| = {vds:g} V") from None


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

def at_gm_id(sweep, target):
    """|VGS|, ID/W and gm/gds where gm/ID falls through the target.

    The crossing at the highest VGS is taken, because leakage pulls gm/ID
    down again near VGS = 0. None when the device never reaches the target.
    """
    above = np.nonzero(sweep.gm_id >= target)[0]
    if above.size == 0 or above[-1] == sweep.gm_id.size - 1:
        return None
    low, high = above[-1], above[-1] + 1
    fraction = (sweep.gm_id[low] - target) / (sweep.gm_id[low] - sweep.gm_id[high])
    vgs = sweep.vgs[low] + fraction * (sweep.vgs[high] - sweep.vgs[low])
    density = math.exp(np.interp(vgs, sweep.vgs[low:high + 1], np.log(sweep.density[low:high + 1])))
    gain = float(np.interp(vgs, sweep.vgs[low:high + 1], sweep.gain[low:high + 1]))
    return float(vgs), density, gain


def density_at(sweep, vgs):
    """ID/W in uA/um at a |VGS| inside the sweep."""
    if not sweep.vgs[0] <= vgs <= sweep.vgs[-1]:
        raise TableError(f"|VGS| = {vgs:.3f} V lies outside the table")
    return math.exp(np.interp(vgs, sweep.vgs, np.log(sweep.density)))


def at_density(sweep, density):
    """|VGS|, gm/ID and gm/gds at a current density in uA/um."""
    if not sweep.density[0] <= density <= sweep.density[-1]:
        raise TableError(f"ID/W = {density:.4g} uA/um lies outside the table "
                         f"({sweep.density[0]:.3g} to {sweep.density[-1]:.3g} uA/um)")
    vgs = float(np.interp(math.log(density), np.log(sweep.density), sweep.vgs))
    return vgs, float(np.interp(vgs, sweep.vgs, sweep.gm_id)), float(np.interp(vgs, sweep.vgs, sweep.gain))


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(pairs, folder=OUTPUT, step=STEP, only_missing=False):
    written = []
    for corner, temperature in pairs:
        paths = {(device, length): folder / table_name(device, corner, temperature, length)
                 for device in DEVICES for length in LENGTHS}
        if only_missing and all(path.is_file() for path in paths.values()):
            continue
        columns = run_ngspice(corner, temperature, step)
        for (device, length), path in paths.items():
            write_table(path, build_table(device, length, columns))
            written.append(path)
    return written


def load(folder, device, corner, temperature, length):
    return read_table(folder / table_name(device, corner, temperature, length))


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def summary(pairs, folder=OUTPUT):
    header = f"  {'device':<14}{'corner':<8}{'L (um)':>7}"
    for target in TARGETS:
        header += f"{f'VGS@{target}':>9}{f'ID/W@{target}':>10}"
    header += f"{'gain@15':>9}"
    print(f"gm/ID tables at |VDS| = {REPORT_VDS} V and 27 C (|VGS| in V, ID/W in uA/um)")
    print(header)
    for device in DEVICES:
        for corner, temperature in pairs:
            if temperature != 27:
                continue
            for length in LENGTHS:
                sweep = select(load(folder, device, corner, temperature, length), REPORT_VDS)
                row = f"  {device:<14}{corner:<8}{length:>7g}"
                for target in TARGETS:
                    found = at_gm_id(sweep, target)
                    row += f"{'-':>9}{'-':>10}" if found is None else f"{found[0]:>9.3f}{found[1]:>10.3g}"
                found = at_gm_id(sweep, 15)
                row += f"{'-':>9}" if found is None else f"{found[2]:>9.1f}"
                print(row)
    print("  A dash marks a gm/ID the device does not reach.")


def check(pairs, folder=OUTPUT):
    """gm/ID and gain at the circuits' densities; False if a stated target misses."""
    labels = [f"{corner} {temperature}C" for corner, temperature in pairs]
    misses = []
    results = {}
    for point in OPERATING_POINTS:
        for corner, temperature in pairs:
            sweep = select(load(folder, point.device, corner, temperature, point.length), REPORT_VDS)
            try:
                results[point, corner, temperature] = at_density(sweep, point.density)
            except TableError as error:
                raise TableError(f"{point.cell} {point.instances}, {corner} {temperature} C: {error}") from None

    for title, index, form in (("|VGS| (V)", 0, ".3f"), ("gm/ID (1/V)", 1, ".1f"), ("gm/gds", 2, ".0f")):
        print(f"{title} at the circuits' densities, |VDS| = {REPORT_VDS} V")
        print(f"  {'cell':<8}{'instances':<11}{'type':<6}{'L (um)':>7}{'ID/W':>7}"
              + "".join(f"{label:>9}" for label in labels))
        for point in OPERATING_POINTS:
            row = f"  {point.cell:<8}{point.instances:<11}{point.device[8:]:<6}{point.length:>7g}{point.density:>7.3f}"
            row += "".join(f"{results[point, corner, temperature][index]:>9{form}}" for corner, temperature in pairs)
            print(row)
        print()

    print("Copy ratio of mirrors across lengths, design value 1")
    print(f"  {'reference':<18}{'copy':<18}" + "".join(f"{label:>9}" for label in labels))
    for names in MIRRORS:
        reference, copy = (operating_point(*name) for name in names)
        row = f"  {reference.cell + ' ' + reference.instances:<18}{copy.cell + ' ' + copy.instances:<18}"
        for corner, temperature in pairs:
            sweep = select(load(folder, copy.device, corner, temperature, copy.length), REPORT_VDS)
            vgs = results[reference, corner, temperature][0]
            row += f"{density_at(sweep, vgs) / copy.density:>9.3f}"
        print(row)
    print()

    for point in OPERATING_POINTS:
        if point.target is None or ("tt", 27) not in pairs:
            continue
        found = results[point, "tt", 27][1]
        status = "ok" if abs(found - point.target) <= TARGET_TOLERANCE * point.target else "MISS"
        print(f"{point.cell} {point.instances}: gm/ID {found:.1f} at tt 27 C, sized for about "
              f"{point.target:g} (bound {100 * TARGET_TOLERANCE:.0f}%) {status}")
        if status == "MISS":
            misses.append(point)
    return not misses


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help=f"corner to sweep, repeatable ({', '.join(CORNERS)}; default "
                             f"{' '.join(DEFAULT_CORNERS)})")
    parser.add_argument("--full", action="store_true",
                        help=f"every corner at {', '.join(map(str, TEMPERATURES))} C, "
                             f"{FINE_STEP * 1e3:g} mV VGS step")
    parser.add_argument("--check", action="store_true",
                        help="gm/ID and gain at the circuits' operating points, sweeping missing tables first")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="table folder (default build/gmid)")
    args = parser.parse_args(argv)

    try:
        pairs = plan(args.corner or DEFAULT_CORNERS, args.full)
    except TableError as error:
        parser.error(str(error))

    try:
        if args.check:
            build(pairs, args.out, FINE_STEP if args.full else STEP, only_missing=True)
            return 0 if check(pairs, args.out) else 1
        written = build(pairs, args.out, FINE_STEP if args.full else STEP)
        print(f"{len(written)} tables written to {args.out}")
        print()
        summary(pairs, args.out)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
