#!/usr/bin/env python3
# ==============================================================================
# flf.py : FLF elliptic bandpass synthesis and ideal response
# ==============================================================================
#
# Follows "Follow The Leader Architecture, 6th Order Elliptic Bandpass
# Filter: A numerical example", sections "Design Procedure" to "Summary of
# Design Procedure".

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import attenuation_db, centre_frequency, passband_peak_db, ripple_db  # noqa: E402

# ------------------------------------------------------------------------------
# Filter plan
# ------------------------------------------------------------------------------

F0            = 1.9975e6    # Hz, geometric centre of 1.9 and 2.1 MHz
BANDWIDTH     = 0.2e6       # Hz
RIPPLE_DB     = 0.1
STOP_DB       = 35.0        # prototype stopband, free parameter
F_STOP        = 0.6e6       # Hz
GM_INTEGRATOR = 376.52      # uA/V, 30 pF integrators at F0
GM_LOAD       = 150.0       # uA/V, g_0
NODE_LEVEL    = 0.7         # resonator swing over the output's
TOLERANCE     = 0.01

# Summary of Results of the worked example
EXAMPLE = {
    "F2": 0.657640, "F3": 0.227545,
    "K1": 2.349, "K2": 2.165, "K3": 2.0,
    "K0": 0.604488,
    "B1": 0.169792, "B2": -0.216571, "B3": 1.129814,
    "Q0": 15.7,
}
CHECKED = ("F2", "F3", "K1", "K2", "K3")


@dataclass
class Design:
    k: float
    F2: float
    F3: float
    K0: float
    B: tuple
    q: float
    K: tuple
    F2p: float
    F3p: float
    K0p: float
    Bp: tuple
    Q: float
    Q0: float

    def response(self, f, f0=F0, q0=None):
        return ideal_response(f, f0, self.Q0 if q0 is None else q0, self.K, self.K0p,
                              (self.F2p, self.F3p), self.Bp)


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def synthesize(stop_db=STOP_DB, ripple=RIPPLE_DB, f0=F0, bandwidth=BANDWIDTH):
    if not 0 < ripple < stop_db:
        raise ValueError(f"need 0 < ripple ({ripple} dB) < stopband ({stop_db} dB)")

    # Lowpass prototype, monic denominator
    b, a = signal.ellip(3, ripple, stop_db, 1.0, analog=True)
    b, a = np.trim_zeros(b / a[0], "f"), a / a[0]
    if b.size > 3:
        raise ValueError("prototype numerator is third order, so B0 would not be zero")
    c2, c1, c0 = np.concatenate((np.zeros(3 - b.size), b))
    a2, a1, a0 = a[1:]

    # Equation (4)
    k = a2 / 3
    F2 = a1 / k**2 - 3
    F3 = a0 / k**3 - 1 - F2

    # Equations (5) and (6). K0 and the Bi share one free factor that q
    # absorbs, so K0 is taken as the DC gain. The middle line of (6) is used
    # as it expands from (2), 2 B1 k^2 + B2 k^2 = b1.
    K0 = c0 / a0
    b2, b1, b0 = np.array([c2, c1, c0]) / K0
    B1 = b2 / k
    B2 = b1 / k**2 - 2 * B1
    B3 = b0 / k**3 - B1 - B2

    # Equations (8), (10) and (11) on a dense lowpass grid
    w = np.logspace(-3, 3, 200001)
    s = 1j * w
    denominator = np.polyval(a, s)
    h = np.polyval(b, s) / denominator
    h3 = K0 * k**3 / denominator
    q = np.abs(h).max() / np.abs(h3).max()

    # Equation (12) with |1/T(jw)|^2 = (k^2 + w^2)/k^2
    lift = (k**2 + w**2) / k**2
    peaks = [np.max(np.abs(h3) * lift ** (power / 2)) for power in range(4)]
    K1, K2, K3 = peaks[3] / peaks[2], peaks[2] / peaks[1], peaks[1] / peaks[0]

    # Equations (7), (13) and (14). The input coefficient is also divided
    # by K1 K2 K3, as in the example's K0, so V3 keeps the peak of the output.
    F2p = F2 / (K1 * K2)
    F3p = F3 / (K1 * K2 * K3)
    K0p = K0 * q / (K1 * K2 * K3)
    Bp = (B1 * K2 * K3 / q, B2 * K3 / q, B3 / q)

    Q = f0 / bandwidth
    return Design(k, F2, F3, K0, (B1, B2, B3), q, (K1, K2, K3), F2p, F3p, K0p, Bp, Q, Q / k)


