# ==============================================================================
# thd.py : trimmed 2.0 MHz tone through the whole filter
# ==============================================================================

import filter as bench
import measure
import trim

F_TONE = 2.0e6
PERIODS = 20


def thd():
    context = bench.Context()
    code, values, _ = trim.search(context)

    data = context.folder / "tone.txt"
    # 30 us lets the resonators settle; the last 20 periods are analysed
    control = "\n".join([
        "save outp outn sp sn",
        "tran 2n 30u 0 5n",
        f"wrdata {data} v(outp)-v(outn) v(sp)-v(sn)",
    ])
    bench.run(context, "tone", context.header, bench.fixture(code, source="tone"), control)
    time, (out, source) = measure.read_tran(data, vectors=2)
    distortion, amplitude = measure.thd_db(time, out, F_TONE, PERIODS)
    bench.report(values | {
        "thd_db": distortion,
        "out_amplitude_mv": 1000 * amplitude,
        "gain_db": measure.tone_gain_db(time, source, out, F_TONE, PERIODS),
    })


if __name__ == "__main__":
    bench.main(thd)
