"""Command bench model_cal: one mismatch draw calibrated by the model with the logic (row model_yield).

One ngspice run of the draw's blocks on transistors (signoff's seed), then one model run with the logic:
1. The array (dtc_driver, dtc_array on bias_ref's VOFF) in the bench's tank: AC at code 0 and each bit alone,
   which set the model array's C and loss; then the three codes around the peak that their sum predicts (the
   branches are independent: model_fit shows the sum against all 32 codes), the draw's best code among them.
2. A transient of sh_bp + cmp_sa and, beside them, pkdet (its filter and an S/H half as load), on one bias_ref:
   comparisons of the real sequence with the step dv between the two reads at the S/H input set by a bisection
   in ngspice's control language between comparisons (the S/H and comparator offset, benches/cmp_offset.sp's
   measurement in one run); then, on biases as settled as cal_top's at reset release, the detector reads no
   tone and a tone at two amplitudes near the draw's peak amplitude (its no-tone level, a power-law transfer
   through the three, and its settling).
3. The model chain (benches/modelchain.py) with those parameters and the logic through d_cosim.
Prints landed, final_code, best_code, peak_code and the fitted figures; writes $SIGNOFF_DIR/model_cal.json.
"""
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cal_top import EDGE, F_TONE, L_COIL, Q_COIL, R_SERIES, R_SOURCE, V_TONE, BenchError, run_ngspice  # noqa: E402
from modelchain import (array_params, array_tank_lines, chain_deck, parse_figures, read_rows, run_model,  # noqa: E402
                        signoff_env)
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.calibration import landing, rising_edges  # noqa: E402
from slotmeas.model import bracket_middle, first_order, peak_code, power_law, tank_amplitude  # noqa: E402

BASIS = [0, 1, 2, 4, 8, 16]
W = 2 * math.pi * F_TONE
# the detector's two tone reads: the draw's tank amplitude at its best code (its AC) and this share of it
A_LOW_SHARE = 0.8
# the offset's bisection: comparisons of 250 ns (architecture, "One comparison"), one to warm up, then
# BISECTIONS over +/-DV_SPAN (a last bracket of 187.5 uV; the offset's sigma is ~0.5 mV at slow)
T_CMP0 = 0.35e-6
DV_SPAN = 3e-3
BISECTIONS = 5
T_CMP_END = T_CMP0 + (BISECTIONS + 1) * 250e-9
# detector reads (s) from 3 us after the supply reaches 95%, as cal_top releases reset (the sink's gate IBD still
# moves ~15 mV from 1 to 2 us after a 0.3 us ramp at slow): one with no tone (DRST falls at T_ZERO + 50 ns,
# acquisition to + 100 ns), then the tone's two: a tone step at t0, DRST high from t0 + 25 ns to t0 + 50 ns,
# acquisition to t0 + 100 ns; the tone runs only for them
T_SUPPLY = 0.3e-6
T_ZERO = max(0.95 * T_SUPPLY + 3e-6, T_CMP_END)
T_DET = (T_ZERO + 100e-9, T_ZERO + 200e-9)
FIT_STEP = 15e-9
V_IN = 0.4  # the S/H input's level during the reads, as in benches/cmp_offset.sp