def example_design():
    e = EXAMPLE
    return Design(k=None, F2=None, F3=None, K0=None, B=None, q=None,
                  K=(e["K1"], e["K2"], e["K3"]), F2p=e["F2"], F3p=e["F3"], K0p=e["K0"],
                  Bp=(e["B1"], e["B2"], e["B3"]), Q=F0 / BANDWIDTH, Q0=e["Q0"])


# ------------------------------------------------------------------------------
# Ideal response
# ------------------------------------------------------------------------------

def biquad_response(f, f0, q0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    bandwidth = 2 * np.pi * f0 / q0
    return bandwidth * s / (s**2 + bandwidth * s + (2 * np.pi * f0) ** 2)


def ideal_response(f, f0, q0, gains, k_in, feedback, summing):
    """Complex Vout/Vin of the FLF filter at frequencies f (Hz).

    f0 and q0 are one value for all biquads or one for each.
    """
    f0 = np.broadcast_to(np.asarray(f0, dtype=float), (3,))
    q0 = np.broadcast_to(np.asarray(q0, dtype=float), (3,))
    T1, T2, T3 = (biquad_response(f, f0[i], q0[i]) for i in range(3))

    K1, K2, K3 = gains
    F2, F3 = feedback
    B1, B2, B3 = summing
    H2 = K2 * T2
    H3 = H2 * K3 * T3
    v1 = K1 * T1 * k_in / (1 + K1 * T1 * (F2 * H2 + F3 * H3))
    return v1 * (B1 + B2 * H2 + B3 * H3)


def frequency_grid():
    return np.unique(np.concatenate((np.logspace(5, 7, 2001), np.linspace(1.7e6, 2.3e6, 12001))))


def figures(f, h):
    fc = centre_frequency(f, h)
    return {"fc": fc, "gain": passband_peak_db(f, h), "ripple": ripple_db(f, h, fc),
            "atten": attenuation_db(f, h, F_STOP)}


# ------------------------------------------------------------------------------
# OTA sizes
# ------------------------------------------------------------------------------

def transconductances(design):
    """Name and Gm in uA/V of every OTA at the nominal code."""
    gd = GM_INTEGRATOR / design.Q0
    K1, K2, K3 = design.K

    # The input and summing Gm set the resonators' swing against the
    # output's. The integrators compress at full swing where the servo sets
    # the least current (ff_cold), so the resonators run at NODE_LEVEL.
    return [
        ("integrator",    GM_INTEGRATOR),
        ("damping gd",    gd),
        ("test damping",  2 * gd),
        ("input g_in",    K1 * design.K0p * gd * NODE_LEVEL),
        ("feedback g_f2", K1 * design.F2p * gd),
        ("feedback g_f3", K1 * design.F3p * gd),
        ("coupling g_c2", K2 * gd),
        ("coupling g_c3", K3 * gd),
        ("summing g_s1",  design.Bp[0] * GM_LOAD / NODE_LEVEL),
        ("summing g_s2",  design.Bp[1] * GM_LOAD / NODE_LEVEL),
        ("summing g_s3",  design.Bp[2] * GM_LOAD / NODE_LEVEL),
        ("load g_0",      GM_LOAD),
    ]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(design):
    misses = []

    print(f"Prototype: elliptic, order 3, {RIPPLE_DB} dB ripple")
    print(f"  k  = {design.k:.6f}    F2 = {design.F2:.6f}    F3 = {design.F3:.6f}")
    print(f"  K0 = {design.K0:.6f}    q  = {design.q:.6f}")
    print("  B1 = {:.6f}    B2 = {:.6f}    B3 = {:.6f}".format(*design.B))
    print(f"  Q  = {design.Q:.4f}    Q0 = Q/k = {design.Q0:.4f}")
    print()

    derived = {"F2": design.F2p, "F3": design.F3p, "K1": design.K[0], "K2": design.K[1],
               "K3": design.K[2], "K0": design.K0p, "B1": design.Bp[0], "B2": design.Bp[1],
               "B3": design.Bp[2], "Q0": design.Q0}
    print("Scaled coefficients against the worked example")
    print(f"  {'name':<6}{'derived':>12}{'example':>12}{'error %':>10}  check")
    for name, value in derived.items():
        reference = EXAMPLE[name]
        error = 100 * (value - reference) / reference
        if name in CHECKED:
            status = "ok" if abs(error) <= 100 * TOLERANCE else "MISS"
            if status == "MISS":
                misses.append(f"{name} = {value:.6f} is {error:+.2f}% from {reference}")
        else:
            status = "-"
        print(f"  {name + ('p' if name in ('F2', 'F3', 'K0') else ''):<6}"
              f"{value:>12.6f}{reference:>12.6f}{error:>+10.2f}  {status}")
    print()

    print("Transconductance at the nominal code")
    print(f"  {'OTA':<16}{'Gm (uA/V)':>11}{'k_ota':>9}")
    for name, gm in transconductances(design):
        print(f"  {name:<16}{gm:>11.2f}{gm / GM_INTEGRATOR:>9.4f}")
    print("  A negative summing Gm is made by crossing that OTA's outputs.")
    print()

    f = frequency_grid()
    print("Ideal response")
    print(f"  {'coefficients':<14}{'fc (MHz)':>10}{'gain (dB)':>11}{'ripple (dB)':>13}{'atten (dB)':>12}")
    for name, case in (("derived", design), ("example", example_design())):
        result = figures(f, case.response(f))
        print(f"  {name:<14}{result['fc'] / 1e6:>10.5f}{round(result['gain'], 3) + 0.0:>11.3f}"
              f"{result['ripple']:>13.3f}{result['atten']:>12.2f}")
    print()

    print("Ripple (dB) of the derived design with one biquad's f0 offset")
    offsets = (-0.5, -0.25, 0.25, 0.5)
    print(f"  {'biquad':<8}" + "".join(f"{offset:>+9.2f}%" for offset in offsets))
    for index in range(3):
        row = []
        for offset in offsets:
            f0 = np.full(3, F0)
            f0[index] *= 1 + offset / 100
            h = design.response(f, f0=f0)
            row.append(ripple_db(f, h, centre_frequency(f, h)))
        print(f"  {index + 1:<8}" + "".join(f"{value:>10.3f}" for value in row))
    for offset in (5, -5):
        h = design.response(f, q0=design.Q0 * (1 + offset / 100))
        print(f"  all three Q0 {offset:+d}%: ripple {ripple_db(f, h, centre_frequency(f, h)):.3f} dB, "
              f"fc {centre_frequency(f, h) / 1e6:.5f} MHz")
    print()

    for miss in misses:
        print(f"MISS {miss} (bound {100 * TOLERANCE:.0f}%)")
    print("PASS" if not misses else f"FAIL, {len(misses)} coefficient(s) outside the bound")
    return not misses


def plot(design, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    f = np.logspace(5.3, 6.9, 4001)
    band = np.linspace(1.8e6, 2.2e6, 2001)
    figure, (wide, zoom) = plt.subplots(1, 2, figsize=(8, 3.2))
    wide.semilogx(f / 1e6, 20 * np.log10(np.abs(design.response(f))))
    wide.set_ylim(-80, 5)
    wide.set_xticks([0.3, 0.6, 1, 2, 4, 8])
    wide.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    wide.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    wide.set_xlabel("frequency (MHz)")
    wide.set_ylabel("gain (dB)")
    zoom.plot(band / 1e6, 20 * np.log10(np.abs(design.response(band))))
    zoom.set_ylim(-3, 0.5)
    zoom.set_xlabel("frequency (MHz)")
    for axis in (wide, zoom):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="FLF elliptic bandpass synthesis")
    parser.add_argument("--stop-db", type=float, default=STOP_DB,
                        help=f"prototype stopband attenuation in dB (default {STOP_DB})")
    parser.add_argument("--plot", metavar="PNG", help="write the ideal response to this PNG file")
    args = parser.parse_args(argv)

    if not RIPPLE_DB < args.stop_db <= 120:
        parser.error(f"--stop-db must lie above {RIPPLE_DB} and at most 120 dB, got {args.stop_db}")
    if args.plot is not None and Path(args.plot).suffix.lower() != ".png":
        parser.error(f"--plot needs a .png file name, got {args.plot!r}")

    design = synthesize(args.stop_db)
    passed = report(design)

    if args.plot is not None:
        path = Path(args.plot)
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            plot(design, path)
        except OSError as error:
            print(f"flf.py: cannot write {path}: {error}", file=sys.stderr)
            return 2
        print(f"Plot written to {path}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
