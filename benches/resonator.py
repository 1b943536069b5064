# ==============================================================================
# resonator.py : Q0 of one biquad alone at its trimmed code
# ==============================================================================

import filter as bench
import measure
import trim

# The biquad is driven like biquad 1 in the filter: the mixer source through
# 1 kOhm per side into a g_in transconductor on the resonator node.
DRIVER_K = 0.09304

# The trim search runs on the whole filter's schematic in place of the
# netlist under test, which holds the extracted biquad alone.
SCHEMATIC = bench.ROOT / "circuits" / "denflf.sp"


def fixture(code):
    lines = bench.bias_lines(code, ('bias', 'servo', 'ota_gm'))
    lines += [
        "vsp sp 0 dc 0.40 ac 0.5",
        "vsn sn 0 dc 0.40 ac -0.5",
        "rsp sp inp 1k",
        "rsn sn inn 1k",
        f"xdrv bpp bpn inp inn vdd vdd 0 vbp vbpc vbn vbnc vcm ota_gm k={DRIVER_K}",
        "xdut bpp bpn lpp lpn 0 0 0 vdd 0 vbp vbpc vbn vbnc vref vcm biquad",
    ]
    return "\n".join(lines) + "\n"


def response(context, name, header, code, sweep, netlist=None):
    data = context.folder / f"{name}.txt"
    control = "\n".join([
        "save bpp bpn inp inn",
        f"ac {sweep}",
        f"wrdata {data} v(bpp)-v(bpn) v(inp)-v(inn)",
    ])
    bench.run(context, name, header, fixture(code), control, netlist=netlist)
    freq, (bp, pins) = measure.read_ac(data, vectors=2)
    return measure.resonance(freq, bp / pins)


def resonator():
    context = bench.Context()
    code = bench.forced_code()
    centre = bench.F_CENTRE
    values = {"trim_code": code}
    if code is None:
        code, values, _ = trim.search(context, netlist=SCHEMATIC)
    else:
        # a forced code of the crossing runs puts f0 up to 25% off the
        # target, so the window is centred on the schematic's f0 there
        centre = response(context, "centre", context.header, code, "dec 100 1.0e6 4.0e6",
                          netlist=bench.ROOT / "circuits" / "biquad.sp")[0]
    # On the extracted biquad an AC point costs seconds, so the Q sweep is
    # linear over +-10% of the centre: 0.125% steps put about 50 points
    # inside the 6.4% bandwidth of Q0 = 15.7.
    f0, q0 = response(context, "resonance", context.header, code,
                      f"lin 161 {0.9 * centre:.6g} {1.1 * centre:.6g}")
    bench.report(values | {"f0_mhz": f0 / 1e6, "q0": q0})


if __name__ == "__main__":
    bench.main(resonator)
