# ==============================================================================
# plot_response.py : plot of a whole-filter AC response
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the trimmed response written by the ac bench.")
    parser.add_argument("data", help="wrdata file of the ac bench (out, v1, v2, v3, pins)")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        freq, (out, _, _, _, pins) = measure.read_ac(args.data, vectors=5)
        response = out / pins
        fc = measure.centre_frequency(freq, response)
    except measure.MeasureError as error:
        sys.exit(f"plot_response: {error}")

    db = measure._db(response)
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    whole.semilogx(freq / 1e6, db)
    whole.set_ylim(-80, 5)
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain (dB)")
    whole.axvline(0.6, color="grey", linestyle=":")
    whole.grid(True, which="both", alpha=0.3)
    inside = (freq > fc - 0.25e6) & (freq < fc + 0.25e6)
    band.plot(freq[inside] / 1e6, db[inside])
    band.axvspan((fc - 0.1e6) / 1e6, (fc + 0.1e6) / 1e6, color="grey", alpha=0.15)
    band.set_xlabel("frequency (MHz)")
    band.grid(True, alpha=0.3)
    figure.suptitle(f"denflf at tt, trimmed, schematic (fc = {fc / 1e6:.4f} MHz)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
