#!/usr/bin/env python3
# ==============================================================================
# run_model.py : AC response of the behavioural filter model
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import parameters as p
from parameters import MeasureError

sys.path.insert(0, str(p.ROOT / "benches"))
import ac  # noqa: E402
import measure  # noqa: E402

OSDI  = p.ROOT / "build" / "model" / "gm_ota.osdi"
DECK  = p.ROOT / "model" / "denflf_model.sp"

# grounded and start capacitors of biquad.sp
CCM   = p.cap_cmim(36.5, 36.5)
CKICK = p.cap_cmim(20, 20)


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def bench_text(folders, bench, corner):
    """Printed figures and run folder of a bench in the first folder that holds it."""
    for folder in folders:
        for log in ("command.log", "run.log"):
            path = Path(folder) / "spec" / bench / corner / log
            if path.is_file():
                return path.read_text(), path.parent
    raise MeasureError(f"no {bench} output at {corner} in {', '.join(map(str, folders))}")


def parameter_set(blocks, code, corner="tt"):
    """Model parameters at a code from the integrator, family and unitgm benches."""
    text, _ = bench_text(blocks, "unitgm", corner)
    unitgm = p.read_figures(text, ["gm_code0_uav", "gm_code16_uav", "gm_code31_uav"])
    text, folder = bench_text(blocks, "integrator", corner)
    integrator = p.read_figures(text, ["trim_code", "dc_gain_db", "phase_error_mrad", "gm_100mv_ratio"])
    text, _ = bench_text(blocks, "family", corner)
    figures = p.read_figures(text)

    # node capacitance from the integrator's own trimmed unity frequency
    own_code = int(integrator["trim_code"])
    freq, (h,) = measure.read_ac(folder / f"trim_code{own_code}.txt", vectors=1)
    cint = p.node_capacitance(p.unit_gm(unitgm, own_code), p.unity_frequency(freq, h), CCM)

    values = p.model_parameters(p.unit_gm(unitgm, code), integrator, figures)
    values["vlim"] = p.limit_voltage(integrator["gm_100mv_ratio"], 0.1)
    return values | {"cint": cint, "ccm": CCM, "ckick": CKICK}


def overrides(items, values):
    for item in items:
        name, _, text = item.partition("=")
        if name not in values:
            raise MeasureError(f"{name!r} is not a model parameter ({', '.join(values)})")
        values[name] = p.measure._number(text, name)
    return values


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run_deck(folder, name, body, control):
    """Run one deck on the compiled model in its own folder; any ngspice error is fatal."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run make model")
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    (folder / f"{name}.sp").write_text(f"* denflf {name.replace('_', ' ')}\n.include \"{DECK}\"\n{body}"
                                       f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=300)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran longer than 5 minutes on {folder}/{name}.sp") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on the model ({errors[:2] or done.returncode}); see {folder}/{name}.log")


def instance(values, names=None):
    return " ".join(f"{name}={value:.9g}" for name, value in values.items() if names is None or name in names)


def simulate(values, folder, start=0.3e6, stop=6e6):
    data = Path(folder).resolve() / "model_ac.txt"
    body = f"""vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
cload outp outn 2p
xdut inp inn outp outn 0 denflf_model {instance(values)}
"""
    control = (f"ac dec 400 {start:g} {stop:g}\nwrdata {data} v(outp)-v(outn) v(xdut.v1p)-v(xdut.v1n) "
               "v(xdut.v2p)-v(xdut.v2n) v(xdut.v3p)-v(xdut.v3n) v(inp)-v(inn)")
    run_deck(folder, "model_ac", body, control)
    freq, (out, v1, v2, v3, pins) = measure.read_ac(data, vectors=5)
    return {"freq": freq, "out": out / pins, "v1": v1, "v2": v2, "v3": v3, "in": pins}


BIQUAD = ["gu", "gain", "vlim", "tint", "kd", "rd", "td", "cint", "ccm", "ckick"]


def biquads(values, folder):
    """f0 and Q0 of each model biquad alone, its BP pair driven by a current.

    Each carries the loads that its BP pair has in the filter (cx and gx of
    its index), so that only the couplings between the biquads are left out.
    """
    data = Path(folder).resolve() / "biquads_ac.txt"
    lines = []
    for index in (1, 2, 3):
        loads = {"cx": values.get(f"cx{index}", 0.0), "gx": values.get(f"gx{index}", 0.0)}
        lines += [
            f"ib{index}p 0 b{index}p dc 0 ac 0.5",
            f"ib{index}n 0 b{index}n dc 0 ac -0.5",
            f"xb{index} b{index}p b{index}n l{index}p l{index}n 0 0 0 model_biquad {instance(values, BIQUAD)} "
            f"{instance(loads)}",
        ]
    control = f"ac dec 2000 1e6 4e6\nwrdata {data} " + " ".join(f"v(b{index}p)-v(b{index}n)" for index in (1, 2, 3))
    run_deck(folder, "biquads_ac", "\n".join(lines) + "\n", control)
    freq, responses = measure.read_ac(data, vectors=3)
    found = {}
    for index, response in enumerate(responses, start=1):
        f0, q0 = measure.resonance(freq, response)
        found[f"biquad_f0_{index}_mhz"] = f0 / 1e6
        found[f"biquad_q0_{index}"] = q0
    return found


def figures(response):
    freq, out = response["freq"], response["out"]
    fc = measure.centre_frequency(freq, out)
    found = {
        "fc_mhz": fc / 1e6,
        "ripple_db": measure.ripple_db(freq, out, fc),
        "atten_0p6_db": measure.attenuation_db(freq, out),
        "gain_db": measure.passband_peak_db(freq, out),
    }
    return found | ac.resonators(response)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COMPARED = ["fc_mhz", "ripple_db", "atten_0p6_db", "gain_db", "q0_1", "q0_2", "q0_3",
            "f0_1_mhz", "f0_2_mhz", "f0_3_mhz"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="AC response of the behavioural model against the transistors")
    parser.add_argument("--blocks", required=True, nargs="+",
                        help="signoff output folders of the integrator, family and unitgm benches")
    parser.add_argument("--transistors", help="signoff output folder of the ac bench, for its code and figures")
    parser.add_argument("--code", type=int, help="trim code, else the ac bench's")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="override a parameter")
    parser.add_argument("--out", default=str(p.ROOT / "build" / "model" / "run"))
    args = parser.parse_args(argv)

    try:
        transistors = None
        if args.transistors:
            text, _ = bench_text([args.transistors], "ac", args.corner)
            transistors = p.read_figures(text, ["trim_code"] + COMPARED)
        code = args.code if args.code is not None else (int(transistors["trim_code"]) if transistors else None)
        if code is None:
            raise MeasureError("give --code or --transistors")

        values = overrides(args.set, parameter_set(args.blocks, code, args.corner))
        model = figures(simulate(values, args.out))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    for name in COMPARED:
        print(f"model_{name} = {model[name]:.6g}")
    if transistors:
        for name in COMPARED:
            print(f"transistor_{name} = {transistors[name]:.6g}")
        error = 100 * (model["fc_mhz"] - transistors["fc_mhz"]) / transistors["fc_mhz"]
        print(f"model_fc_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
