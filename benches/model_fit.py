"""Command bench model_fit: the model array against the extracted array at one corner (design review DR11).

The array (dtc_driver and dtc_array on bias_ref's VOFF) in the bench's tank, AC at 790 MHz at all 32 codes; the
model's C0, bit weights and loss are fitted at codes 0, 31 and each bit alone; the model (OSDI) in the same tank
at all 32 codes. Prints cap_error_pct and the tank's best and fractional peak code by model and by transistors.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cal_top import F_TONE, BenchError, run_ngspice  # noqa: E402
from modelchain import (ROOT, array_code_lines, array_params, array_tank_lines, model_ac_deck, model_caps,  # noqa: E402
                        read_rows, signoff_env)
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.calibration import best_code  # noqa: E402
from slotmeas.model import cap_error_pct, peak_code  # noqa: E402

CODES = range(32)


def array_deck(header, netlist, vdd, out):
    lines = ["* model_fit: the array in the bench's tank, 32 AC analyses", f".include {header}",
             f".include {netlist}", *array_tank_lines(vdd), ".control", "set numdgt=10"]
    for code in CODES:
        lines += array_code_lines(code, vdd, out)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main():
    folder, header, netlist, vdd = signoff_env()
    w = 2 * math.pi * F_TONE
    for name in ("array_fit.txt", "model_fit.txt"):
        (folder / name).unlink(missing_ok=True)
    run_ngspice(array_deck(header, netlist, vdd, "array_fit.txt"), "array_fit", folder)
    array = read_rows(folder / "array_fit.txt", CODES)
    params = array_params(array)
    run_ngspice(model_ac_deck(params, vdd, "model_fit.txt"), "model_fit", folder)
    model = read_rows(folder / "model_fit.txt", CODES)

    c_array = [array[k][1] / w for k in CODES]
    c_model = [model[k][1] / w for k in CODES]
    # the simulated model against its own equation: a wrong OSDI evaluation shows here
    eq_error, _ = cap_error_pct(c_model, model_caps(params))
    error, at = cap_error_pct(c_model, c_array)
    best_array, _ = best_code([array[k][2] for k in CODES])
    best_model, _ = best_code([model[k][2] for k in CODES])
    peak_array = peak_code([array[k][2] for k in CODES])
    peak_model = peak_code([model[k][2] for k in CODES])
    print(f"cap_error_pct = {error:.4g}")
    print(f"cap_error_code = {at}")
    print(f"model_equation_error_pct = {eq_error:.3g}")
    print(f"c0_pf = {params['c0'] * 1e12:.6g}")
    print(f"lsb_ff = {(c_array[31] - c_array[0]) / 31 * 1e15:.6g}")
    for b in range(5):
        print(f"dc{b}_ff = {params[f'dc{b}'] * 1e15:.6g}")
    print(f"q_cmax_array = {array[31][1] / array[31][0]:.5g}")
    print(f"q_cmax_model = {model[31][1] / model[31][0]:.5g}")
    print(f"best_code_array = {best_array}")
    print(f"best_code_model = {best_model}")
    print(f"peak_code_array = {peak_array:.4f}")
    print(f"peak_code_model = {peak_model:.4f}")
    print(f"peak_code_diff = {abs(peak_model - peak_array):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        sys.exit(1)
