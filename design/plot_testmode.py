# ==============================================================================
# plot_testmode.py : test oscillation and count of the testmode bench
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import plotting  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot a pin-order run written by the testmode bench.")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("data", help="wrdata file of one pin order (v1, v2, v3, count, done, osc_en)")
    parser.add_argument("--title", default="denflf test mode, schematic")
    args = parser.parse_args()

    plt = plotting.pyplot()

    try:
        time, (v1, _, _, count, done, osc_en) = measure.read_tran(args.data, vectors=6)
    except measure.MeasureError as error:
        sys.exit(f"plot_testmode: {error}")

    us = time * 1e6
    figure, (wave, counter) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100, sharex=True)
    wave.plot(us, 1000 * v1, linewidth=0.3)
    wave.set_ylabel("BP1 (mV, differential)")
    wave.grid(True, alpha=0.3)

    # osc_en is drawn at 100 and done at 50 counts when high, to share the axis
    counter.plot(us, count, label="count", linewidth=1)
    counter.plot(us, 100 * osc_en / max(float(osc_en.max()), 1e-9), label="osc_en", linewidth=0.8, linestyle="--")
    counter.plot(us, 50 * done, label="done", linewidth=0.8, linestyle=":")
    counter.set_xlabel("time (us)")
    counter.set_ylabel("count")
    counter.grid(True, alpha=0.3)
    counter.legend(fontsize=7, loc="upper left")
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
