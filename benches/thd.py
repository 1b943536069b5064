# ==============================================================================
# thd.py : trimmed 2.0 MHz tone through the whole filter
# ==============================================================================

import filter as bench
import measure
import trim

F_TONE = 2.0e6
PERIODS = 20
NODES = ("v1", "v2", "v3", "l1", "l2", "l3")


def thd():
    context = bench.Context()
    code, values, _ = trim.search(context)

    data = context.folder / "tone.txt"
    # 30 us lets the resonators settle; the last 20 periods are analysed
    control = "\n".join([
        "save outp outn sp sn " + " ".join(f"xdut.{node}{side}" for node in NODES for side in "pn"),
        "tran 2n 30u 0 5n",
        f"wrdata {data} v(outp)-v(outn) v(sp)-v(sn) "
        + " ".join(f"v(xdut.{node}p)-v(xdut.{node}n)" for node in NODES),
    ])
    bench.run(context, "tone", context.header, bench.fixture(code, source="tone"), control)
    time, (out, source, *inner) = measure.read_tran(data, vectors=2 + len(NODES))
    distortion, amplitude = measure.thd_db(time, out, F_TONE, PERIODS)
    values |= {
        "thd_db": distortion,
        "out_amplitude_mv": 1000 * amplitude,
        "gain_db": measure.tone_gain_db(time, source, out, F_TONE, PERIODS),
    }

    # resonator nodes, peak differential at the tone and their own THD
    for node, trace in zip(NODES, inner):
        node_thd, node_amplitude = measure.thd_db(time, trace, F_TONE, PERIODS)
        values[f"{node}_amplitude_mv"] = 1000 * node_amplitude
        values[f"{node}_thd_db"] = node_thd
    bench.report(values)


if __name__ == "__main__":
    bench.main(thd)
