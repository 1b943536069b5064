# ==============================================================================
# testmode.py : trimmed test oscillation counted by the co-simulated counter
# ==============================================================================

import os
from concurrent.futures import ThreadPoolExecutor

import filter as bench
import measure
import trim

T_RAMP = 2e-6
T_EDGE = 14e-6
T_STOP = T_EDGE + 72e-6
T_CLOCK = 62.5e-9
T_CLOCK_START = T_EDGE - 4 * T_CLOCK
T_CLOCK_EDGE = 300e-12
BITS = 16
ORDERS = ("en_first", "test_first")

# test_first (en last) is the harder start for the bias and runs at every
# corner; both orders run at tt
ORDERS_AT = {"tt": ORDERS}

# The counter's outputs follow clk_ref by 200 ps, a flip-flop's clock-to-output
# time. With a delay shorter than the analog step after a clock edge, d_cosim
# cuts that step back to each output change.
# The slicer output reaches the counter's bridge through 2 kOhm and 20 fF, a
# 40 ps wire and flip-flop input. With the bridge on the latch's output itself,
# en_first at tt (code 16) stopped with "timestep too small" at 29.56 us,
# 0.6 ns after a clock edge while the slicer decided; a unity controlled
# source in between stopped at the same point, the RC did not (design notes).
# osc_en is driven by a controlled source from an unloaded bridge output. With
# the bridge driving the pin's 1 kOhm itself, the tt run stopped with
# "timestep too small" at a slow slicer decision 1.8 us after osc_en rose.
COUNTER = """\
.model to_logic  adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p
.model to_unit   dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
.model counter   d_cosim simulation="{root}/build/cosim/test_counter_cosim.so" delay=200p
acapture [slice_in test en clk_ref] [slice_d test_d en_d clk_d] to_logic
acounter [slice_d test_d en_d clk_d] [osc_d done_d {count_d}] counter
aosc [osc_d] [osc_unit] to_unit
eosc osc_logic 0 osc_unit 0 {{vdd}}
rosc osc_logic osc_en 1k
areadout [done_d {count_d}] [done_v {count_v}] to_unit
bcount count_v 0 v = {weights}
cslice slice 0 5f
rslice slice slice_in 2k
cslin slice_in 0 20f
"""


def counter_lines():
    count_d = " ".join(f"count_d{bit}" for bit in reversed(range(BITS)))
    count_v = " ".join(f"count_v{bit}" for bit in reversed(range(BITS)))
    weights = " + ".join(f"{2 ** bit}*v(count_v{bit})" for bit in range(BITS))
    return COUNTER.format(root=bench.ROOT, count_d=count_d, count_v=count_v, weights=weights)


def clock():
    """clk_ref source, every edge of the run as a PWL point."""
    # Before the second pin rises the counter is held clear and the slicer
    # is off, so the clock starts 4 cycles ahead of that edge. Each edge
    # costs the whole filter about 20 time points.
    points = ["0 0"]
    cycles = int((T_STOP - T_CLOCK_START) / T_CLOCK) + 1
    for cycle in range(cycles):
        rise = T_CLOCK_START + cycle * T_CLOCK
        fall = rise + T_CLOCK / 2
        for time, level in ((rise, "0"), (rise + T_CLOCK_EDGE, "{vdd}"), (fall, "{vdd}"), (fall + T_CLOCK_EDGE, "0")):
            points.append(f"{time * 1e9:.4f}n {level}")
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "vck ckp 0 pwl(\n" + "\n".join(f"+ {row}" for row in rows) + " )"


def ramp(level):
    return f"pwl(0 0 {T_RAMP} {level})"


def pins(code, order):
    """Power-up ramp, then the second of en and test rises at T_EDGE."""
    first, second = ("en", "test") if order == "en_first" else ("test", "en")
    lines = [
        f"* code {code}",
        f'.include "{bench.ROOT}/circuits/denflf.sp"',
        f"vdd vdd 0 {ramp('{vdd}')}",
        f"v{first} {first}p 0 {ramp('{vdd}')}",
        f"v{second} {second}p 0 pulse(0 {{vdd}} {T_EDGE} 2n 2n 1 2)",
        "ren enp en 1k",
        "rtest testp test 1k",
        # The clock is written as PWL points, not as a pulse source. With a
        # pulse source every 80 us run stopped with 'timestep too small' at the
        # start of a rising edge once the slicer was clocked. Edges of 300 ps
        # take fewer steps than 1 ns ones.
        clock(),
        "rck ckp clk_ref 50",
    ]
    for bit, level in enumerate(bench.code_bits(code)):
        lines += [f"vt{bit} t{bit}p 0 {ramp(f'{{vdd*{level}}}')}", f"rt{bit} t{bit}p trim{bit} 1k"]
    lines += [
        f"vsp sp 0 {ramp(0.40)}", f"vsn sn 0 {ramp(0.40)}", "rsp sp inp 1k", "rsn sn inn 1k", "cload outp outn 2p",
        "xdut inp inn outp outn en osc_en clk_ref slice trim0 trim1 trim2 trim3 trim4 vdd 0 denflf",
    ]
    return "\n".join(lines) + "\n" + counter_lines()


