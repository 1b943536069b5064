# ==============================================================================
# cmfb.py : common-mode loop phase margins of every transconductor
# ==============================================================================

import math
import re

import filter as bench
import measure

# The wrappers of the cells again, each with a 0 V source between the CMFB
# amplifier and the sinks it drives (the break), a current source into the
# sinks' side, and a source in series with its enable. ngspice keeps the first
# definition, so these stand in for the cells' own wrappers while the
# transistors still come from the cells. The loop gain is Middlebrook's
# general one from a voltage and a current injection, because the sinks'
# gate capacitance is not a high impedance at the crossover.
PROBED = """\
.subckt ota_gm outp outn inp inn on vdd vss vbp vbpc vbn vbnc vcm k=1
von on onc dc 0
vbrk cmo cmi dc 0 ac 0
ibrk 0 cmi dc 0 ac 0
xcore outp outn inp inn sp sn cmo cmi onc vdd vss vbp vbpc vbn vbnc vcm ota_fc k={k}
xrs sp sn vss ota_rs k={k}
.ends ota_gm
"""

# Transconductors driving each node, by instance in denflf. The test damping
# (xb*.xt) has no common-mode loop of its own: its pair's drains sit on the
# resonator nodes, whose common mode the other loops hold.
NODES = {
    "bp1": ["xb1.xia.xgm", "xb1.xd", "xgin", "xgf2", "xgf3"],
    "lp1": ["xb1.xib.xgm"],
    "bp2": ["xb2.xia.xgm", "xb2.xd", "xgc2"],
    "bp3": ["xb3.xia.xgm", "xb3.xd", "xgc3"],
    "out": ["xgs1", "xgs2", "xgs3", "xg0"],
}
FAMILIES = {
    "integrator": ["xb1.xia.xgm", "xb1.xib.xgm"],
    "damping": ["xb1.xd"],
    "input": ["xgin", "xgc2", "xgc3"],
    "feedback": ["xgf2", "xgf3"],
    "summing": ["xgs1", "xgs2", "xgs3", "xg0"],
}
OFF_IN_TEST = {"xgin", "xgf2", "xgf3", "xgc2"}


def node_of(instance):
    return next(node for node, drivers in NODES.items() if instance in drivers)


def active(instance, mode):
    return mode == "normal" or instance not in OFF_IN_TEST


def case_control(instance, case, mode, vdd, data):
    """Break one loop; for the loop alone, turn off the node's other drivers."""
    lines = []
    others = [other for other in NODES[node_of(instance)] if other != instance and active(other, mode)]
    # von in series with the enable: on - vdd is 0 V, so the driver is off
    if case == "alone":
        lines += [f"alter @v.xdut.{other}.von[dc] = {vdd}" for other in others]
    here = f"xdut.{instance}"
    lines += [
        f"alter @v.{here}.vbrk[acmag] = 1",
        "ac dec 20 1e4 1e10",
        f"wrdata {data}.v v({here}.cmo) v({here}.cmi)",
        f"alter @v.{here}.vbrk[acmag] = 0",
        f"alter @i.{here}.ibrk[acmag] = 1",
        "ac dec 20 1e4 1e10",
        f"wrdata {data}.i v.{here}.vbrk#branch",
        f"alter @i.{here}.ibrk[acmag] = 0",
    ]
    if case == "alone":
        lines += [f"alter @v.xdut.{other}.von[dc] = 0" for other in others]
    return lines


def loop_gain(data):
    """Middlebrook's loop gain from the voltage and the current injection."""
    freq, (returned, forward) = measure.read_ac(f"{data}.v", vectors=2)
    freq_i, (through,) = measure.read_ac(f"{data}.i", vectors=1)
    if len(freq_i) != len(freq):
        raise bench.BenchError(f"{data}: the two injections have different frequency points")
    voltage = -returned / forward
    current = through / (1 + through)
    return freq, (voltage * current - 1) / (voltage + current + 2)


def cmfb():
    context = bench.Context()
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", context.header)[1])
    margins = {}
    for mode in ("normal", "test"):
        cases, control = [], []
        for family, instances in FAMILIES.items():
            for instance in instances:
                if not active(instance, mode):
                    continue
                # a sole driver has no other loop on its node
                kinds = ["combined"] + ["alone"] * (len(NODES[node_of(instance)]) > 1)
                for case in kinds:
                    name = f"{family}_{instance.replace('.', '_')}_{case}_{mode}"
                    data = context.folder / name
                    cases.append((family, name, data))
                    control += case_control(instance, case, mode, vdd, data)
        osc = "{vdd}" if mode == "test" else "0"
        bench.run(context, f"cmfb_{mode}", context.header, bench.fixture(16, source="idle", osc=osc),
                  "\n".join(control), prelude=PROBED)
        for family, name, data in cases:
            freq, gain = loop_gain(data)
            # a loop held below unity by the node's other loops has no crossing
            if abs(gain).max() < 1:
                print(f"note: {name} stays below unity gain ({20 * math.log10(abs(gain).max()):.1f} dB peak)")
                continue
            margins[name] = (family, measure.phase_margin_deg(freq, gain))

    values = {f"{name}_pm_deg": margin for name, (_, margin) in margins.items()}
    for family in FAMILIES:
        values[f"{family}_pm_deg"] = measure.worst([m for f, m in margins.values() if f == family], "min")
    bench.report(values)


if __name__ == "__main__":
    bench.main(cmfb)
