"""Command bench cal_top: the whole core calibrating with its logic, at one corner.

1. The reference: 32 AC analyses at 790 MHz of one core with a DC supply, its code from DC
   sources and the detector in its calibration state, in a deck of its own (design review DR1);
   the best code is the argmax of |V(RF)|, and a flat sweep is refused.
2. The transient: one core with the logic through d_cosim (Icarus), the supply ramping in 1 us,
   RST_N rising 3 us after the supply reaches 95%, the 0 dBm tone from 100 ns before that, a
   20 MHz clock; every control with real edges through a source impedance.
It prints code_error, power_mw, the drift of the detector biases between the two holds of each comparison
(what moves DP - DN), the edge at which the final code lands, DP and DN extremes, the detuning between the
detector calibrating and parked (best code and capacitance in LSB), and exits non-zero when a simulation or a
measurement fails. The steps while the tone runs and the warp they imply (design review C1) are printed last.
Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.calibration import (best_code, code_at, hold_drifts, landing, mean_power, rising_edges,  # noqa: E402
                                  worst_abs)
from slotmeas.reads import acquisitions, level_deviation, read_errors, tone_amplitude  # noqa: E402
from slotmeas.warp import step_figures, steps_in, warp_fraction  # noqa: E402

F_TONE = 790e6
# The coil is fixed in the bench (not per corner): it resonates at 790 MHz with the core's
# capacitance at code 15.5 at typical, Q = 30 as a series resistance (architecture, "Budgets").
# L comes from `python3 benches/cal_top.py --coil` at tt on the extracted array: C(15.5) = 2.801 pF, L = 14.489 nH
# (2026-12-21, models configuration with dtc_array's layout key; design notes). 16.52 nH, sized on the array's
# schematic with estimated wire loads, put the extracted array's best code at 12.
L_COIL = float(os.environ.get("SLOT_TUNE_LCOIL", "14.49e-9"))
Q_COIL = 30.0
R_SOURCE, R_SERIES = 50.0, 1000.0
V_TONE = math.sqrt(8 * R_SOURCE * 1e-3)  # 0 dBm available from 50 ohm: open-circuit peak volts
T_RAMP = 1e-6           # supply ramp
T_RELEASE = 0.95 * T_RAMP + 3e-6   # RST_N rises 3 us after the supply reaches 95%
T_TONE = T_RELEASE - 100e-9        # the tone starts 100 ns before (CI time, DR10)
T_CLK = 50e-9
CLK_DELAY = 10e-9       # first rising clock edge; RST_N's midpoint lies 9.5 ns before an edge
EDGE = 32
# The tone's phase (degrees) at its start; a recorded make target reruns at another (DR6).
TONE_PHASE = float(os.environ.get("SLOT_TUNE_TONE_PHASE", "0"))


class BenchError(RuntimeError):
    pass


def run_ngspice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    # hang guard only; signoff's `minutes` bounds the bench (design notes, the whole core's item 15)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=4 * 3600)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|error:)", line)
           or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {bad[:3]}")
    return text


def bits(code):
    return [(code >> b) & 1 for b in range(4, -1, -1)]  # B4..B0


UNITS = [f"xu4_{i}" for i in range(16)] + [f"xu3_{i}" for i in range(8)] + [f"xu2_{i}" for i in range(4)] + [
    "xu1_0", "xu1_1", "xu0_0"]
# Each unit's p-well starts the operating-point search at VSS, where R_W holds it (at ff, 85 C the search
# otherwise finds a false point with wells above VDD; design notes).
WELL_NODESET = [".nodeset " + " ".join(f"v(xcore.xarr.{u}_pw)=0" for u in UNITS)]
# Extra .options of the transient deck, for design runs outside signoff (e.g. "trtol=0.1"); empty in CI.
TRAN_OPTIONS = os.environ.get("SLOT_TUNE_TRAN_OPTIONS", "").split()
# KLU: the extracted array adds ~1,300 nets and ~7,000 elements to the core; the transient at tt took 17.5 minutes
# with ngspice's default sparse solver and 11.9 with KLU (design notes). No deck here runs .noise (KLU breaks it).
SOLVER = [".options klu"]


# The detector's states seen from RF: calibrating (enabled, acquiring, P's half reading, comparator reset) and
# parked after DONE (EN = 0, DRST = 1, SHR = 1, SHP = SHN = 0, CMPCK = 0).
STATES = {
    "cal": ["VEN EN 0 {vdd}", "VDRST DRST 0 0", "VSHR SHR 0 0", "VSHP SHP 0 {vdd}", "VSHN SHN 0 0", "VCK CMPCK 0 0"],
    "parked": ["VEN EN 0 0", "VDRST DRST 0 {vdd}", "VSHR SHR 0 {vdd}", "VSHP SHP 0 0", "VSHN SHN 0 0",
               "VCK CMPCK 0 0"],
}


def ac_deck(header, netlist, vdd, state="cal", out="cal_ac.txt"):
    """32 AC analyses of the core in a detector state, written to `out` as 'code |V(RF)|'."""
    lines = [f"* cal_top: best-code reference, 32 AC analyses at {F_TONE:g} Hz",
             f".include {header}", f".include {netlist}", f".include {ROOT}/cells/slot_tune_core.spice",
             f".param vdd={vdd}",
             "VDD VDD 0 {vdd}",
             "XCORE VDD 0 RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO slot_tune_core",
             f"LCOIL RF LX {L_COIL:.6g}", f"RCOIL LX 0 {2 * math.pi * F_TONE * L_COIL / Q_COIL:.6g}",
             f"VTONE T 0 dc 0 ac {V_TONE:.6g}", f"RSRC T T1 {R_SOURCE:g}", f"RSER T1 RF {R_SERIES:g}",
             *STATES[state], *[f"VB{b} B{b} 0 0" for b in range(5)],
             *WELL_NODESET, *SOLVER, ".control", "set numdgt=10", "setplot const", "let k = 0", "while k < 32"]
    # A fresh operating point for each code (reset first: it undoes alter); loop variables live in the
    # const plot.
    lines.append("  reset")
    for b in range(5):
        lines.append(f"  let x{b} = (floor(k / {2 ** b}) - 2 * floor(k / {2 ** (b + 1)})) * {vdd}")
        lines.append(f"  alter VB{b} dc = $&x{b}")
    lines += ["  ac lin 1 790meg 790meg", "  let mag = abs(v(rf))", '  set magtxt = "$&mag"',
              "  setplot const", "  destroy all", f'  echo "$&k $magtxt" >> {out}',
              "  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def port_deck(title, header, netlist, vdd):
    """The opening of a deck that drives the core's RF port with 1 V AC (no coil), the detector calibrating and
    the code from DC sources, up to its control block's first line."""
    return [title, f".include {header}", f".include {netlist}", f".include {ROOT}/cells/slot_tune_core.spice",
            f".param vdd={vdd}", "VDD VDD 0 {vdd}",
            "XCORE VDD 0 RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO slot_tune_core",
            "VPORT RF 0 dc 0 ac 1", *STATES["cal"], *[f"VB{b} B{b} 0 0" for b in range(5)], *WELL_NODESET, *SOLVER,
            ".control", "set numdgt=10"]


