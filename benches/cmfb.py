# ==============================================================================
# cmfb.py : common-mode loop phase margins of every transconductor
# ==============================================================================

import math
import re
import sys

import numpy as np

import filter as bench
import measure
import trim

# The cells' wrappers are read from their files and given two RF ports at
# the join of the CMFB amplifier (cmo) and the sinks it drives (cmi): a
# series port in the line and a shunt port from the sinks' gates through
# 10 GOhm to ground. ngspice keeps the first definition of a subcircuit, so
# these stand in for the cells' own wrappers while the transistors still
# come from the cells. A port with portnum 0 is a plain 0 V source, so the
# wrappers not probed in a run keep the circuit as built (the shunt branch
# draws under 0.1 nA). The ports' references do the same for those probed.
WRAPPERS = {"ota_gm": "ota_gm.sp", "ota_int": "ota_int.sp"}
SERIES_OHM, SHUNT_OHM, GUARD_OHM = 1.0, 1e10, 1e10
BREAK = (f"vbrk cmo cmi dc 0 ac 0 portnum=0 z0={SERIES_OHM:g}\n"
         f"vinj cmi cminj dc 0 ac 0 portnum=0 z0={SHUNT_OHM:g}\n"
         f"rinj cminj 0 {GUARD_OHM:g}\n")

# The sweep starts at 10 Hz, under every loop's dominant pole, so that each
# loop's sign is read where its phase has settled.
SWEEP = "sp dec 20 10 1e10"


def probed_wrappers():
    text = []
    for cell, name in WRAPPERS.items():
        source = (bench.ROOT / "circuits" / name).read_text()
        found = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends {cell}$", source)
        if not found or " cmc cmc " not in found[0]:
            raise bench.BenchError(f"no {cell} wrapper with a joined CMFB (cmc cmc) in circuits/{name}")
        body = found[0].replace(" cmc cmc ", " cmo cmi ")
        head, rest = body.split("\n", 1)
        text.append(f"{head}\n{BREAK}{rest}")
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------

# transconductors driving each node, by instance in denflf
NODES = {
    "bp1": ["xb1.xia", "xb1.xd", "xgin", "xgf2", "xgf3"],
    "lp1": ["xb1.xib"],
    "bp2": ["xb2.xia", "xb2.xd", "xgc2"],
    "lp2": ["xb2.xib"],
    "bp3": ["xb3.xia", "xb3.xd", "xgc3"],
    "lp3": ["xb3.xib"],
    "out": ["xgs1", "xgs2", "xgs3", "xg0"],
}
FAMILIES = {
    "integrator": ["xb1.xia", "xb1.xib", "xb2.xia", "xb2.xib", "xb3.xia", "xb3.xib"],
    "damping": ["xb1.xd", "xb2.xd", "xb3.xd"],
    "input": ["xgin", "xgc2", "xgc3"],
    "feedback": ["xgf2", "xgf3"],
    "summing": ["xgs1", "xgs2", "xgs3", "xg0"],
}
# One SP analysis a deck, because ngspice stops on a second one, and at most
# eight ports a deck, because its S matrix takes seconds a frequency point
# above that. A deck holds the shunt ports of a whole node, so that the
# node's other loops can be held, and the series ports of the loops it
# measures.
GROUPS = [
    {"series": ["xb1.xia", "xb1.xd"], "shunt": NODES["bp1"]},
    {"series": ["xgin", "xgf2", "xgf3"], "shunt": NODES["bp1"]},
    {"series": NODES["bp2"], "shunt": NODES["bp2"]},
    {"series": NODES["bp3"], "shunt": NODES["bp3"]},
    {"series": NODES["out"], "shunt": NODES["out"]},
    {"series": ["xb1.xib", "xb2.xib", "xb3.xib"], "shunt": ["xb1.xib", "xb2.xib", "xb3.xib"]},
]


def node_of(instance):
    return next(node for node, drivers in NODES.items() if instance in drivers)


def ports_of(group):
    return [(instance, "vbrk") for instance in group["series"]] + [(instance, "vinj") for instance in group["shunt"]]


def loop_gains(hybrid, group, instance):
    """The loop alone (the node's other loops held) and combined (closed).

    A held loop has its sinks' gates shorted to ground in AC, which fixes
    their current at the operating point; the operating point itself is
    never touched, because the hold is applied to the port data.
    """
    ports = ports_of(group)
    others = [other for other in NODES[node_of(instance)] if other != instance]
    series, shunt = ports.index((instance, "vbrk")), ports.index((instance, "vinj"))
    held = [ports.index((other, "vinj")) for other in others]
    alone = measure.port_loop_gain(hybrid, series, shunt, held=held)
    combined = measure.port_loop_gain(hybrid, series, shunt)
    return alone, combined


# ------------------------------------------------------------------------------
# SP decks
# ------------------------------------------------------------------------------