def array_deck(header, netlist, vdd, out):
    r_src = R_SOURCE + R_SERIES
    y_coil = 1 / complex(W * L_COIL / Q_COIL, W * L_COIL)
    lines = ["* model_cal: the draw's array in the bench's tank", f".include {header}", f".include {netlist}",
             *array_tank_lines(vdd), ".control", "set numdgt=10", "setplot const"]
    for code in BASIS:
        lines += [f"alter VB{b} dc = {((code >> b) & 1) * vdd:g}" for b in range(5)]
        lines += [f"ac lin 1 {F_TONE:g} {F_TONE:g}", *_read_ac(), "setplot const", "destroy all",
                  f"let gr{code} = $yretxt", f"let gi{code} = $yimtxt", f'echo "{code} $yretxt $yimtxt $magtxt" >> {out}']
    # the sum over bits of the basis admittances, and the tank's |1 + R Y| at each code (smallest = peak)
    lines += ["let dmin = 1e30", "let kbest = -1", "let k = 0", "while k < 32",
              "  let g = gr0", "  let bi = gi0"]
    for b in range(5):
        lines += [f"  let bit = floor(k / {2 ** b}) - 2 * floor(k / {2 ** (b + 1)})",
                  f"  let g = g + bit * (gr{2 ** b} - gr0)", f"  let bi = bi + bit * (gi{2 ** b} - gi0)"]
    lines += [f"  let d = (1 + {r_src:g} * (g + {y_coil.real:.10g})) ^ 2 + ({r_src:g} * (bi - {-y_coil.imag:.10g})) ^ 2",
              "  if d < dmin", "    let dmin = d", "    let kbest = k", "  end", "  let k = k + 1", "end",
              'echo "predicted_best = $&kbest"',
              "let kn = kbest - 1", "while kn <= kbest + 1", "  if kn >= 0", "  if kn <= 31"]
    for b in range(5):
        lines += [f"    let x{b} = (floor(kn / {2 ** b}) - 2 * floor(kn / {2 ** (b + 1)})) * {vdd}",
                  f"    alter VB{b} dc = $&x{b}"]
    lines += ['    set kntxt = "$&kn"', f"    ac lin 1 {F_TONE:g} {F_TONE:g}", *["    " + x for x in _read_ac()],
              "    setplot const", "    destroy all", f'    echo "$kntxt $yretxt $yimtxt $magtxt" >> near_{out}',
              "  end", "  end", "  let kn = kn + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_ac():
    """Control lines after an AC analysis: the array's admittance and |V(RF)| into strings."""
    return ["let ya = i(vsense) / v(rfa)", "let yre = real(ya)", "let yim = imag(ya)", "let mag = abs(v(rf))",
            'set yretxt = "$&yre"', 'set yimtxt = "$&yim"', 'set magtxt = "$&mag"']


def _pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def _pulses(edges, vdd, t_end):
    """PWL of a 0/VDD control with 0.2 ns edges: edges = [(t, level)], starting low."""
    points, level = [(0, 0)], 0
    for t, new in edges:
        points += [(t, level * vdd), (t + 0.2e-9, new * vdd)]
        level = new
    return _pwl(points + [(t_end, level * vdd)])


def blocks_deck(header, netlist, vdd, a_high):
    """sh_bp + cmp_sa through the offset's bisection, then pkdet reading no tone, a_high * A_LOW_SHARE and a_high,
    on one bias_ref (EN high from the supply ramp)."""
    a_low = A_LOW_SHARE * a_high
    n = BISECTIONS + 1
    t_end = T_DET[1] + 110e-9
    ctl = {k: [] for k in ("shr", "shp", "shn", "ck")}
    shin = [(0, 0)]
    for j in range(n):
        tc = T_CMP0 + j * 250e-9
        ctl["shr"] += [(tc, 1), (tc + 25e-9, 0)]
        ctl["shp"] += [(tc + 25e-9, 1), (tc + 100e-9, 0)]
        ctl["shn"] += [(tc + 125e-9, 1), (tc + 200e-9, 0)]
        ctl["ck"] += [(tc + 225e-9, 1), (tc + 250e-9, 0)]
        # the S/H input as the detector drives it: 0 while DRST is high, V_IN while P and N read; VDV adds dv
        # to N's read
        shin += [(tc + 50e-9, 0), (tc + 51e-9, V_IN), (tc + 125e-9, V_IN), (tc + 126e-9, 0), (tc + 150e-9, 0),
                 (tc + 151e-9, V_IN), (tc + 225e-9, V_IN), (tc + 226e-9, 0)]
    t0, t1 = T_DET
    drst = [(0, 1), (T_ZERO + 50e-9, 0), (T_ZERO + 100e-9, 1), (t0 + 50e-9, 0), (t1 + 25e-9, 1), (t1 + 50e-9, 0)]
    # the second tone source starts 100 ns (79 whole periods) after the first, in phase with it
    lines = ["* model_cal: pkdet's transfer and the S/H and comparator offset", f".include {header}",
             f".include {netlist}",
             f"VDD vdd 0 pwl(0 0 {T_SUPPLY:g} {vdd})", "XREF vdd 0 en ibd vbd vcm voff bias_ref",
             f"VT1 ta 0 sin(0 {a_low:.6g} {F_TONE:g} {t0:g})", f"VT2 tb ta sin(0 {a_high - a_low:.6g} {F_TONE:g} {t1:g})",
             "RT tb in 50", "REN vdd en 1k", "XDET vdd 0 in dout en drsti ibd vbd voff pkdet",
             "XRLP dout dlp 0 sky130_fd_pr__res_high_po W=0.35 L=8",
             # the detector's load: an S/H half reading (SHP high), as in the core
             "XSHL vdd 0 dlp vcm 0 shpl 0 dpl dnl sh_bp", "RSHPL vdd shpl 1k",
             f"VDR drs 0 pwl({_drst_pwl(drst, vdd, t_end)})", "RDR drs drsti 1k",
             f"VIN shs 0 pwl({_pwl(shin + [(t_end, 0)])})",
             f"VDV shs2 shs pulse({_dv_pulse(1, 0)})",
             "XRF shs2 shin 0 sky130_fd_pr__res_high_po W=0.35 L=8",
             *[f"V{k.upper()} {k}s 0 pwl({_pulses(v, vdd, t_end)})" for k, v in ctl.items()],
             *[f"R{k.upper()} {k}s {k} 1k" for k in ctl],
             "XSH vdd 0 shin vcm shr shp shn dp dn sh_bp", "XCMP vdd 0 dn dp ck cmpo cmp_sa", "CLOGIC cmpo 0 5f",
             "CWDP dp 0 2f", "CWDN dn 0 2f",
             f".tran 0.1n {t_end:.6g} 0 1n", ".control", "set numdgt=10",
             f"let lo = {-DV_SPAN:g}", f"let hi = {DV_SPAN:g}",
             f"stop when time > {T_CMP0 + 248e-9:.6g}", "run"]
    # each comparison: dv = the bracket's middle on N's read, then CMPO just before CK falls
    for j in range(1, n):
        lines += ["let mid = (lo + hi) / 2", f"alter @vdv[pulse] = [ {_dv_pulse(j, '$&mid')} ]", "delete all",
                  f"stop when time > {T_CMP0 + j * 250e-9 + 249e-9:.6g}", "resume",
                  "let vo = v(cmpo)[length(v(cmpo)) - 1]", f'echo "cmpo_{j} = $&vo"',
                  f"if vo > {vdd / 2:g}", "  let hi = mid", "else", "  let lo = mid", "end"]
    lines += ["delete all", "resume", 'echo "offset_lo = $&lo"', 'echo "offset_hi = $&hi"']
    for name, t in _det_samples():
        lines += [f"meas tran {name} find v(dlp) at={t:.6g}"]
    lines += [f'echo "{name} = $&{name}"' for name, _ in _det_samples()]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _dv_pulse(j, level):
    """VDV's pulse parameters: `level` on N's read (150 to 225 ns into each comparison) from comparison j on."""
    return f"0 {level} {T_CMP0 + j * 250e-9 + 150e-9:.6g} 1e-9 1e-9 74e-9 250e-9"


def _drst_pwl(levels, vdd, t_end):
    points, level = [], levels[0][1]
    points.append((0, level * vdd))
    for t, new in levels[1:]:
        points += [(t, level * vdd), (t + 0.2e-9, new * vdd)]
        level = new
    return _pwl(points + [(t_end, level * vdd)])


def _det_samples():
    """(name, t): three samples FIT_STEP apart ending at each acquisition's end, and three in the last reset."""
    out = [(f"z_{k}", T_ZERO + 100e-9 - (2 - k) * FIT_STEP) for k in range(3)]
    for i, t0 in enumerate(T_DET):
        end = t0 + 100e-9
        out += [(f"a{i}_{k}", end - (2 - k) * FIT_STEP) for k in range(3)]
    t1 = T_DET[1]
    out += [(f"r_{k}", t1 + 25e-9 + 5e-9 + k * 7.5e-9) for k in range(3)]
    return out


def detector_params(fig, a_low, a_high):
    """pkdet's transfer (no-tone level, gain and exponent), acquisition and reset settling from the transient's
    samples: each read's settled level from its three samples."""
    levels, taus = [], []
    for name in ("z", "a0", "a1"):
        y_inf, tau = first_order(*(fig[f"{name}_{k}"] for k in range(3)), FIT_STEP)
        levels.append(y_inf)
        taus.append(tau)
    gain, expo = power_law(levels[0], a_low, levels[1], a_high, levels[2])
    v_rst, tau_rst = first_order(*(fig[f"r_{k}"] for k in range(3)), 7.5e-9)
    return {"det_gain": gain, "det_expo": expo, "det_vz": levels[0], "det_tau": float(np.mean(taus[1:])),
            "det_tau_rst": tau_rst, "det_rst": v_rst}


def offset(fig, vdd):
    """The S/H and comparator offset at the S/H input: the bisection's last bracket. A decision off the rails 24 ns
    after CK rises is a near-tie (dv within the latch's metastable window of the trip point): it is read at VDD / 2
    as the logic's bridge reads it, and counted."""
    off_rail = 0
    for j in range(1, BISECTIONS + 1):
        v = fig[f"cmpo_{j}"]
        if not -0.1 * vdd < v < 1.1 * vdd:
            raise MeasurementError(f"decision {j} at {v:g} V is outside the rails")
        off_rail += min(abs(v), abs(v - vdd)) > 0.1 * vdd
    return bracket_middle(fig["offset_lo"], fig["offset_hi"], DV_SPAN), off_rail


def chain_result(path, vdd):
    """Final code, landing edge and no_tone (after the 32nd edge) of the model chain's waveforms."""
    with open(path) as handle:
        names = [n.lower() for n in handle.readline().split()]
        data = np.loadtxt(handle)
    w = {name: data[:, k] for k, name in enumerate(names)}
    t = w["time"]
    reset_rise = rising_edges(t, w["v(rstn)"], vdd / 2)[0]
    final, edge = landing(t, w["v(clk)"], [w[f"v(c{b})"] for b in range(4, -1, -1)], reset_rise, vdd, EDGE)
    return final, edge, int(w["v(notone)"][-1] > vdd / 2)


def fit_array(folder, header, netlist, vdd, name="cal_array"):
    """The model array's parameters from AC at code 0 and each bit alone, and the transistors' rows at the codes
    around the peak that their sum predicts ({code: row})."""
    for out in ("basis.txt", "near_basis.txt"):
        (folder / out).unlink(missing_ok=True)
    run_ngspice(array_deck(header, netlist, vdd, "basis.txt"), name, folder)
    params = array_params(read_rows(folder / "basis.txt", BASIS))
    return params, read_rows(folder / "near_basis.txt", _near_codes(folder / "near_basis.txt"))


def fit_blocks(params, folder, header, netlist, vdd, a_high, name="cal_blocks"):
    """Adds the detector's transfer and the S/H and comparator offset to params; returns the near-tie count."""
    fig = parse_figures(run_ngspice(blocks_deck(header, netlist, vdd, a_high), name, folder))
    params.update(detector_params(fig, A_LOW_SHARE * a_high, a_high))
    params["offset"], off_rail = offset(fig, vdd)
    return off_rail


def main():
    start = time.monotonic()
    folder, header, netlist, vdd = signoff_env()
    (folder / "chain.txt").unlink(missing_ok=True)
    params, near = fit_array(folder, header, netlist, vdd)
    t_array = time.monotonic() - start
    # the draw's best code among the simulated codes around the peak; it must not sit at their edge
    codes = sorted(near)
    mags = [near[k][2] for k in codes]
    best = codes[int(np.argmax(mags))]
    if best != codes[1] and 0 < best < 31:
        raise MeasurementError(f"the peak of codes {codes} is at their edge ({best})")
    # the sum's own amplitude at those codes against the transistors' (superposition)
    sum_err = max(abs(_sum_amplitude(params, k) / near[k][2] - 1) for k in codes)
    peak = peak_code(mags) + codes[0] if len(codes) == 3 else float(best)

    a_high = max(mags)
    off_rail = fit_blocks(params, folder, header, netlist, vdd, a_high)
    # the detector's slope at the peak's amplitude (V/V), the figure that scales a comparison's signal
    slope = params["det_gain"] * params["det_expo"] * a_high ** (params["det_expo"] - 1)
    t_blocks = time.monotonic() - start

    run_model(chain_deck(params, vdd, "chain.txt"), "cal_chain", folder)
    final, edge, no_tone = chain_result(folder / "chain.txt", vdd)
    landed = int(abs(final - best) <= 1)
    elapsed = time.monotonic() - start
    record = {"seed": int(os.environ.get("SIGNOFF_SEED", "0") or 0), "corner": os.environ.get("SIGNOFF_CORNER", ""),
              "best_code": best, "final_code": final, "landed": landed, "no_tone": no_tone,
              "c0_pf": params["c0"] * 1e12, "lsb_ff": (params["dc0"] + params["dc1"] + params["dc2"] + params["dc3"]
                                                       + params["dc4"]) / 31 * 1e15,
              "q_cmax": _q_cmax(params), "det_gain": slope, "offset_mv": params["offset"] * 1e3,
              "peak_code": peak}
    (folder / "model_cal.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    print(f"landed = {landed}")
    print(f"final_code = {final}")
    print(f"best_code = {best}")
    print(f"landing_edge = {edge}")
    print(f"no_tone = {no_tone}")
    print(f"peak_code = {peak:.4f}")
    print(f"offset_mv = {params['offset'] * 1e3:.4g}")
    print(f"decisions_off_rail = {off_rail}")
    print(f"det_gain = {slope:.5g}")
    print(f"det_expo = {params['det_expo']:.4g}")
    print(f"det_vz_mv = {params['det_vz'] * 1e3:.4g}")
    print(f"det_rst_mv = {params['det_rst'] * 1e3:.4g}")
    print(f"det_tau_ns = {params['det_tau'] * 1e9:.4g}")
    print(f"c0_pf = {record['c0_pf']:.6g}")
    print(f"lsb_ff = {record['lsb_ff']:.6g}")
    print(f"superposition_error_pct = {sum_err * 100:.3g}")
    print(f"array_s = {t_array:.3g}")
    print(f"blocks_s = {t_blocks - t_array:.3g}")
    print(f"sample_s = {elapsed:.3g}")
    return 0


def _near_codes(path):
    if not path.exists():
        raise BenchError(f"{path} was not written: the peak search did not run")
    return [int(float(line.split()[0])) for line in path.read_text().splitlines() if line.strip()]


def _sum_amplitude(params, code):
    g = params["g0"] + sum(params[f"dg{b}"] for b in range(5) if (code >> b) & 1)
    c = params["c0"] + sum(params[f"dc{b}"] for b in range(5) if (code >> b) & 1)
    return tank_amplitude(g, c, L_COIL, Q_COIL, R_SOURCE + R_SERIES, V_TONE, F_TONE)


def _q_cmax(params):
    g = params["g0"] + sum(params[f"dg{b}"] for b in range(5))
    c = params["c0"] + sum(params[f"dc{b}"] for b in range(5))
    return W * c / g


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        sys.exit(1)
