# ==============================================================================
# plot_noise.py : plot of the output noise density
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import plotting  # noqa: E402

TICKS_MHZ = [0.3, 0.5, 1, 2, 3, 5]


def main():
    parser = argparse.ArgumentParser(description="Plot output noise densities written by the noise bench.")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("data", nargs="+",
                        help="noise_spectrum.txt of the noise bench (output, input-referred); its folder "
                             "names the corner")
    parser.add_argument("--title", default="denflf output noise, trimmed, schematic (.noise estimate)")
    args = parser.parse_args()

    plt = plotting.pyplot()

    curves = []
    try:
        for path in args.data:
            freq, (output, referred) = measure.read_noise(path, vectors=2)
            fc = measure.centre_frequency(freq, measure.noise_gain(output, referred))
            curves.append((Path(path).parent.name, freq, output, fc))
    except measure.MeasureError as error:
        sys.exit(f"plot_noise: {error}")

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, freq, output, fc in curves:
        axes.semilogx(freq / 1e6, 1e9 * output, linewidth=1, label=f"{corner} (fc {fc / 1e6:.3f} MHz)")
        axes.axvspan((fc - 0.1e6) / 1e6, (fc + 0.1e6) / 1e6, color="grey", alpha=0.15)

    # plain MHz labels on the log axis
    plotting.plain_log_ticks(axes.xaxis, TICKS_MHZ)
    axes.set_xlim(0.3, 6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
