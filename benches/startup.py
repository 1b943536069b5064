# ==============================================================================
# startup.py : bias start-up from the supply ramp and from en
# ==============================================================================

import filter as bench
import measure

CODE = 16
T_RAMP = 1e-6           # supply ramp
T_EN_LOW = 20e-6        # en falls
T_EN_HIGH = 40e-6       # en rises again, 20 us later
T_STOP = 60e-6
TOLERANCE = 0.02        # settled within 2% of the designed current
DESIGN_BAND = 0.10      # a settled current further than 10% away fails

# A probe PMOS of the vbp unit (20 um x 1 um) reads I_u, the current that
# the servo sets; its drain is held where an OTA tail's would be. Its source
# is on vdd, behind the supply resistor as the tails are: the whole filter
# drops about 10 mV there, which on vsup would read 13% high at tt.
PROBE = """\
xprobe pd xdut.vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.3u pd=42.3u
vprobe pd pdh 0
eprobe pdh 0 vsup 0 0.8
"""


def fixture(supply, enable):
    lines = [
        f"* code {CODE}",
        f'.include "{bench.ROOT}/circuits/denflf.sp"',
        f"vsup vsup 0 {supply}",
        "rsup vsup vdd 2",
        "cdec vdd 0 100p",
        f"ven enp 0 {enable}",
        "ren enp en 1k",
        "cen en 0 50f",
        "vos osp 0 0",
        "ros osp osc_en 1k",
        "vck ckp 0 0",
        "rck ckp clk_ref 50",
    ]
    for bit, level in enumerate(bench.code_bits(CODE)):
        lines += [f"vt{bit} t{bit}p 0 {{vdd*{level}}}", f"rt{bit} t{bit}p trim{bit} 1k"]
    lines += [
        "vsp sp 0 0.40", "vsn sn 0 0.40", "rsp sp inp 1k", "rsn sn inn 1k", "cload outp outn 2p",
        "xdut inp inn outp outn en osc_en clk_ref slice trim0 trim1 trim2 trim3 trim4 vdd 0 denflf",
    ]
    return "\n".join(lines) + "\n" + PROBE


# The designed current is the operating point of the bias and the servo
# alone, steered to the running state by start values. The filter only
# loads their lines with gates, so it sets the same current, and Newton's
# method on the whole filter does not converge at tt and ff_cold.
DESIGN = """\
.include "{root}/circuits/servo.sp"
.include "{root}/circuits/bias.sp"
vsup vsup 0 {{vdd}}
rsup vsup vdd 2
ven enp 0 {{vdd}}
ren enp en 1k
{trim}
xbias vdd 0 en vbp vbpc vbn vbnc vref vcm iref1 iref2 bias
xservo vdd 0 en trim0 trim1 trim2 trim3 trim4 iref1 iref2 vbp vbpc vbn vref vcm servo
cbp vbp 0 140p
cbn vbn 0 190p
xprobe pd vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.3u pd=42.3u
vprobe pd pdh 0
eprobe pdh 0 vsup 0 0.8
.nodeset v(vbp)={{vdd-0.4}} v(xservo.vbp_r)={{vdd-0.4}} v(vcm)={{0.5*vdd}}
+ v(xservo.vctl)=0.45 v(xservo.vgn)=0.45 v(iref2)={{vdd-0.5}} v(xservo.outp_r)={{0.5*vdd}}
+ v(xservo.outn_r)={{0.5*vdd}}
"""


def design_fixture():
    trim = []
    for bit, level in enumerate(bench.code_bits(CODE)):
        trim += [f"vt{bit} t{bit}p 0 {{vdd*{level}}}", f"rt{bit} t{bit}p trim{bit} 1k"]
    return DESIGN.format(root=bench.ROOT, trim="\n".join(trim))


def startup():
    context = bench.Context()

    # designed current, from the bias and servo alone
    text = bench.run(context, "design", context.header, design_fixture(), "op\nprint -i(vprobe)",
                     op_by_transient=False)
    designed = None
    for line in text.splitlines():
        if line.strip().startswith("-i(vprobe)"):
            designed = float(line.split("=")[1])
    if designed is None:
        raise bench.BenchError("the operating point printed no probe current")

    # supply ramp with en high, then en low for 20 us and high again
    data = context.folder / "startup.txt"
    supply = f"pwl(0 0 {T_RAMP} {{vdd}})"
    enable = (f"pwl(0 0 {T_RAMP} {{vdd}} {T_EN_LOW} {{vdd}} {T_EN_LOW + 10e-9} 0 "
              f"{T_EN_HIGH} 0 {T_EN_HIGH + 10e-9} {{vdd}})")
    # The supply starts at 0 V, so the operating point is trivial. At ss_hot
    # the run stopped with "timestep too small" on vdd 1.5 us after the ramp
    # with 20 ns steps at the most, and passes with 5 ns, which is then tried.
    for step in ("20n", "5n"):
        control = "\n".join([
            "save vsup vdd en vprobe#branch vsup#branch",
            f"tran 10n {T_STOP} 0 {step}",
            f"wrdata {data} i(vprobe) v(vdd) v(en) i(vsup)",
        ])
        try:
            bench.run(context, f"startup_{step}", context.header, fixture(supply, enable), control,
                      op_by_transient=False)
            break
        except bench.BenchError as error:
            if step == "5n" or "timestep too small" not in str(error).lower():
                raise
            print(f"note: the start-up run stopped on {step} steps and is run again on 5 ns steps")
    time, (current, vdd, en, supply_current) = measure.read_tran(data, vectors=4)

    # ngspice reads "v(en) -i(vsup)" as one difference, so the signs are
    # applied here
    current, supply_current = -current, -supply_current

    vdd_set = float(vdd[-1])
    t_ramp = float(time[vdd >= 0.9 * vdd_set][0])
    after_en = (time > T_EN_HIGH - 1e-9) & (en >= 0.5 * vdd_set)
    t_en = float(time[after_en][0])
    settled = {}
    for name, end in (("ramp", T_EN_LOW - 0.1e-6), ("en", T_STOP - 0.1e-6)):
        value = float(current[time <= end][-1])
        settled[name] = value
        if abs(value / designed - 1) > DESIGN_BAND:
            raise bench.BenchError(f"after the {name} start the bias settles at {1e6 * value:.3f} uA, "
                                   f"more than {100 * DESIGN_BAND:g}% from the designed {1e6 * designed:.3f} uA")
    ramp_us = 1e6 * measure.settle_time(time, current, designed, t_ramp, T_EN_LOW - 0.1e-6, TOLERANCE)
    en_us = 1e6 * measure.settle_time(time, current, designed, t_en, T_STOP - 0.1e-6, TOLERANCE)
    off = (time > T_EN_HIGH - 2e-6) & (time < T_EN_HIGH)
    bench.report({
        "bias_start_us": max(ramp_us, en_us),
        "bias_start_ramp_us": ramp_us,
        "bias_start_en_us": en_us,
        # the probe's current flows out of its drain, so its size is printed
        "iu_designed_ua": 1e6 * abs(designed),
        "iu_ramp_ua": 1e6 * abs(settled["ramp"]),
        "iu_en_ua": 1e6 * abs(settled["en"]),
        "idd_off_ua": 1e6 * float(abs(supply_current[off]).mean()),
    })


if __name__ == "__main__":
    bench.main(startup)
