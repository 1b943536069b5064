# ==============================================================================
# noise.py : output noise and dynamic range of the trimmed filter
# ==============================================================================

import math

import filter as bench
import measure
import trim

F_TONE = 2.0e6
TONE_PEAK = 0.1         # 200 mVpp differential at the source
CHANNEL = 0.2e6
WIDE_START, WIDE_STOP = 0.3e6, 6.0e6
SWEEP_START, SWEEP_STOP = 0.25e6, 7.0e6
PER_DECADE = 400

# One floating source drives the pair, so the noise analysis refers its
# input to the differential source behind the two 1 kOhm resistors. Its
# common mode moves by half the signal, which the AC bench's split sources
# avoid, but the filter's common-mode rejection makes that immaterial here.
SOURCES = ("vsp sp 0 0.40\nvsn sn 0 0.40\n", "vsn sn 0 0.40\nvsp sp sn dc 0 ac 1\n")


def noise_fixture(code):
    text = bench.fixture(code, source="idle")
    if text.count(SOURCES[0]) != 1:
        raise bench.BenchError("the idle fixture no longer holds the two source lines to replace")
    return text.replace(*SOURCES)


# ngspice has no periodic noise analysis. In normal mode the slicer and the
# counter stand idle (clk_ref is held low here), so a .noise run of the
# continuous-time filter gives the estimate. KLU must stay off, because it
# breaks .noise.
def noise():
    context = bench.Context()
    code, values, _ = trim.search(context)

    data = context.folder / "noise_spectrum.txt"
    control = "\n".join([
        f"noise v(outp,outn) vsp dec {PER_DECADE} {SWEEP_START} {SWEEP_STOP}",
        "setplot noise1",
        f"wrdata {data} onoise_spectrum inoise_spectrum",
    ])
    bench.run(context, "noise", context.header, noise_fixture(code), control)

    # density and transfer from the source
    freq, (output, referred) = measure.read_noise(data, vectors=2)
    gain = measure.noise_gain(output, referred)
    fc = measure.centre_frequency(freq, gain)
    channel = (fc - CHANNEL / 2, fc + CHANNEL / 2)

    # The tone's output is taken from the small-signal gain, so the
    # compression at 200 mVpp that the thd bench's gain_db shows is left out.
    noise_channel = measure.integrated_noise(freq, output, *channel)
    tone_rms = TONE_PEAK * 10 ** (measure.gain_at_db(freq, gain, F_TONE) / 20) / math.sqrt(2)

    bench.report(values | {
        "fc_mhz": fc / 1e6,
        "gain_2mhz_db": measure.gain_at_db(freq, gain, F_TONE),
        "noise_fc_nv_rthz": 1e9 * measure.density_at(freq, output, fc),
        "noise_channel_uv": 1e6 * noise_channel,
        "noise_wide_uv": 1e6 * measure.integrated_noise(freq, output, WIDE_START, WIDE_STOP),
        "noise_in_channel_uv": 1e6 * measure.integrated_noise(freq, referred, *channel),
        "tone_out_mv_rms": 1e3 * tone_rms,
        "dynamic_range_db": 20 * math.log10(tone_rms / noise_channel),
    })


if __name__ == "__main__":
    bench.main(noise)
