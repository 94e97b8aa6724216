"""Command bench read_pair: the detector chain through the real comparison sequence, at one corner.

1. The tank's amplitude at each code: cal_top's 32 AC analyses of the whole core with the bench's coil (DC
   supply, detector in its calibration state). The peak p (a parabola through the best code and its neighbours)
   gives the one-code step near the peak: the reads at p - 1.5 and p - 0.5 (rose) and at p + 0.5 and p + 1.5
   (fell), amplitudes interpolated between codes (design review L2, T4; architecture, "Budgets").
2. The transient: bias_ref, pkdet, the core's filter resistor, sh_bp and cmp_sa (DN on INP, as in the core), the
   supply ramping in 1 us, reset levels until 3 us after it reaches 95%, the 790 MHz tone from 300 ohm (standing
   for the loaded tank) from 100 ns before, its amplitude stepped at each code-change instant (t = 0 and 100 ns of
   a comparison) with 2 ns ramps; every control from a 0/VDD source with 0.2 ns edges through 1 kohm. Five warm-up
   comparisons with a bisection-like history, then (a) equal amplitudes, (b) one code up the slope (rose), (c) one
   code down (fell), then a 375 ns read for the standing ripple.
Figures: read_difference_mv = |DP - DN| of (a), 0.2 ns before CK rises; code_signal_mv = the smaller of (b)'s
DN - DP and (c)'s DP - DN (a wrong sign is negative); cmpo_rose_v, cmpo_fell_v (CMPO after the decisions of (b) and
(c)); ripple_mv (p-p at the S/H input pin over the last 20 ns of the long read; ripple_x_mv the same at P's plate;
ripple_detrended_mv, ripple_x_detrended_mv about the window's least-squares line); held_drift_mv (P's held output from 2 ns after its T opens to the decision, across N's reset
and acquisition: the comparator's hold of its inputs, design review T1); idd_drst_ua (pkdet's supply current over the last 15 ns of a reset); dp/dn extremes; power;
tone_steps_at_ceiling_pct and tone_step_min_ps (the solver's steps from the first comparison on).
SLOT_TUNE_SOLVER names the transient's solver setting (SOLVERS below; unset or "first" is the bench's own);
benches/solver_check.py compares settings (runs/read_pair_solver.csv).
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from cal_top import BenchError, ac_deck, read_ac, read_table, run_ngspice  # noqa: E402
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.calibration import best_code, one_code_step, peak_to_peak, ripple_pp  # noqa: E402

F_TONE = 790e6
T_RAMP = 1e-6
T0 = 0.95 * T_RAMP + 3e-6        # the first comparison starts where cal_top releases reset
T_CMP = 250e-9
EDGE = 0.2e-9                    # control edges
R_TANK = 300.0                   # source impedance standing for the loaded tank at the detector's input
WARMUP = 5
# Transient solver settings: (integration method, step ceiling, reltol or None for ngspice's 1e-3); abstol stays at
# 1e-12 in all of them (see tran_deck). Figures: runs/read_pair_solver.csv and the design notes (the detector chain's
# items 21, 22 and 27).
SOLVERS = {
    # the bench's own: Gear at a sixteenth of the tone's period
    "first": ("gear", 1 / (16 * F_TONE), None),
    # the reference
    "trap_t32": ("trap", 1 / (32 * F_TONE), None),
    # trapezoidal at T/8: steps cut at fast, the grid's phase lost
    "trap_t8": ("trap", 1 / (8 * F_TONE), None),
    # Gear at T/8: steps cut at tt too
    "gear_t8": ("gear", 1 / (8 * F_TONE), None),
    # trapezoidal at T/16: past 15 minutes at fast
    "trap_t16": ("trap", 1 / (16 * F_TONE), None),
    # earlier settings, kept to repeat recorded runs; none divides the tone's period
    "grid_0p2": ("trap", 0.2e-9, None),
    "second": ("gear", 0.2e-9, None),
    "trap_fine": ("trap", 0.05e-9, 1e-4),
    "gear_fine": ("gear", 0.05e-9, 1e-4),
    "trap_finer": ("trap", 0.025e-9, 1e-4),
    "gear_finer": ("gear", 0.025e-9, 1e-4),
}
SOLVER = os.environ.get("SLOT_TUNE_SOLVER", "") or "first"


def schedule(amp):
    """Per comparison: (amplitude at k, amplitude at k + 1, long read?)."""
    r1, r2, f1, f2, top = amp["r1"], amp["r2"], amp["f1"], amp["f2"], amp["top"]
    warm = [(r1, r2), (f1, f2), (r2, r1), (r1, r2), (f1, f2)][:WARMUP]
    return [(a, b, False) for a, b in warm] + [(r2, r2, False), (r1, r2, False), (f1, f2, False), (top, top, True)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def controls(vdd, comps):
    """Control waveforms (architecture, "One comparison"), times from each comparison's start."""
    def level(events, start_high):
        # events: list of (time, new level 0/1); levels ramp with the supply before T0
        pts = [(0.0, 0.0), (T_RAMP, vdd if start_high else 0.0)]
        cur = start_high
        for t, new in events:
            if new != cur:
                pts += [(t, vdd if cur else 0.0), (t + EDGE, vdd if new else 0.0)]
                cur = new
        return pwl(pts)

    shr, drst, shp, shn, ck = [], [], [], [], []
    for n, (_, _, long_read) in enumerate(comps):
        t = T0 + n * T_CMP
        shr += [(t, 1), (t + 25e-9, 0)]
        drst += [(t + 25e-9, 1), (t + 50e-9, 0)]
        shp += [(t + 25e-9, 1)]
        if long_read:
            shp += [(t + 400e-9, 0)]
            break
        shp += [(t + 100e-9, 0)]
        drst += [(t + 125e-9, 1), (t + 150e-9, 0)]
        shn += [(t + 125e-9, 1), (t + 200e-9, 0)]
        ck += [(t + 225e-9, 1), (t + 250e-9, 0)]
    # the reset state is the first comparison's first half cycle (the logic holds DRST low in reset)
    return {"SHR": level(shr, True), "DRST": level(drst, False), "SHP": level(shp, False),
            "SHN": level(shn, False), "CK": level(ck, False)}


