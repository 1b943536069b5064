# ==============================================================================
# cmfb.py : common-mode loop phase margins of every transconductor
# ==============================================================================

import math
import re

import filter as bench
import measure

# The cells' wrappers are read from their files and given a break between the
# CMFB amplifier and the sinks it drives: an inductor that is a short at DC
# and can be opened for AC (to hold a loop still), a 0 V source for the
# voltage injection and a current source for the current injection.
# ngspice keeps the first definition of a subcircuit, so these stand in for
# the cells' own wrappers while the transistors still come from the cells.
# The loop gain is Middlebrook's general one, because the sinks' gate
# capacitance is not a high impedance at the crossover.
WRAPPERS = {"ota_gm": "ota_gm.sp", "ota_int": "ota_int.sp"}
BREAK = "lbrk cmo cmx 1e-12\nvbrk cmx cmi dc 0 ac 0\nibrk 0 cmi dc 0 ac 0\n"
OPEN_HENRY = 1e3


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


# transconductors driving each node, by instance in denflf
NODES = {
    "bp1": ["xb1.xia", "xb1.xd", "xgin", "xgf2", "xgf3"],
    "lp1": ["xb1.xib"],
    "bp2": ["xb2.xia", "xb2.xd", "xgc2"],
    "bp3": ["xb3.xia", "xb3.xd", "xgc3"],
    "out": ["xgs1", "xgs2", "xgs3", "xg0"],
}
# second review, case 4: every OTA on a resonator node belongs to a group
FAMILIES = {
    "integrator": ["xb1.xia", "xb1.xib"],
    "damping": ["xb1.xd", "xb2.xd", "xb3.xd"],
    "input": ["xgin", "xgc2", "xgc3"],
    "feedback": ["xgf2", "xgf3"],
    "summing": ["xgs1", "xgs2", "xgs3", "xg0"],
}
# In test mode biquad 1 oscillates, so there is no operating point to take
# the loop gains about, and the test damping has no CMFB of its own. On bp1
# test mode leaves the integrator and the damping OTA as the node's only
# loops (g_in, g_f2 and g_f3 are off), which is the "alone" case below: the
# other loops on the node are held still by opening their breaks.
ALONE = {"xb1.xia", "xb1.xd"}


def node_of(instance):
    return next(node for node, drivers in NODES.items() if instance in drivers)


def case_control(instance, case, data):
    """Break one loop; for the loop alone, hold the node's other loops still."""
    lines = []
    others = [other for other in NODES[node_of(instance)] if other != instance]
    if case == "alone":
        lines += [f"alter @l.xdut.{other}.lbrk[inductance] = {OPEN_HENRY}" for other in others]
    here = f"xdut.{instance}"
    lines += [
        f"alter @v.{here}.vbrk[acmag] = 1",
        "ac dec 20 1e4 1e10",
        f"wrdata {data}.v v({here}.cmx) v({here}.cmi)",
        f"alter @v.{here}.vbrk[acmag] = 0",
        f"alter @i.{here}.ibrk[acmag] = 1",
        "ac dec 20 1e4 1e10",
        f"wrdata {data}.i v.{here}.vbrk#branch",
        f"alter @i.{here}.ibrk[acmag] = 0",
    ]
    if case == "alone":
        lines += [f"alter @l.xdut.{other}.lbrk[inductance] = 1e-12" for other in others]
    return lines


def loop_gain(data):
    """Middlebrook's loop gain from the voltage and the current injection."""
    freq, (returned, forward) = measure.read_ac(f"{data}.v", vectors=2)
    freq_i, (through,) = measure.read_ac(f"{data}.i", vectors=1)
    if not (len(freq_i) == len(freq) and all(freq_i == freq)):
        raise bench.BenchError(f"{data}: the two injections have different frequency points")
    return freq, measure.middlebrook(returned, forward, through)


def cmfb():
    context = bench.Context()
    code, _ = bench.trim_search(context)
    margins = {}
    cases, control = [], []
    for family, instances in FAMILIES.items():
        for instance in instances:
            for case in ["combined"] + ["alone"] * (instance in ALONE):
                name = f"{family}_{instance.replace('.', '_')}_{case}"
                data = context.folder / name
                cases.append((family, name, data))
                control += case_control(instance, case, data)
    bench.run(context, "cmfb", context.header, bench.fixture(code, source="idle"), "\n".join(control),
              minutes=120, prelude=probed_wrappers())
    for family, name, data in cases:
        freq, gain = loop_gain(data)
        # a loop held below unity by the node's other loops has no crossing
        if abs(gain).max() < 1:
            print(f"note: {name} stays below unity gain ({20 * math.log10(abs(gain).max()):.1f} dB peak)")
            continue
        margins[name] = (family, measure.phase_margin_deg(freq, gain))

    values = {"trim_code": code}
    values |= {f"{name}_pm_deg": margin for name, (_, margin) in margins.items()}
    for family in FAMILIES:
        values[f"{family}_pm_deg"] = measure.worst([m for f, m in margins.values() if f == family], "min")
    bench.report(values)


if __name__ == "__main__":
    bench.main(cmfb)