def oscillation(context, code, order, fc):
    data = context.folder / f"osc_{order}.txt"
    control = "\n".join([
        "save xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n count_v done_v osc_en",
        # Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
        # circuit, which costs about 60% more time points. The bridges and
        # d_cosim integrate nothing, so the default trtol is set back.
        "set xtrtol=7",
        # rshunt puts 1 TOhm from every node to ground, 1 pA at 1 V. Without
        # it the runs stopped with "timestep too small" 0.6 to 0.8 ns after a
        # clk_ref edge while the slicer decided, with KLU reporting a singular
        # matrix at the off OTAs' floating degeneration nodes (design notes).
        "option reltol=1e-3 klu rshunt=1e12",
        # The run starts from zero with every source at 0 V (uic) and ramps
        # the supply and pins, as at power-up, instead of an operating point.
        # ngspice's own order failed at ss_cold, and a transient operating
        # point stops at its first point with d_cosim in the circuit. The
        # 12 us from the end of the ramp to T_EDGE cover the bias start (5 us
        # at most) and the cascode bias vbpc, which settles last (time
        # constant 2.1 us at ss_cold).
        f"tran 5n {T_STOP} 0 10n uic",
        f"wrdata {data} v(xdut.v1p)-v(xdut.v1n) v(xdut.v2p)-v(xdut.v2n) v(xdut.v3p)-v(xdut.v3n) "
        "v(count_v) v(done_v) v(osc_en)",
    ])
    bench.run(context, f"osc_{order}", context.header, pins(code, order), control, minutes=80,
              op_by_transient=False)
    time, (v1, v2, v3, count_v, done_v, osc_en) = measure.read_tran(data, vectors=6)

    count = round(float(count_v[-1]))
    settled = (T_STOP - 20e-6, T_STOP)
    found = {
        f"count_{order}": count,
        f"done_{order}": round(float(done_v[-1])),
        f"count_error_{order}_pct": measure.count_error_pct(count, fc),
        f"osc_start_{order}_us": 1e6 * measure.start_time(time, v1, T_EDGE, settle_window=20e-6),
        f"amp_bp1_{order}_mv": 1000 * measure.settled_amplitude(time, v1, *settled),
        f"amp_v2_{order}_mv": 1000 * measure.settled_amplitude(time, v2, *settled),
        f"amp_v3_{order}_mv": 1000 * measure.settled_amplitude(time, v3, *settled),
    }
    try:
        found[f"test_q_{order}"] = measure.growth_q(time, v1, fc, 0.1, 0.5)
    except measure.MeasureError as error:
        print(f"note: test Q not read for {order}: {error}")
    return found


def orders_at(corner):
    if not corner:
        raise bench.BenchError("SIGNOFF_CORNER is not set: run this bench through signoff")
    return ORDERS_AT.get(corner, ("test_first",))


def locked_figures(values, orders):
    """Worse pin order of the figures that the limits judge."""
    if not orders:
        raise bench.BenchError("no pin order was run")
    try:
        if not all(values[f"done_{order}"] == 1 for order in orders):
            raise bench.BenchError("done did not rise by the end of the run")
        errors = [values[f"count_error_{order}_pct"] for order in orders]
        starts = [values[f"osc_start_{order}_us"] for order in orders]
        count = values["count_test_first"]
    except KeyError as error:
        raise bench.BenchError(f"no {error.args[0]} from the pin order runs") from None
    return {"count_error_pct": max(errors, key=abs), "osc_start_us": max(starts), "count": count}


def testmode():
    context = bench.Context()
    orders = orders_at(os.environ.get("SIGNOFF_CORNER"))
    print(f"note: pin orders run: {', '.join(orders)}")
    code, values, _ = trim.search(context)
    response = bench.ac_response(context, "ac_trimmed", context.header, code, 1.0e6, 4.0e6, per_decade=300)
    fc = measure.centre_frequency(response["freq"], response["out"])
    values["fc_mhz"] = fc / 1e6
    # the pin orders run side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(oscillation, context, code, order, fc) for order in orders]
        for run in runs:
            values |= run.result()

    bench.report(values | locked_figures(values, orders))


if __name__ == "__main__":
    bench.main(testmode)
