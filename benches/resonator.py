# ==============================================================================
# resonator.py : Q0 of one biquad alone at its trimmed code
# ==============================================================================

import math

import filter as bench
import measure

# The biquad is driven like biquad 1 in the filter: the mixer source through
# 1 kOhm per side into a g_in transconductor on the resonator node.
DRIVER_K = 0.09304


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


def trim_search(context):
    """Bisect the biquad's own f0 at 27 C and 1.2 V; f0 rises with the code.

    The search runs on the schematic biquad in place of the netlist under
    test. On the extracted biquad each sweep takes several minutes, and Q0,
    the figure judged here, moves little from one code to the next.
    """
    header = context.at_trim_conditions()
    schematic = bench.ROOT / "circuits" / "biquad.sp"
    tried = {}

    def f0_of(code):
        if code not in tried:
            # 100 points a decade: the parabola through the top three places
            # the peak well inside the 1.5% code step
            tried[code] = response(context, f"trim_code{code}", header, code, "dec 100 1.0e6 4.0e6",
                                   netlist=schematic)[0]
        return tried[code]

    low, high = 0, 2 ** bench.TRIM_BITS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if f0_of(middle) < bench.F_CENTRE:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(math.log(f0_of(code) / bench.F_CENTRE)))


def resonator():
    context = bench.Context()
    code = bench.forced_code()
    centre = bench.F_CENTRE
    if code is None:
        code = trim_search(context)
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
    bench.report({"trim_code": code, "f0_mhz": f0 / 1e6, "q0": q0})


if __name__ == "__main__":
    bench.main(resonator)
