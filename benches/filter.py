# ==============================================================================
# filter.py : whole-filter testbench decks and the trim search
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_CENTRE = 1.9975e6
TRIM_BITS = 5

# design transconductances of the first resonator's inputs, in units of gd;
# g_in carries the resonators' level of 0.7 (NODE_LEVEL of the synthesis)
K_IN, K_F2, K_F3 = 0.9949, 1.5407, 0.5353


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run context
# ------------------------------------------------------------------------------

class Context:
    """Header, netlist and run folder that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set: run this bench through signoff") from None
        except OSError as error:
            raise BenchError(f"cannot read the header: {error}") from None
        self.netlist.read_text()
        self.runs = 0
        # set once a deck's operating point needed the 5 us ramp: the netlist
        # (one mismatch sample) stays, so later decks start on that ramp
        self.slow_ramp = False

    def at_trim_conditions(self):
        """The corner's header with 27 C and 1.2 V, as the tester trims."""
        return with_conditions(self.header, temp=27, vdd=1.2)


def with_conditions(header, temp, vdd):
    text, count_temp = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp}", header)
    text, count_vdd = re.subn(r"(?m)^\.param vdd=\S+[ \t]*$", f".param vdd={vdd}", text)
    if count_temp != 1 or count_vdd != 1:
        raise BenchError("the header holds no single .temp and .param vdd line to replace")
    return text


def forced_code():
    """Code given by DENFLF_CODE for the crossing runs, else None (trim)."""
    text = os.environ.get("DENFLF_CODE")
    if text is None:
        return None
    try:
        code = int(text)
    except ValueError:
        raise BenchError(f"DENFLF_CODE={text!r} is not a whole number") from None
    code_bits(code)
    return code


