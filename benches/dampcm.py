# ==============================================================================
# dampcm.py : common-mode loop of the damping OTA in its biquad
# ==============================================================================

import math
import re

import filter as bench
import measure
import trim

# The loop is broken in xd alone, with every other loop of the biquad closed.
# It stays under unity at every frequency, because xia holds bp, so its
# margin is a gain margin. Holding xia's gates still does not give a loop of
# xd alone: bp then sees positive feedback through the two integrators'
# tails (bp moves lp through xib's input, and lp moves bp through xia's).
SWEEP = "dec 20 10 1e10"
DAMPING = "xd"
# a 0 V source for the voltage injection and a current source for the current
# injection, behind a 1 pH line
BREAK = "lbrk cmo cmx 1e-12\nvbrk cmx cmi dc 0 ac 0\nibrk 0 cmi dc 0 ac 0\n"


def damping_cell(biquad_text):
    """Name of the subcircuit that the biquad's damping OTA instantiates."""
    body = re.search(r"(?ms)^\.subckt biquad .*?^\.ends biquad", biquad_text)
    line = body and re.search(rf"(?m)^{DAMPING}\s.*$", body[0])
    if not line:
        raise bench.BenchError(f"no {DAMPING} instance in the biquad subcircuit")
    return [word for word in line[0].split() if "=" not in word][-1]


def probed(cell):
    """The damping OTA's wrapper, from whichever file holds it, with the CMFB break."""
    for path in sorted((bench.ROOT / "circuits").glob("*.sp")):
        found = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends {cell}$", path.read_text())
        if found:
            break
    else:
        raise bench.BenchError(f"no subcircuit {cell} in circuits/")
    if " cmc cmc " not in found[0]:
        raise bench.BenchError(f"{cell} has no joined CMFB (cmc cmc) in {path.name}")
    head, rest = found[0].replace(" cmc cmc ", " cmo cmi ").split("\n", 1)
    return f"{head}\n{BREAK}{rest}\n"


def loop_gain(data):
    """Middlebrook's loop gain from the voltage and the current injection."""
    freq, (returned, forward) = measure.read_ac(f"{data}.v", vectors=2)
    freq_i, (through,) = measure.read_ac(f"{data}.i", vectors=1)
    if not (len(freq_i) == len(freq) and all(freq_i == freq)):
        raise bench.BenchError(f"{data}: the two injections have different frequency points")
    return freq, measure.middlebrook(returned, forward, through)


def fixture(code):
    lines = bench.bias_lines(code, ('bias', 'servo'))
    lines += [
        "xdut bpp bpn lpp lpn 0 0 0 vdd 0 vbp vbpc vbn vbnc vref vcm biquad",
    ]
    return "\n".join(lines) + "\n"


def control(data):
    here = f"xdut.{DAMPING}"
    return "\n".join([
        "op",
        "let cm_error_mv = 1000*((v(bpp) + v(bpn))/2 - v(vcm))",
        "print cm_error_mv",
        f"alter @v.{here}.vbrk[acmag] = 1",
        f"ac {SWEEP}",
        f"wrdata {data}.v v({here}.cmx) v({here}.cmi)",
        f"alter @v.{here}.vbrk[acmag] = 0",
        f"alter @i.{here}.ibrk[acmag] = 1",
        f"ac {SWEEP}",
        f"wrdata {data}.i v.{here}.vbrk#branch",
    ])


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise bench.BenchError(f"expected one printed {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise bench.BenchError(f"{name} = {found[0]!r} is not a finite number")
    return value


def dampcm():
    context = bench.Context()
    code, values = trim.trimmed(context)

    biquad = (bench.ROOT / "circuits" / "biquad.sp").read_text()
    data = context.folder / "damping"
    text = bench.run(context, "dampcm", context.header, fixture(code), control(data),
                     prelude=probed(damping_cell(biquad)))
    freq, gain = loop_gain(data)

    # A loop that is positive feedback at 10 Hz reads near 180 deg there and
    # has no gain margin, so only its phase is printed and the margin row
    # then has no value.
    values |= {
        "damping_cm_dc_phase_deg": math.degrees(measure.phase_at(freq, gain, freq[0])),
        "damping_cm_dc_gain_db": measure.gain_at_db(freq, gain, freq[0]),
        "damping_cm_error_mv": printed(text, "cm_error_mv"),
    }
    if abs(values["damping_cm_dc_phase_deg"]) <= 90:
        values["damping_cm_gain_margin_db"] = measure.gain_margin_db(freq, gain)
    else:
        print("note: the damping CM loop is not negative feedback at the lowest frequency")
    bench.report(values)


if __name__ == "__main__":
    bench.main(dampcm)
