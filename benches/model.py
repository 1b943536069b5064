# ==============================================================================
# model.py : behavioural model against the transistors at one corner
# ==============================================================================

import copy
import re
import sys

import family
import filter as bench
import integrator
import measure
# trim imports this module in turn, so its names are used inside functions only
import trim

sys.path.insert(0, str(bench.ROOT / "model"))
import parameters as p  # noqa: E402
import run_model  # noqa: E402

F0 = bench.F_CENTRE

OTA_GM = re.compile(r"(?m)^(x\w+) (\S+) (\S+) (\S+) (\S+) \S+ .*\bota_gm k=([0-9.]+)(?: x=([0-9.]+))?\s*$")
SLICER = re.compile(r"(?m)^(x\w+) (\S+) (\S+) \S+ \S+ \S+ \S+ \S+ slicer\s*$")
TEST_DAMPING = re.compile(r"(?m)^\.subckt biquad .*\bkt=([0-9.]+)")
BP_PAIR = re.compile(r"v([123])[pn]")
BIQUADS = (1, 2, 3)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def part(context, name, header):
    """Context of its own subfolder and header, so that deck names never clash."""
    found = copy.copy(context)
    found.folder = context.folder / name
    found.folder.mkdir(exist_ok=True)
    found.header = header
    return found


# ------------------------------------------------------------------------------
# Loads on the BP pairs
# ------------------------------------------------------------------------------

def pair_index(nodes):
    """Biquad whose BP pair two nodes are, else None."""
    found = [BP_PAIR.fullmatch(node) for node in nodes]
    if not all(found) or found[0][1] != found[1][1] or nodes[0] == nodes[1]:
        return None
    return int(found[0][1])


def bp_members():
    """Every pin group of the top level that lands on a BP pair.

    Returns (instance, kind, biquad, nodes, options), kind being "output",
    "input" or "slicer", and options the OTA's k and x as placed. The damping and test damping inside each biquad are not in
    the top level and are added by bp_loads.
    """
    top = (bench.ROOT / "circuits" / "denflf.sp").read_text()
    found = []
    for name, outp, outn, inp, inn, k, x in OTA_GM.findall(top):
        options = family.ota_gm_options(float(k), float(x) if x else None)
        for kind, nodes in (("output", (outp, outn)), ("input", (inp, inn))):
            index = pair_index(nodes)
            if index is not None:
                found.append((name, kind, index, nodes, options))
    for name, inp, inn in SLICER.findall(top):
        index = pair_index((inp, inn))
        if index is not None:
            found.append((name, "slicer", index, (inp, inn), None))
    for index in BIQUADS:
        kinds = {kind for _, kind, member_index, _, _ in found if member_index == index}
        if not {"input", "slicer"} <= kinds:
            raise bench.BenchError(f"circuits/denflf.sp puts no transconductor input or slicer on BP{index}")
    return found


def bp_loads(context, code):
    """Capacitance and conductance on each BP pair besides its integrators and capacitors.

    Every pin that meets the pair in the filter is placed on a driven copy
    of it, with the pins' other ends held at a buffered vcm. The damping OTA
    takes a copy for its output and one for its input, so that its own Gm,
    which the model carries, stays out of the figure.
    """
    placed = family.netlist_ratios()
    found = TEST_DAMPING.search((bench.ROOT / "circuits" / "biquad.sp").read_text())
    if found is None:
        raise bench.BenchError("no kt on the biquad subcircuit line in circuits/biquad.sp")
    kt = float(found[1])
    bias = "vdd vdd 0 vbp vbpc vbn vbnc vcm"

    lines = bench.bias_lines(code, ("ota_int", "ota_osc", "slicer", "bias", "servo"))
    lines.append("evcm vcmx 0 vcm 0 1")
    outputs = {index: ["xd"] for index in BIQUADS}
    for index in BIQUADS:
        p_node, n_node = f"b{index}p", f"b{index}n"
        lines += [
            f"vb{index}p {p_node} vcmx dc 0 ac 0.5",
            f"vb{index}n {n_node} vcmx dc 0 ac -0.5",
            f"xd{index}o {p_node} {n_node} vcmx vcmx {bias} ota_gm k={placed['xd']}",
            f"xd{index}i vcmx vcmx {n_node} {p_node} {bias} ota_gm k={placed['xd']}",
            f"xt{index} {p_node} {n_node} {p_node} {n_node} 0 vdd 0 vbp vbpc vbn vbnc vcm ota_osc k={kt}",
        ]
    for name, kind, index, nodes, options in bp_members():
        pins = " ".join(f"b{index}{node[-1]}" for node in nodes)
        if kind == "output":
            lines.append(f"{name}o {pins} vcmx vcmx {bias} ota_gm {options}")
            outputs[index].append(name)
        elif kind == "input":
            lines.append(f"{name}i vcmx vcmx {pins} {bias} ota_gm {options}")
        else:
            lines.append(f"{name} {pins} 0 0 {name}_out vdd 0 slicer")

    data = context.folder / "bp_loads.txt"
    sources = [f"vb{index}{side}" for index in BIQUADS for side in "pn"]
    control = "\n".join([
        "save " + " ".join(f"{source}#branch" for source in sources),
        "ac lin 9 1.8e6 2.2e6",
        f"wrdata {data} " + " ".join(f"i({source})" for source in sources),
    ])
    bench.run(context, "bp_loads", context.header, "\n".join(lines) + "\n", control)

    # a source's branch current flows out of the node into its + pin
    freq, currents = measure.read_ac(data, vectors=len(sources))
    loads = {}
    for index in BIQUADS:
        capacitance, conductance = p.node_load(freq, -currents[2 * index - 2], -currents[2 * index - 1], F0)
        loads[index] = (capacitance, conductance, outputs[index])
    return loads