def code_bits(code):
    if not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
        raise BenchError(f"trim code {code!r} is outside 0 to {2 ** TRIM_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


# ------------------------------------------------------------------------------
# Fixture around the analog top
# ------------------------------------------------------------------------------

def fixture(code, source="ac", osc="0", clock=False):
    """Pins of denflf driven through real source impedances, 2 pF load."""
    lines = [
        f"* code {code}",
        f'.include "{ROOT}/circuits/denflf.sp"',
        "vdd vdd 0 {vdd}",
        "ven enp 0 {vdd}",
        "ren enp en 1k",
        f"vos osp 0 {osc}",
        "ros osp osc_en 1k",
    ]
    if clock:
        lines.append("vck ckp 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)")
    else:
        lines.append("vck ckp 0 0")
    lines.append("rck ckp clk_ref 50")
    for bit, level in enumerate(code_bits(code)):
        lines += [f"vt{bit} t{bit}p 0 {{vdd*{level}}}", f"rt{bit} t{bit}p trim{bit} 1k"]
    if source == "ac":
        lines += ["vsp sp 0 dc 0.40 ac 0.5", "vsn sn 0 dc 0.40 ac -0.5"]
    elif source == "tone":
        lines += ["vsp sp 0 dc 0.40 sin(0.40 0.05 2e6)", "vsn sn 0 dc 0.40 sin(0.40 -0.05 2e6)"]
    elif source == "idle":
        lines += ["vsp sp 0 0.40", "vsn sn 0 0.40"]
    else:
        raise BenchError(f"unknown source {source!r}")
    lines += [
        "rsp sp inp 1k",
        "rsn sn inn 1k",
        "cload outp outn 2p",
        "xdut inp inn outp outn en osc_en clk_ref slice trim0 trim1 trim2 trim3 trim4 vdd 0 denflf",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*|"
                    r".*could not be simulated.*|.*unable to open.*|.*too (few|many) parameters.*)$")


# Newton's method from ngspice's start values fails on the whole filter at
# every corner, and the gmin and source stepping after it fail too; they cost
# two minutes a deck and sometimes leave NaN behind, on which the transient
# fallback then fails as well. The operating point is therefore found by a
# transient alone: the supplies ramp in 2 us, as at power-up, and 25 us
# cover the slowest start of the bias and servo (5 us) several times over.
OP_BY_TRANSIENT = "optran 0 0 0 100n 25u 2u"

# Some decks (one mismatch sample at every code) stop with "timestep too
# small" on the 2 us ramp and converge on a slower one, which is then tried
# once and used for the rest of the bench's decks.
OP_BY_SLOW_TRANSIENT = "optran 0 0 0 50n 25u 5u"
OP_FAILED = re.compile(r"(?i)transient op failed")


def bias_lines(code, includes=("bias", "servo")):
    """Supply, enable, trim pins, bias and servo at a code, for the block benches."""
    lines = [f"* code {code}"] + [f'.include "{ROOT}/circuits/{cell}.sp"' for cell in includes]
    lines += ["vdd vdd 0 {vdd}", "ven enp 0 {vdd}", "ren enp en 1k"]
    for bit, level in enumerate(code_bits(code)):
        lines += [f"vt{bit} t{bit}p 0 {{vdd*{level}}}", f"rt{bit} t{bit}p trim{bit} 1k"]
    return lines + [
        "xbias  vdd 0 en vbp vbpc vbn vbnc vref vcm iref1 iref2 bias",
        "xservo vdd 0 en trim0 trim1 trim2 trim3 trim4 iref1 iref2 vbp vbpc vbn vref vcm servo",
    ]


def run(context, name, header, body, control, minutes=30, prelude="", op_by_transient=True, netlist=None):
    """Write and run one deck in the run folder; any ngspice error is fatal."""
    if not op_by_transient:
        return run_once(context, name, header, body, control, minutes, prelude, "", netlist)
    if context.slow_ramp:
        return run_once(context, f"{name}_slow", header, body, control, minutes, prelude, OP_BY_SLOW_TRANSIENT,
                        netlist)
    try:
        return run_once(context, name, header, body, control, minutes, prelude, OP_BY_TRANSIENT, netlist)
    except BenchError as error:
        if not OP_FAILED.search(str(error)):
            raise
    print(f"note: {name}: the operating point failed on a 2 us supply ramp and is retried on a 5 us one, "
          "which the bench's later decks then use")
    context.slow_ramp = True
    return run_once(context, f"{name}_slow", header, body, control, minutes, prelude, OP_BY_SLOW_TRANSIENT,
                    netlist)


def run_once(context, name, header, body, control, minutes, prelude, op_line, netlist):
    deck = context.folder / f"{name}.sp"
    log = context.folder / f"{name}.log"
    start = f"{op_line}\n" if op_line else ""
    deck.write_text(f"* {name}\n{header}{prelude}.include \"{netlist or context.netlist}\"\n{body}"
                    f".control\nset num_threads=1\n{start}{control}\n.endc\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=context.folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    context.runs += 1
    found = [match[0].strip() for match in ERRORS.finditer(text) if "osdi" not in match[0].lower()]
    if done.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice failed ({found[:2] or 'exit code ' + str(done.returncode)}); see {log}")
    return text


def ac_response(context, name, header, code, start, stop, per_decade=400):
    """Output, resonator outputs and pins of the whole filter in AC."""
    data = context.folder / f"{name}.txt"
    control = "\n".join([
        "save outp outn inp inn xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n",
        f"ac dec {per_decade} {start} {stop}",
        f"wrdata {data} v(outp)-v(outn) v(xdut.v1p)-v(xdut.v1n) v(xdut.v2p)-v(xdut.v2n) "
        "v(xdut.v3p)-v(xdut.v3n) v(inp)-v(inn)",
    ])
    run(context, name, header, fixture(code), control)
    freq, (out, v1, v2, v3, pins) = measure.read_ac(data, vectors=5)
    return {"freq": freq, "out": out / pins, "v1": v1, "v2": v2, "v3": v3, "in": pins}


def centre(context, name, header, code):
    response = ac_response(context, name, header, code, 1.0e6, 4.0e6, per_decade=300)
    return measure.centre_frequency(response["freq"], response["out"])


# ------------------------------------------------------------------------------
# Trim bisection
# ------------------------------------------------------------------------------

def nearest_code(value_of, target):
    """Bisect a figure that rises with the code; the code whose figure is nearest the target.

    A tie goes to the lower code. A figure that is not a finite positive
    number, or that does not rise over the last pair, stops the search.
    """
    target = measure._positive(target, "target")

    def checked(code):
        value = value_of(code)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"code {code} gave {value!r}, not a positive number")
        return value

    low, high = 0, 2 ** TRIM_BITS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if checked(middle) < target:
            low = middle
        else:
            high = middle
    if checked(low) >= checked(high):
        raise BenchError(f"the figure does not rise from code {low} ({checked(low):.6g}) "
                         f"to code {high} ({checked(high):.6g})")
    return min((low, high), key=lambda code: abs(checked(code) - target))


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    try:
        bench()
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
