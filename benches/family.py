# ==============================================================================
# family.py : Gm ratio and excess phase of every small transconductor
# ==============================================================================

import re
import sys

import filter as bench
import measure

sys.path.insert(0, str(bench.ROOT / "design"))
import flf  # noqa: E402

F0 = bench.F_CENTRE
CODE = 16

# instance, family and its name in the synthesis. The damping OTA is sized on
# the ac bench for Q0 (kd in biquad.sp), which the Q0 figures judge, so its Gm
# is read against kd and kept out of the Gm row.
MEMBERS = [
    ("xd", "damping", None),
    ("xgin", "input", "input g_in"),
    ("xgc2", "input", "coupling g_c2"),
    ("xgc3", "input", "coupling g_c3"),
    ("xgf2", "feedback", "feedback g_f2"),
    ("xgf3", "feedback", "feedback g_f3"),
    ("xgs1", "summing", "summing g_s1"),
    ("xgs2", "summing", "summing g_s2"),
    ("xgs3", "summing", "summing g_s3"),
    ("xg0", "summing", "load g_0"),
]


def netlist_ratios():
    """k of every member as placed in denflf.sp, and kd of biquad.sp."""
    return {name: k for name, (k, _) in netlist_members().items()}


def netlist_members():
    """k and degeneration x (None where ota_gm's own) of every member, kd of biquad.sp."""
    found = {}
    top = (bench.ROOT / "circuits" / "denflf.sp").read_text()
    for name, _, _ in MEMBERS[1:]:
        match = re.search(rf"(?m)^{name} .* ota_gm k=([0-9.]+)(?: x=([0-9.]+))?\s*$", top)
        if match is None:
            raise bench.BenchError(f"no ota_gm instance {name} with a numeric k in circuits/denflf.sp")
        found[name] = (float(match[1]), None if match[2] is None else float(match[2]))
    match = re.search(r"(?m)^\.subckt biquad .*\bkd=([0-9.]+)", (bench.ROOT / "circuits" / "biquad.sp").read_text())
    if match is None:
        raise bench.BenchError("no kd on the biquad subcircuit line in circuits/biquad.sp")
    found["xd"] = (float(match[1]), None)
    return found


def ota_gm_options(k, x):
    return f"k={k}" if x is None else f"k={k} x={x}"


def design_ratios(placed):
    """Each member's Gm over the integrator's, from the synthesis."""
    gm = dict(flf.transconductances(flf.synthesize()))
    return {name: (placed[name] if synthesis is None else abs(gm[synthesis]) / gm["integrator"])
            for name, _, synthesis in MEMBERS}


# Every output is held at a buffered copy of vcm by a 0 V source that reads
# its short-circuit current; tied to vcm itself they would load the VCM
# replica with the OTAs' common-mode currents. The reference is the
# integrator, whose Gm every ratio is designed against.
def fixture(code, placed, degeneration=None):
    lines = bench.bias_lines(code, ('ota_int', 'bias', 'servo'))
    lines += [
        "vip inp vcm dc 0 ac 0.5",
        "vin inn vcm dc 0 ac -0.5",
        "evcm vcmx 0 vcm 0 1",
        "xunit ounitp ounitn inp inn vdd 0 vbp vbpc vbn vref vcm ota_int",
        "vunitp ounitp vcmx 0",
        "vunitn ounitn vcmx 0",
    ]
    for name, _, _ in MEMBERS:
        lines += [
            f"{name} o{name}p o{name}n inp inn vdd vdd 0 vbp vbpc vbn vbnc vcm ota_gm "
            + ota_gm_options(placed[name], (degeneration or {}).get(name)),
            f"v{name}p o{name}p vcmx 0",
            f"v{name}n o{name}n vcmx 0",
        ]
    return "\n".join(lines) + "\n"


def figures(context, code, name="family"):
    """Every member's Gm ratio and lag at a code, with the reference's own Gm at f0."""
    data = context.folder / f"{name}.txt"
    currents = ["i(vunitp)"] + [f"i(v{member[0]}p)" for member in MEMBERS]
    control = "\n".join([
        "save " + " ".join(f"v{name}p#branch" for name in ["unit"] + [member[0] for member in MEMBERS]),
        "ac dec 20 1e4 4e6",
        f"wrdata {data} " + " ".join(currents),
    ])
    members = netlist_members()
    placed = {member: k for member, (k, _) in members.items()}
    degeneration = {member: x for member, (_, x) in members.items()}
    bench.run(context, name, context.header, fixture(code, placed, degeneration), control)
    freq, vectors = measure.read_ac(data, vectors=len(currents))
    reference, members = vectors[0], vectors[1:]

    values = {"code": code, "unit_gm_uav": 1e6 * measure.magnitude_at(freq, reference, F0)}
    design = design_ratios(placed)
    errors, lags = {}, {}
    for (name, group, synthesis), current in zip(MEMBERS, members):
        ratio, lag = measure.transconductor_figures(freq, current, reference, design[name], F0)
        values[f"{name[1:]}_gm_ratio"] = ratio
        values[f"{name[1:]}_lag_mrad"] = lag
        lags.setdefault(group, []).append(lag)
        if synthesis is not None:
            errors.setdefault(group, []).append(abs(ratio - 1) * 100)
    for group in lags:
        values[f"{group}_lag_mrad"] = measure.worst(lags[group], "max")
    for group in errors:
        values[f"{group}_gm_error_pct"] = measure.worst(errors[group], "max")
    values["family_gm_error_max_pct"] = measure.worst([values[f"{group}_gm_error_pct"] for group in errors], "max")
    values["family_lag_max_mrad"] = measure.worst([values[f"{group}_lag_mrad"] for group in lags], "max")
    return values


def family():
    context = bench.Context()
    code = bench.forced_code()
    bench.report(figures(context, CODE if code is None else code))


if __name__ == "__main__":
    bench.main(family)