def coil_deck(header, netlist, vdd):
    """The core's admittance at RF at codes 15 and 16 (calibration state, no coil): the coil that
    resonates with their mean capacitance at 790 MHz is the bench's L_COIL."""
    lines = port_deck("* cal_top: the core's capacitance at codes 15 and 16, for the bench's coil", header, netlist, vdd)
    for code in (15, 16):
        lines.append("reset")
        lines += [f"alter VB{b} dc = {((code >> b) & 1) * vdd}" for b in range(5)]
        lines += ["ac lin 1 790meg 790meg", "let y = -i(vport)", f"let c{code} = imag(y) / (2 * pi * 790e6)",
                  f'echo "c_code{code} = $&c{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_deck(header, netlist, vdd):
    """The core's capacitance at RF at codes 0, 15 and 31, detector calibrating and parked (no coil)."""
    lines = port_deck("* cal_top: the core's capacitance with the detector calibrating and parked", header, netlist, vdd)
    parked = dict(zip(["VEN", "VDRST", "VSHR", "VSHP", "VSHN", "VCK"], [0, vdd, vdd, 0, 0, 0]))
    cal = dict(zip(["VEN", "VDRST", "VSHR", "VSHP", "VSHN", "VCK"], [vdd, 0, 0, vdd, 0, 0]))
    for name, levels in (("cal", cal), ("parked", parked)):
        for code in (0, 15, 31):
            lines.append("reset")
            lines += [f"alter {src} dc = {v}" for src, v in levels.items()]
            lines += [f"alter VB{b} dc = {((code >> b) & 1) * vdd}" for b in range(5)]
            lines += ["ac lin 1 790meg 790meg", "let y = -i(vport)", "let c = imag(y) / (2 * pi * 790e6)",
                      f'echo "c_{name}_{code} = $&c"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path):
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path}: garbled line {line!r}")
        rows[int(float(words[0]))] = float(words[1])
    if sorted(rows) != list(range(32)):
        raise BenchError(f"{path}: codes {sorted(rows)} are not 0..31")
    return [rows[k] for k in range(32)]


# SLOT_TUNE_EXTRA_SAVE: more nodes to save, for design runs outside signoff (e.g. "xcore.xdet.fg"); empty in CI.
SAVED = ["clk", "rstn", "xcore.g4", "xcore.g3", "xcore.g2", "xcore.g1", "xcore.g0", "xcore.dp", "xcore.dn",
         "xcore.vcm", "xcore.vbd", "xcore.ibd", "xcore.voff", "xcore.dout", "xcore.dlp", "rf", "drst", "shr", "shp", "shn",
         "cmpck", "en", "vdd"] + os.environ.get("SLOT_TUNE_EXTRA_SAVE", "").split()


def tran_deck(header, netlist, vdd, vvp):
    t_stop = T_RELEASE + CLK_DELAY + (EDGE + 1) * T_CLK + 20e-9
    lines = ["* cal_top: the core calibrating with its logic through d_cosim",
             f".include {header}", f".include {netlist}", f".include {ROOT}/cells/slot_tune_core.spice",
             f".param vdd={vdd}",
             # Supply: ramps in 1 us, through 0.5 ohm of package and grid.
             f"VSUP VS 0 pwl(0 0 {T_RAMP:g} {{vdd}})", "RSUP VS VDD 0.5",
             "XCORE VDD 0 RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO slot_tune_core",
             f"LCOIL RF LX {L_COIL:.6g}", f"RCOIL LX 0 {2 * math.pi * F_TONE * L_COIL / Q_COIL:.6g}",
             f"VTONE T 0 sin(0 {V_TONE:.6g} {F_TONE:g} {T_TONE:.6g} 0 {TONE_PHASE:g})", f"RSRC T T1 {R_SOURCE:g}",
             f"RSER T1 RF {R_SERIES:g}",
             # Clock and reset from the bench, with 200 ps edges through 1 kohm.
             f"VCLK CLKS 0 pulse(0 {{vdd}} {CLK_DELAY:g} 200p 200p {T_CLK / 2 - 200e-12:g} {T_CLK:g})",
             "RCLK CLKS CLK 1k", "CCLK CLK 0 5f",
             f"VRST RSTS 0 pwl(0 0 {T_RELEASE - 0.1e-9:g} 0 {T_RELEASE + 0.1e-9:g} {{vdd}})",
             "RRST RSTS RSTN 1k", "CRST RSTN 0 5f",
             # The logic: thresholds at mid-rail in, sky130_fd_sc_hd-like 150 ps edges out, each
             # output through 1 kohm (an hd buffer's output resistance) into the core.
             ".model adcb adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p",
             ".model dacb dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=2f t_rise=150p t_fall=150p",
             *logic_lines(vvp),
             # ngspice folds node names to lower case: the bridge's side needs names of its own
             *[f"R{n.upper()} {n}_o {n} 1k" for n in LOGIC_OUT],
             *SOLVER, *step_control(t_stop), *[f".options {o}" for o in TRAN_OPTIONS],
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v({s})" for s in SAVED) + " i(VSUP)",
             *tone_run(), "wrdata tran.txt " + " ".join(f"v({s})" for s in SAVED) + " i(VSUP)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The logic through its d_cosim wrapper (rtl/slot_tune_cal_cosim.sv; MSB first in the brackets), with 350 ps from
# a clock edge to its outputs, about a flop's clock-to-output delay. recal, man_en and man_code tied low, as a user
# who never asks for them ties them; done and no_tone are left on digital nodes (EN = not DONE).
LOGIC_IN = ["0", "0", "0", "0", "0", "0", "0", "CMPO", "RSTN", "CLK"]
LOGIC_IN_D = ["mc4_d", "mc3_d", "mc2_d", "mc1_d", "mc0_d", "man_d", "recal_d", "cmp_d", "rstn_d", "clk_d"]
LOGIC_OUT_D = ["notone_d", "done_d", "cmpck_d", "shn_d", "shp_d", "shr_d", "drst_d", "en_d",
               "c4_d", "c3_d", "c2_d", "c1_d", "c0_d"]
LOGIC_OUT = ["cmpck", "shn", "shp", "shr", "drst", "en", "b4", "b3", "b2", "b1", "b0"]  # bridged to the core


def logic_lines(vvp):
    """The d_cosim instance of the logic and its bridges."""
    return [f'.model cosim d_cosim simulation="ivlng" delay=350p sim_args=["./{vvp.name}"]',
            f"AIN [{' '.join(LOGIC_IN)}] [{' '.join(LOGIC_IN_D)}] adcb",
            f"ACAL [{' '.join(LOGIC_IN_D)}] [{' '.join(LOGIC_OUT_D)}] cosim",
            f"AOUT [{' '.join(LOGIC_OUT_D[2:])}] [{' '.join(n + '_o' for n in LOGIC_OUT)}] dacb"]


# Step control (design review C1). Trapezoidal integration at step h resonates the tank as if its C were (w h)^2 / 6
# larger. The quiet reset runs at ngspice's default trtol under the 1 ns ceiling; the run stops 20 ns before the tone
# and resumes at TONE_TRTOL, which sets the step wherever the circuit moves (ngspice keeps no step ceiling that a
# resumed run could change). SLOT_TUNE_STEP_SCALE=0.5 halves every step (make cal-half-step), never in CI: the
# ceiling by 2, trtol by 8: from trtol 0.02 down, the tone's step went as trtol^0.34 (design notes, the whole core 12).
QUIET_TRTOL = 7  # ngspice's default
TONE_TRTOL = 0.02  # 14.7 ps median, 0.034 LSB at tt; 0.05 left 0.062 (design notes, the whole core 11-12)
STEP_SCALE = float(os.environ.get("SLOT_TUNE_STEP_SCALE", "1"))
TRTOL_POWER = 3


def step_control(t_stop):
    if not 0 < STEP_SCALE <= 1:
        raise BenchError(f"SLOT_TUNE_STEP_SCALE={STEP_SCALE:g} is not in (0, 1]")
    return [f".options trtol={QUIET_TRTOL * STEP_SCALE ** TRTOL_POWER:.4g}",
            f".tran {1e-9 * STEP_SCALE:.4g} {t_stop:.6g}"]


def tone_run():
    # `delete all` removes the stop (and the save list, which the running plot has already taken)
    return [f"stop when time > {T_TONE - 20e-9:.6g}", "run",
            f"option trtol={TONE_TRTOL * STEP_SCALE ** TRTOL_POWER:.4g}", "delete all", "resume"]


def step_warp(t, caps, t_start, t_stop):
    """Steps while the tone runs and the warp they imply, in LSB at code 15.5 of this run's state deck."""
    fig = step_figures(steps_in(t, t_start, t_stop))
    for name in ("median", "p95", "max"):
        print(f"tone_step_{name}_ps = {fig[name] * 1e12:.4g}")
    lsb = (caps["cal_31"] - caps["cal_0"]) / 31
    warp = warp_fraction(steps_in(t, t_start, t_stop), F_TONE) * (caps["cal_15"] + lsb / 2) / lsb
    print(f"warp_lsb = {warp:.4g}")


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise BenchError(f"{path}: {data.shape} does not match its {len(names)} columns")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp_built = ROOT / "build" / "rtl" / "slot_tune_cal.vvp"
    if not vvp_built.exists():
        raise BenchError(f"{vvp_built} is missing: run make rtl")
    vvp = folder / "cal.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(vvp_built)

    if "--coil" in sys.argv:
        text = run_ngspice(coil_deck(header, netlist, vdd), "cal_coil", folder)
        caps = [float(v) for v in re.findall(r"(?m)^c_code1[56] = (\S+)", text)]
        if len(caps) != 2:
            raise BenchError("the coil deck printed no capacitance at codes 15 and 16")
        c_mid = sum(caps) / 2
        print(f"c_code15_5_pf = {c_mid * 1e12:.6g}")
        print(f"l_coil_nh = {1e9 / ((2 * math.pi * F_TONE) ** 2 * c_mid):.6g}")
        return 0
    (folder / "cal_ac.txt").unlink(missing_ok=True)
    run_ngspice(ac_deck(header, netlist, vdd), "cal_ac", folder)
    mags = read_ac(folder / "cal_ac.txt")
    best, ratio = best_code(mags)
    print(f"best_code = {best}")
    print(f"sweep_max_over_min = {ratio:.6g}")
    # Detuning after DONE (design review L8): the best code with the detector parked, and the capacitance that
    # parking takes off RF, in LSB of the array ((C(31) - C(0)) / 31, calibrating)
    (folder / "cal_ac_parked.txt").unlink(missing_ok=True)
    run_ngspice(ac_deck(header, netlist, vdd, "parked", "cal_ac_parked.txt"), "cal_ac_parked", folder)
    best_parked, _ = best_code(read_ac(folder / "cal_ac_parked.txt"))
    text = run_ngspice(state_deck(header, netlist, vdd), "cal_state", folder)
    caps = {k: float(v) for k, v in re.findall(r"(?m)^c_(\w+_\d+) = (\S+)", text)}
    if len(caps) != 6:
        raise BenchError("the state deck printed no capacitance for every state and code")
    lsb = (caps["cal_31"] - caps["cal_0"]) / 31
    print(f"best_code_parked = {best_parked}")
    print(f"detune_lsb = {(caps['cal_15'] - caps['parked_15']) / lsb:.4g}")
    print(f"detector_on_ff = {(caps['cal_15'] - caps['parked_15']) * 1e15:.4g}")
    if os.environ.get("SLOT_TUNE_ONLY_AC"):
        return 0

    run_ngspice(tran_deck(header, netlist, vdd, vvp), "cal_tran", folder)
    w = read_table(folder / "tran.txt")
    t = w["time"]
    bits_msb = [w[f"v(xcore.g{b})"] for b in range(4, -1, -1)]
    reset_rise = rising_edges(t, w["v(rstn)"], vdd / 2)[0]
    final, landed = landing(t, w["v(clk)"], bits_msb, reset_rise, vdd, EDGE)
    edges = [e for e in rising_edges(t, w["v(clk)"], vdd / 2) if e > reset_rise]
    t_end = edges[EDGE - 1]
    power = mean_power(t, w["v(vdd)"], -w["i(vsup)"], reset_rise, t_end)
    holds, vcm_cm = read_holds(t, w, vdd, reset_rise, t_end)
    print(f"final_code = {final}")
    print(f"code_error = {abs(final - best)}")
    print(f"landing_edge = {landed}")
    print(f"power_mw = {power * 1e3:.6g}")
    print_drifts(t, w, holds)
    print(f"vcm_common_drift_mv = {vcm_cm * 1e3:.6g}")
    # DP and DN extremes over the calibration, RST_N rising to the landing edge: after DONE both park at VCM,
    # which EN = 0 takes to VSS (B closed), by design
    cal = (t >= reset_rise) & (t <= edges[landed - 1])
    for node in ("dp", "dn"):
        v = w[f"v(xcore.{node})"][cal]
        print(f"{node}_min_v = {v.min():.6g}")
        print(f"{node}_max_v = {v.max():.6g}")
        print(f"{node}_headroom_v = {float(np.min(w['v(vdd)'][cal] - v)):.6g}")
    windows = acquisitions(t, w["v(drst)"], sorted(holds[0] + holds[1]), vdd / 2, reset_rise)
    codes = print_read_amplitudes(w, windows, mags, vdd)
    print_read_warp(t, windows, codes, caps["cal_0"], lsb)
    print_voff_deviation(w, windows)
    step_warp(t, caps, T_TONE, t[-1])
    return 0


def print_read_amplitudes(w, windows, mags, vdd):
    """Each read's RF amplitude over its acquisition (DRST falling to its T opening) against the settled
    amplitude of its code: the AC sweep's |V(RF)| scaled by the median over the reads of transient / AC, so that
    one scale leaves code-dependent errors (gate lines or VOFF not settled, the tank's numerical warp) visible."""
    t = w["time"]
    if len(windows) != 10:
        raise BenchError(f"{len(windows)} acquisitions seen; 10 expected")
    bits_msb = [w[f"v(xcore.g{b})"] for b in range(4, -1, -1)]
    # the code at mid-window: the next code change shares the clock edge of T opening
    codes = [code_at(t, bits_msb, (start + stop) / 2, vdd / 2) for start, stop in windows]
    amps = [tone_amplitude(t, w["v(rf)"], F_TONE, start, stop) for start, stop in windows]
    scale, errors, worst = read_errors(amps, codes, mags)
    print(f"read_scale = {scale:.6g}")
    for n, (code, amp, err) in enumerate(zip(codes, amps, errors), 1):
        print(f"read_code_{n} = {code}")
        print(f"read_amp_{n}_mv = {amp * 1e3:.6g}")
        print(f"read_err_{n}_pct = {err:.4g}")
    print(f"read_amplitude_error_pct = {abs(errors[worst]):.4g}")
    return codes


def print_read_warp(t, windows, codes, c0, lsb):
    """The trapezoidal warp of the tank over each acquisition, from the run's own steps (design review C1): the tank
    resonates as if its C (C(0) + code LSB, detector calibrating) were (w h)^2 / 6 larger, h^2 the time-weighted mean
    over the window; worst over the reads, in LSB. 0.05 LSB makes code-dependent read errors of a few tenths of a %
    on the tank's slopes (architecture, Numerics of RF transients)."""
    warp = max(warp_fraction(steps_in(t, start, stop, min_steps=2), F_TONE) * (c0 + lsb * code) / lsb
               for (start, stop), code in zip(windows, codes))
    print(f"read_warp_lsb = {warp:.3g}")


def print_voff_deviation(w, windows):
    """VOFF's worst deviation over the acquisitions (one-period means, so the tone's ripple averages out) from
    its settled level: its mean over the 100 ns before the tone starts, code 15 on the array since the supply
    ramp."""
    t, v = w["time"], w["v(xcore.voff)"]
    quiet = (t >= T_TONE - 100e-9) & (t <= T_TONE)
    if quiet.sum() < 2:
        raise BenchError("no VOFF before the tone")
    settled = float(np.trapezoid(v[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0]))
    dev = max(level_deviation(t, v, F_TONE, start, stop, settled) for start, stop in windows)
    print(f"voff_settled_v = {settled:.6g}")
    print(f"voff_acq_dev_mv = {dev * 1e3:.4g}")


def read_holds(t, w, vdd, reset_rise, t_end):
    """The five comparisons' hold instants (P's T opening as SHP falls, N's as SHN falls) and VCM's largest change
    from a freeze (SHR falls) to its decision (CMPCK rises), which reaches only the common mode."""
    p_end = [x for x in _falling(t, w["v(shp)"], vdd / 2) if reset_rise < x < t_end]
    n_end = [x for x in _falling(t, w["v(shn)"], vdd / 2) if reset_rise < x < t_end]
    freezes = [x for x in _falling(t, w["v(shr)"], vdd / 2) if reset_rise < x < t_end]
    decisions = [x for x in rising_edges(t, w["v(cmpck)"], vdd / 2) if reset_rise < x < t_end]
    if min(len(p_end), len(n_end), len(freezes), len(decisions)) < 5:
        raise BenchError(f"{len(p_end)}/{len(n_end)} reads, {len(freezes)} freezes and {len(decisions)} decisions "
                         "seen; 5 of each expected")
    v = w["v(xcore.vcm)"]
    vcm_cm = max(abs(np.interp(d, t, v) - np.interp(f, t, v)) for f, d in zip(freezes, decisions))
    return (p_end, n_end), vcm_cm


def print_drifts(t, w, holds):
    """Bias drift that moves DP - DN (design review C3): after the common freeze VCM reaches only the common mode;
    what moves the difference is a detector bias (VBD, the follower's gate; IBD, its sink's gate) that changes
    between the two holds. Each bias's change from P's hold to N's in every comparison (signed, uV), the worst
    of the five in uV (project rows bias_vbd_drift, bias_ibd_drift), and the same worst in mV as before."""
    worst = {}
    for name in ("vbd", "ibd"):
        drifts = hold_drifts(t, w[f"v(xcore.{name})"], *holds)
        for i, d in enumerate(drifts):
            print(f"drift_{name}_c{i + 1}_uv = {d * 1e6:.4g}")
        worst[name] = worst_abs(drifts)
        print(f"{name}_drift_uv = {worst[name] * 1e6:.4g}")
        print(f"drift_{name}_mv = {worst[name] * 1e3:.6g}")
    print(f"bias_drift_mv = {max(worst.values()) * 1e3:.6g}")


def _falling(t, v, threshold):
    return rising_edges(t, -np.asarray(v), -threshold)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, subprocess.TimeoutExpired, KeyError, OSError) as error:
        print(f"cal_top: {error}", file=sys.stderr)
        sys.exit(1)
