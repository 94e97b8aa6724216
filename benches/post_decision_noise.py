"""Post script of bench decision_noise: sigma of DP - DN for one comparison, an estimate from .noise.

Reads noise_read.txt (P's plate while it reads), noise_freeze.txt (DP - DN with both outputs on VCM), cmp_tran.txt
(one decision) and poly.txt (the filter's res_high_po alone) from the run's folder. Two reads 100 ns apart (the T
openings) see the detector's and filter's noise as a sampled difference; the outputs' freeze adds the B switches'
sampled noise; the comparator adds its input pair's over its integration (gamma = 1, the integration counted until
a node falls 0.5 V: both on the side of more noise). The plate's noise is taken at DP - DN with alpha = 1 (it is
~0.8). Fails when the poly resistor makes no noise (density at 1 kHz against 4kTR outside 0.8-1.25).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.noise import (BOLTZMANN, integrated_variance, kelvin, read_spectrum,  # noqa: E402
                            sampled_difference_variance, strongarm_variance)

READ_SPACING = 100e-9  # P's and N's T openings (architecture, "One comparison")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        temp = kelvin(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        r_poly, density = (float(w) for w in open(os.path.join(folder, "poly.txt")).read().split())
        poly_ratio = density ** 2 / (4 * BOLTZMANN * temp * r_poly)
        if not 0.8 <= poly_ratio <= 1.25:
            raise MeasurementError(f"the poly resistor's noise is {poly_ratio:.3g} of 4kTR")
        read = sampled_difference_variance(*read_spectrum(os.path.join(folder, "noise_read.txt")), READ_SPACING)
        freeze = integrated_variance(*read_spectrum(os.path.join(folder, "noise_freeze.txt")))
        path = os.path.join(folder, "cmp_tran.txt")
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
        if data.shape[1] != len(names) or len(names) != 8:
            raise MeasurementError(f"{path}: {data.shape} against {len(names)} names, 8 expected")
        t, ck, p, q, _, _, gm_p, gm_q = data.T
        comparator, window = strongarm_variance(t, ck, gm_p, gm_q, p, q, vdd, temp - 273.15)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"decision_noise: {error}", file=sys.stderr)
        return 1
    print(f"poly_noise_ratio = {poly_ratio:.4g}")
    print(f"read_pair_noise_uv = {np.sqrt(read) * 1e6:.4g}")
    print(f"freeze_noise_uv = {np.sqrt(freeze) * 1e6:.4g}")
    print(f"cmp_noise_uv = {np.sqrt(comparator) * 1e6:.4g}")
    print(f"cmp_integration_ns = {window * 1e9:.4g}")
    print(f"decision_noise_mv = {np.sqrt(read + freeze + comparator) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
