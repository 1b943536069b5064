# ==============================================================================
# integrator.py : integrator gain, phase error, headroom and compression
# ==============================================================================

import math
import re

import filter as bench
import measure
import trim

F0 = bench.F_CENTRE

# The integrator drives its own 28.5 pF (two arrays as in the biquad, with the
# 2 pF common-mode capacitors) and the next integrator's input; its inputs sit
# at vcm.
LOAD = """\
xc1 outp outn cap_cmim w=48.7u l=48.7u
xc2 outp outn cap_cmim w=48.7u l=48.7u
xc3 outp outn cap_cmim w=48.7u l=48.7u
xc4 outp outn cap_cmim w=48.7u l=48.7u
xc5 outn outp cap_cmim w=48.7u l=48.7u
xc6 outn outp cap_cmim w=48.7u l=48.7u
xc7 outn outp cap_cmim w=48.7u l=48.7u
xc8 outn outp cap_cmim w=48.7u l=48.7u
xg1 outp 0 cap_cmim w=36.5u l=36.5u
xg2 outn 0 cap_cmim w=36.5u l=36.5u
xnext nxp nxn outp outn vdd 0 vbp vbpc vbn vref vcm ota_int
xcn1 nxp nxn cap_cmim w=48.7u l=48.7u
"""

NODES = {
    "vcm_v": "v(vcm)",
    "out_cm_v": "(v(outp)+v(outn))/2",
    "fold_v": "v(xdut.xcore.foldp)",
    "tail_vsd_v": "v(vdd)-v(xdut.sp)",
    "top_vsd_v": "v(vdd)-v(xdut.xcore.topp)",
    "ncas_vds_v": "v(outp)-v(xdut.xcore.foldp)",
}
DEVICES = {
    "tail": ("xtp", "p"), "sink": ("xsfp", "n"), "ncas": ("xncp", "n"), "top": ("xopp", "p"), "pcas": ("xocp", "p"),
}


def fixture(code, drive):
    lines = bench.bias_lines(code, ('ota_int', 'bias', 'servo'))
    lines += [
        drive,
        "xdut outp outn inp inn vdd 0 vbp vbpc vbn vref vcm ota_int",
    ]
    return "\n".join(lines) + "\n"


AC_DRIVE = "vip inp vcm dc 0 ac 0.5\nvin inn vcm dc 0 ac -0.5\n" + LOAD
# Outputs held at a buffered copy of vcm by 0 V sources, which read the output
# current; tied to vcm itself they would load the VCM replica with the
# OTA's common-mode current.
DC_DRIVE = ("vd d 0 0\neip inp vcm d 0 0.5\nein inn vcm d 0 -0.5\nevcm vcmx 0 vcm 0 1\n"
            "vop outp vcmx 0\nvon outn vcmx 0\n")


def unity_frequency(context, name, header, code):
    data = context.folder / f"{name}.txt"
    control = f"save outp outn\nac dec 200 0.5e6 8e6\nwrdata {data} v(outp)-v(outn)"
    bench.run(context, name, header, fixture(code, AC_DRIVE), control)
    freq, (h,) = measure.read_ac(data, vectors=1)
    below = [index for index in range(1, len(freq)) if abs(h[index]) < 1 <= abs(h[index - 1])]
    if not below:
        raise bench.BenchError(f"{name}: the integrator gain never falls through 1 in 0.5 to 8 MHz")
    index = below[0]
    x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
    y0, y1 = math.log(abs(h[index - 1])), math.log(abs(h[index]))
    return math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))


def small_signal(context, code):
    data = context.folder / "ac.txt"
    probes = [f"@n.xdut.xcore.{name}.nsg13_lv_{kind}mos[{quantity}]"
              for name, kind in DEVICES.values() for quantity in ("vds", "vdss")]
    control = "\n".join([
        "op",
        *[f"let {name} = {expression}" for name, expression in NODES.items()],
        "print " + " ".join(NODES),
        "print " + " ".join(probes),
        "save outp outn",
        "ac dec 50 1 1e8",
        f"wrdata {data} v(outp)-v(outn)",
    ])
    text = bench.run(context, "ac", context.header, fixture(code, AC_DRIVE), control)
    values = {}
    for name in NODES:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not found:
            raise bench.BenchError(f"the operating point printed no {name}")
        values[name] = float(found[1])
    for label, (name, kind) in DEVICES.items():
        found = {}
        for quantity in ("vds", "vdss"):
            match = re.search(rf"(?m)^@n\.xdut\.xcore\.{name}\.nsg13_lv_{kind}mos\[{quantity}\]\s*=\s*(\S+)", text)
            if not match:
                raise bench.BenchError(f"the operating point printed no {quantity} of {name}")
            found[quantity] = abs(float(match[1]))
        values[f"{label}_margin_mv"] = 1000 * (found["vds"] - found["vdss"])

    freq, (h,) = measure.read_ac(data, vectors=1)
    values["dc_gain_db"] = measure.gain_at_db(freq, h, 1.0)
    phase = measure.phase_at(freq, h, F0)
    values["phase_error_mrad"] = 1000 * (phase + math.pi / 2)
    return values


def large_signal(context, code):
    data = context.folder / "dc.txt"
    control = "\n".join([
        "dc vd -0.25 0.25 0.0025",
        "let iout = (vop#branch - von#branch)/2",
        f"wrdata {data} iout",
    ])
    # a DC sweep falls back to a fresh operating point wherever Newton's
    # method stalls, and a transient one there would take minutes a point
    bench.run(context, "dc", context.header, fixture(code, DC_DRIVE), control, op_by_transient=False)
    sweep, (current,) = measure.read_tran(data, vectors=1)
    ratio_100, _ = measure.describing_gain(sweep, current, 0.1, harmonics=True)
    _, hd3_80 = measure.describing_gain(sweep, current, 0.08, harmonics=True)
    ratio_50 = measure.describing_gain(sweep, current, 0.05)
    return {"gm_100mv_ratio": ratio_100, "gm_50mv_ratio": ratio_50, "hd3_80mv_pct": 100 * hd3_80}


def integrator():
    context = bench.Context()
    code, values = trim.trimmed(context)
    values |= small_signal(context, code)
    values |= large_signal(context, code)
    bench.report(values)


if __name__ == "__main__":
    bench.main(integrator)
