# ==============================================================================
# plot_response.py : plot of whole-filter AC responses
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import plotting  # noqa: E402

TICKS_MHZ = [0.3, 0.5, 1, 2, 3, 5]


def main():
    parser = argparse.ArgumentParser(description="Plot trimmed responses written by the ac bench.")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("data", nargs="+",
                        help="wrdata file of the ac bench (out, v1, v2, v3, pins); its folder names the corner")
    parser.add_argument("--title", default="denflf, trimmed, schematic")
    args = parser.parse_args()

    plt = plotting.pyplot()

    curves = []
    try:
        for path in args.data:
            freq, (out, _, _, _, pins) = measure.read_ac(path, vectors=5)
            response = out / pins
            curves.append((Path(path).parent.name, freq, measure._db(response),
                           measure.centre_frequency(freq, response)))
    except measure.MeasureError as error:
        sys.exit(f"plot_response: {error}")

    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner, freq, db, fc in curves:
        label = f"{corner} (fc {fc / 1e6:.3f} MHz)"
        whole.semilogx(freq / 1e6, db, label=label, linewidth=1)
        inside = (freq > 1.7e6) & (freq < 2.3e6)
        band.plot(freq[inside] / 1e6, db[inside], linewidth=1)

    # plain MHz labels on the log axis
    plotting.plain_log_ticks(whole.xaxis, TICKS_MHZ)
    whole.set_ylim(-80, 5)
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain (dB)")
    whole.axvline(0.6, color="grey", linestyle=":")
    whole.grid(True, which="both", alpha=0.3)
    whole.legend(fontsize=7, loc="lower right")

    band.axvspan(1.8975, 2.0975, color="grey", alpha=0.15)
    band.set_ylim(-6, 2)
    band.set_xlabel("frequency (MHz)")
    band.grid(True, alpha=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
