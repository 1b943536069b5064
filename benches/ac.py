# ==============================================================================
# ac.py : trimmed frequency response of the whole filter
# ==============================================================================

import os

import filter as bench
import measure
import trim


def resonators(response):
    """f0 and Q0 of each biquad from its own input and output in place."""
    v1, v2, v3, pins = (response[name] for name in ("v1", "v2", "v3", "in"))
    drive1 = bench.K_IN * pins - bench.K_F2 * v2 - bench.K_F3 * v3
    found = {}
    for index, transfer in enumerate((v1 / drive1, v2 / v1, v3 / v2), start=1):
        f0, q0 = measure.resonance(response["freq"], transfer)
        found[f"f0_{index}_mhz"] = f0 / 1e6
        found[f"q0_{index}"] = q0
    f0s = [found[f"f0_{index}_mhz"] for index in (1, 2, 3)]
    found["f0_spread_pct"] = 100 * (max(f0s) - min(f0s)) / (sum(f0s) / 3)
    return found


def ac():
    context = bench.Context()
    code, values, _ = trim.search(context)

    response = bench.ac_response(context, "ac_trimmed", context.header, code, 0.3e6, 6e6)
    freq, out = response["freq"], response["out"]
    fc = measure.centre_frequency(freq, out)
    values |= {
        "fc_mhz": fc / 1e6,
        "fc_error_pct": 100 * (fc - bench.F_CENTRE) / bench.F_CENTRE,
        "ripple_db": measure.ripple_db(freq, out, fc),
        "atten_0p6_db": measure.attenuation_db(freq, out),
        "gain_db": measure.passband_peak_db(freq, out),
    }
    values |= resonators(response)

    # gain and centre at the ends and middle of the trim range, at the
    # corners; no row reads them at a mismatch sample
    if os.environ.get("SIGNOFF_SEED"):
        print("note: trim-range ACs (codes 0, 16 and 31) run at the corners, not at a mismatch sample")
    else:
        values |= trim_range(context)
    bench.report(values)


def trim_range(context):
    found = {}
    for code in (0, 16, 31):
        fixed = bench.ac_response(context, f"ac_code{code}", context.header, code, 0.8e6, 4.5e6, per_decade=300)
        found[f"gain_code{code}_db"] = measure.passband_peak_db(fixed["freq"], fixed["out"])
        found[f"fc_code{code}_mhz"] = measure.centre_frequency(fixed["freq"], fixed["out"]) / 1e6
    return found


if __name__ == "__main__":
    bench.main(ac)