# ------------------------------------------------------------------------------
# Block figures and the parameter set
# ------------------------------------------------------------------------------

def blocks(context, code):
    """Integrator, family and BP-load figures at one code under the context's header."""
    found = {"family": family.figures(context, code)}
    found["f_unity"] = integrator.unity_frequency(context, f"unity_code{code}", context.header, code)
    found["integrator"] = integrator.small_signal(context, code)
    found["loads"] = bp_loads(context, code)
    return found


def parameter_set(figures):
    """Model parameters from the block figures at one code.

    The unit Gm is the family deck's reference integrator at that code, so
    the node capacitance comes from a Gm and a unity frequency taken under
    the same conditions. The model gives every output on a BP pair its own
    share of the integrators' loss, which the measured conductance already
    holds, so that share is taken off.
    """
    gu = 1e-6 * measure._positive(figures["family"].get("unit_gm_uav"), "unit Gm")
    values = p.model_parameters(gu, figures["integrator"], figures["family"])
    values |= {
        "cint": p.node_capacitance(gu, figures["f_unity"], run_model.CCM),
        "ccm": run_model.CCM,
        "ckick": run_model.CKICK,
    }
    for index, (capacitance, conductance, outputs) in figures["loads"].items():
        modelled = sum(p.model_gm(values, member) for member in outputs) / values["gain"]
        values[f"cx{index}"] = capacitance
        values[f"gx{index}"] = conductance - modelled
    return values


def model_figures(values, folder):
    return run_model.figures(run_model.simulate(values, folder))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def comparison(model, transistors):
    """Model figures beside the transistors', and the fc error of the row."""
    for side, found in (("model", model), ("transistor", transistors)):
        missing = [name for name in run_model.COMPARED if name not in found]
        if missing:
            raise measure.MeasureError(f"the {side} response gave no {', '.join(missing)}")
    values = {"fc_error_pct": 100 * (model["fc_mhz"] - transistors["fc_mhz"]) / transistors["fc_mhz"]}
    for name in run_model.COMPARED:
        values[f"model_{name}"] = model[name]
        values[f"transistor_{name}"] = transistors[name]
    return values


def q0_extremes(biquads):
    """Lowest and highest Q0 of the model's biquads, each taken alone."""
    missing = [f"biquad_q0_{index}" for index in BIQUADS if f"biquad_q0_{index}" not in biquads]
    if missing:
        raise measure.MeasureError(f"the model's biquads gave no {', '.join(missing)}")
    q0 = [biquads[f"biquad_q0_{index}"] for index in BIQUADS]
    return {"q0_min": measure.worst(q0, "min"), "q0_max": measure.worst(q0, "max")}


def model_bench():
    context = bench.Context()
    code = bench.forced_code()
    values = {"trim_code": code}
    reference = None
    if code is None:
        code, values, reference = trim.search(context)

    # at tt the trim conditions are the corner's, so code 16 is measured once
    if reference is not None and reference[0] == context.header and code == trim.REFERENCE_CODE:
        figures = reference[1]
    else:
        figures = blocks(part(context, "corner", context.header), code)
    parameters = parameter_set(figures)
    model = model_figures(parameters, context.folder / "model")

    response = bench.ac_response(context, "ac_trimmed", context.header, code, 0.3e6, 6e6)
    transistors = run_model.figures(response)

    values |= comparison(model, transistors)
    biquads = run_model.biquads(parameters, context.folder / "model")
    values |= biquads | q0_extremes(biquads)
    values |= {
        "integrator_gain_db": figures["integrator"]["dc_gain_db"],
        "integrator_phase_error_mrad": figures["integrator"]["phase_error_mrad"],
        "unit_gm_uav": 1e6 * parameters["gu"],
        "cint_pf": 1e12 * parameters["cint"],
    }
    for index in BIQUADS:
        values[f"cx{index}_ff"] = 1e15 * parameters[f"cx{index}"]
        values[f"gx{index}_us"] = 1e6 * parameters[f"gx{index}"]
    bench.report(values)


if __name__ == "__main__":
    bench.main(model_bench)