def envelope(comps):
    pts = [(0.0, 0.0), (T0 - 100e-9, 0.0)]
    first = comps[0][0]
    pts.append((T0 - 100e-9 + 2e-9, first))
    level = first
    for n, (a, b, long_read) in enumerate(comps):
        t = T0 + n * T_CMP
        for when, new in ((t, a), (t + 100e-9, b)):
            if long_read and when > t:
                break
            pts += [(when, level), (when + 2e-9, new)]
            level = new
    return pwl(pts)


def tran_deck(header, netlist, vdd, comps, t_stop):
    ctl = controls(vdd, comps)
    # Step ceiling a whole fraction of the tone's period: the solver runs at the ceiling while the tone runs, so a
    # ceiling that does not divide the period slides against the tone and beats with it (0.2 ns: every 79 periods,
    # a 0.7 mV p-p false modulation at the S/H input), and a step cut by the error control moves the grid's phase
    # (trapezoidal at T/8 cut a fifth of them at fast). abstol stays at ngspice's 1e-12: 1e-10 let a floating S/H
    # output gather a false 0.41 mV (cmp_offset, nominal, tt).
    method, tmax, reltol = SOLVERS[SOLVER]
    opts = ".options abstol=1e-12" + (f" reltol={reltol:g}" if reltol else "") + (" method=gear" if method == "gear" else "")
    lines = ["* read_pair: the detector chain through the comparison sequence",
             f".include {header}", f".include {netlist}", f".param vdd={vdd}",
             f"VSUP VS 0 pwl(0 0 {T_RAMP:g} {{vdd}})", "RSUP VS VDD 0.5",
             "VIDET VDD VDD_DET 0", "VISH VDD VDD_SH 0", "VICMP VDD VDD_CMP 0",
             f"VEN ENS 0 pwl(0 0 {T_RAMP:g} {{vdd}})", "REN ENS EN 1k",
             "XREF VDD 0 EN IBD VBD VCM VOFF bias_ref",
             "XDET VDD_DET 0 IN DOUT EN DRST IBD VBD VOFF pkdet",
             "XRLP DOUT DLP 0 sky130_fd_pr__res_high_po W=0.35 L=8",
             "XSH VDD_SH 0 DLP VCM SHR SHP SHN DP DN sh_bp",
             "XCMP VDD_CMP 0 DN DP CK CMPO cmp_sa",
             "CLOGIC CMPO 0 5f",
             "Cw_dout DOUT 0 3f", "Cw_dp DP 0 2f", "Cw_dn DN 0 2f", "Cw_voff VOFF 0 10f",
             f"VENV ENV 0 {envelope(comps)}",
             f"BTONE TONE 0 V = v(env)*sin(2*pi*{F_TONE:g}*(time - {T0 - 100e-9:.6g}))",
             f"RTANK TONE IN {R_TANK:g}"]
    for name, wave in ctl.items():
        lines += [f"V{name} {name}S 0 {wave}", f"R{name} {name}S {name} 1k"]
    lines += [opts, f".tran 50p {t_stop:.6g} 0 {tmax:g}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              "save v(dp) v(dn) v(dlp) v(xsh.xp) v(dout) v(cmpo) v(vdd) v(ck) v(drst) v(vcm) v(ibd) i(videt) i(vish) i(vicmp)",
              "run",
              "wrdata steps.txt v(vdd)",
              "linearize",
              "wrdata pair.txt v(dp) v(dn) v(dlp) v(xsh.xp) v(dout) v(cmpo) v(vdd) v(ck) v(drst) v(vcm) v(ibd) "
              "i(videt) i(vish) i(vicmp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    if SOLVER not in SOLVERS:
        raise BenchError(f"SLOT_TUNE_SOLVER={SOLVER!r} is not one of {sorted(SOLVERS)}")
    print(f"solver: {SOLVER} {SOLVERS[SOLVER]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the AC deck includes slot_tune_core over the cells in the netlist
    (folder / "cal_ac.txt").unlink(missing_ok=True)
    run_ngspice(ac_deck(header, netlist, vdd), "cal_ac", folder)
    mags = read_ac(folder / "cal_ac.txt")
    best, ratio = best_code(mags)
    amp = one_code_step(mags)
    print(f"best_code = {best}")
    print(f"peak_code = {amp['peak']:.4g}")
    print(f"sweep_max_over_min = {ratio:.6g}")
    print(f"step_rose_pct = {100 * (amp['r2'] / amp['r1'] - 1):.6g}")
    print(f"step_fell_pct = {100 * (1 - amp['f2'] / amp['f1']):.6g}")
    print(f"amp_top_v = {amp['top']:.6g}")

    comps = schedule(amp)
    t_stop = T0 + (len(comps) - 1) * T_CMP + 410e-9
    run_ngspice(tran_deck(header, netlist, vdd, comps, t_stop), "pair_tran", folder)
    w = read_table(folder / "pair.txt")
    t = w["time"]
    # the solver's own time points while the tone runs: on a ceiling that divides the tone's period, steps held at the
    # ceiling keep one phase of the tone (a cut step moves the grid's phase)
    raw = read_table(folder / "steps.txt")["time"]
    tone = np.diff(raw[raw >= T0])
    print(f"tone_steps_at_ceiling_pct = {100 * float(np.mean(tone > 0.999 * SOLVERS[SOLVER][1])):.4g}")
    print(f"tone_step_min_ps = {float(tone.min()) * 1e12:.4g}")

    def at(name, when):
        if not t[0] <= when <= t[-1]:
            raise BenchError(f"t = {when:g} is outside the transient")
        return float(np.interp(when, t, w[name]))

    start = [T0 + n * T_CMP for n in range(len(comps))]
    dd = {}
    for label, n in (("equal", WARMUP), ("rose", WARMUP + 1), ("fell", WARMUP + 2)):
        dd[label] = at("v(dp)", start[n] + 225e-9 - 0.2e-9) - at("v(dn)", start[n] + 225e-9 - 0.2e-9)
        print(f"dp_dn_{label}_mv = {dd[label] * 1e3:.6g}")
    print(f"read_difference_mv = {abs(dd['equal']) * 1e3:.6g}")
    print(f"code_signal_mv = {min(-dd['rose'], dd['fell']) * 1e3:.6g}")
    print(f"cmpo_rose_v = {at('v(cmpo)', start[WARMUP + 1] + 249e-9):.6g}")
    print(f"cmpo_fell_v = {at('v(cmpo)', start[WARMUP + 2] + 249e-9):.6g}")
    for n in range(WARMUP):
        print(f"dp_dn_warm{n}_mv = {(at('v(dp)', start[n] + 224.8e-9) - at('v(dn)', start[n] + 224.8e-9)) * 1e3:.6g}")
    # the last 20 ns of the long read, before P's T opens at its t = 400 ns
    window = (start[-1] + 380e-9, start[-1] + 399.8e-9)
    # plain p-p (the row), and p-p about the window's least-squares line (the standing ripple without what the
    # plate still settles there)
    print(f"ripple_mv = {peak_to_peak(t, w['v(dlp)'], *window) * 1e3:.6g}")
    print(f"ripple_x_mv = {peak_to_peak(t, w['v(xsh.xp)'], *window) * 1e3:.6g}")
    print(f"ripple_detrended_mv = {ripple_pp(t, w['v(dlp)'], *window) * 1e3:.6g}")
    print(f"ripple_x_detrended_mv = {ripple_pp(t, w['v(xsh.xp)'], *window) * 1e3:.6g}")
    n_eq = start[WARMUP]
    # the reset (25 ns): the detector's output and P's plate at its end, 0.2 ns before DRST falls
    print(f"out_reset_mv = {at('v(dout)', n_eq + 49.8e-9) * 1e3:.6g}")
    print(f"x_reset_mv = {at('v(xsh.xp)', n_eq + 49.8e-9) * 1e3:.6g}")
    # IBD's excursion over the equal comparison (design review L2: kicked ~38 mV at each fall of DRST)
    sel_c = (t >= n_eq) & (t <= n_eq + T_CMP)
    print(f"ibd_kick_mv = {float(np.ptp(w['v(ibd)'][sel_c])) * 1e3:.6g}")
    sel = (t >= n_eq + 135e-9) & (t <= n_eq + 150e-9)
    print(f"idd_drst_ua = {float(np.mean(w['i(videt)'][sel])) * 1e6:.6g}")
    meas = (t >= start[WARMUP]) & (t <= start[WARMUP] + 3 * T_CMP)
    vmean = float(np.mean(w["v(vdd)"][meas]))
    print(f"pkdet_power_uw = {float(np.mean(w['i(videt)'][meas])) * vmean * 1e6:.6g}")
    print(f"sh_cmp_power_uw = {float(np.mean(w['i(vish)'][meas] + w['i(vicmp)'][meas])) * vmean * 1e6:.6g}")
    for node in ("dp", "dn"):
        v = w[f"v({node})"][t >= start[0]]
        print(f"{node}_min_v = {v.min():.6g}")
        print(f"{node}_max_v = {v.max():.6g}")
    cm = 0.5 * (at("v(dp)", n_eq + 224.8e-9) + at("v(dn)", n_eq + 224.8e-9))
    print(f"common_mode_v = {cm:.6g}")
    # held-input drift (design review T1): P's output from just after its T opens (t = 100 ns) to the decision
    # (224.8 ns), across N's reset and acquisition, in the equal-amplitude comparison
    print(f"held_drift_mv = {(at('v(dp)', n_eq + 224.8e-9) - at('v(dp)', n_eq + 102e-9)) * 1e3:.6g}")
    print(f"vcm_v = {at('v(vcm)', n_eq + 224.8e-9):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, KeyError, OSError) as error:
        print(f"read_pair: {error}", file=sys.stderr)
        sys.exit(1)