def sp_control(group, stem):
    ports = ports_of(group)
    lines = [f"alter @v.xdut.{instance}.{source}[portnum] = {number}"
             for number, (instance, source) in enumerate(ports, 1)]
    # full precision: a series port's S is within 1e-9 of 1 at low frequency
    lines += ["set numdgt=16", SWEEP]
    for row in range(1, len(ports) + 1):
        lines.append(f"wrdata {stem}_row{row}.txt " + " ".join(f"S_{row}_{column}"
                                                               for column in range(1, len(ports) + 1)))
    return lines


def read_s(stem, count):
    rows = []
    freq = None
    for row in range(1, count + 1):
        found, vectors = measure.read_ac(f"{stem}_row{row}.txt", vectors=count)
        if freq is not None and not np.array_equal(found, freq):
            raise bench.BenchError(f"{stem}: S row {row} has other frequency points than row 1")
        freq = found
        rows.append(np.stack(vectors, axis=-1))
    return freq, np.stack(rows, axis=1)


def hybrid_of(group, s):
    """Hybrid of a deck's ports, each shunt port seen at the sinks' gates."""
    ports = ports_of(group)
    shunt = np.array([source == "vinj" for _, source in ports])
    z0 = np.where(shunt, SHUNT_OHM, SERIES_OHM)
    hybrid = measure.port_hybrid(s, z0, ~shunt)
    # the guard resistor is in series with each shunt port
    for index in np.flatnonzero(shunt):
        hybrid[:, index, index] -= GUARD_OHM
    return hybrid


def measure_group(context, code, number, group):
    stem = context.folder / f"cmfb{number}"
    bench.run(context, f"cmfb{number}", context.header, bench.fixture(code, source="idle"),
              "\n".join(sp_control(group, stem)), minutes=20, prelude=probed_wrappers())
    freq, s = read_s(stem, len(ports_of(group)))
    hybrid = hybrid_of(group, s)
    return freq, {instance: loop_gains(hybrid, group, instance) for instance in group["series"]}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def db(value):
    return 20 * math.log10(value)


def report_combined(values, name, freq, combined):
    """The combined loop of a member that has no figure, for the record."""
    try:
        margins = measure.unity_margins(freq, combined)
    except measure.MeasureError as error:
        print(f"error: {name} combined: {error}", file=sys.stderr)
        return
    if margins:
        values[f"{name}_combined_pm_deg"] = min(margins)
    else:
        print(f"note: {name} combined stays under unity gain ({db(abs(combined).max()):.1f} dB peak)")


def cmfb():
    context = bench.Context()
    code, values = trim.trimmed(context)
    freq, loops = None, {}
    for number, group in enumerate(GROUPS, 1):
        found, measured = measure_group(context, code, number, group)
        if freq is not None and not np.array_equal(found, freq):
            raise bench.BenchError(f"deck {number} has other frequency points than deck 1")
        freq = found
        loops |= measured

    # Each member's figure is the lowest margin of its loop alone and of its
    # loop with the node's other loops closed. The loop alone must be
    # negative feedback above unity at 10 Hz and cross, or it gives no
    # margin: where the rest of the node has a right-half-plane pole it
    # starts at -180 deg, and its crossings are printed but judged by no rule
    # here. The combined loop is the return ratio the node really has; where
    # the integrator holds the node it stays under unity, so it can't
    # oscillate by itself and gives no margin, only a note with its peak.
    missing = []
    for family, members in FAMILIES.items():
        margins = []
        for instance in members:
            name = f"{family}_{instance.replace('.', '_')}"
            alone, combined = loops[instance]
            alone_db = db(abs(alone[0]))
            try:
                margin, alone_margin, combined_margin, peak = measure.cmfb_margin(freq, alone, combined)
            except measure.MeasureError as error:
                crossings = ", ".join(f"{phase:.1f} deg at {crossing / 1e6:.3g} MHz"
                                      for crossing, phase in measure.unity_crossings(freq, alone))
                print(f"error: {name}: {error} (alone {alone_db:.1f} dB and "
                      f"{math.degrees(np.angle(alone[0])):.1f} deg at {freq[0]:g} Hz, "
                      f"unity at {crossings or 'no frequency'})", file=sys.stderr)
                missing.append(family)
                report_combined(values, name, freq, combined)
                continue
            values[f"{name}_alone_pm_deg"] = alone_margin
            if combined_margin is None:
                print(f"note: {name} combined stays under unity gain ({peak:.1f} dB peak)")
            else:
                values[f"{name}_combined_pm_deg"] = combined_margin
            margins.append(margin)
        if family not in missing:
            values[f"{family}_pm_deg"] = measure.worst(margins, "min")
    bench.report(values)
    if missing:
        raise bench.BenchError(f"no figure for {', '.join(sorted(set(missing)))}: a member's loop alone "
                               "gives no margin")


if __name__ == "__main__":
    bench.main(cmfb)
