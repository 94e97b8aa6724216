"""The model chain: decks of the Verilog-A model (model/, OSDI from build/model) alone and with the logic through
d_cosim, and the transistor decks whose results set its parameters at the bench's corner."""
import json
import math
import os
import re
from pathlib import Path

from cal_top import (CLK_DELAY, EDGE, F_TONE, L_COIL, Q_COIL, R_SERIES, R_SOURCE, T_CLK, T_RELEASE, UNITS,
                     V_TONE, BenchError, run_ngspice)
from slotmeas.model import bit_sum, fit_bits

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["dtc_array", "tank_env", "pkdet", "sh_bp", "cmp_sa"]
VVP = ROOT / "build" / "rtl" / "slot_tune_cal.vvp"

# The logic's d_cosim wrapper (rtl/slot_tune_cal_cosim.sv), its vectors MSB first as the instance takes them:
# din = {man_code, man_en, recal, cmp, rst_n, clk}, dout = {no_tone, done, cmp_clk, sh_n, sh_p, sh_r, det_rst, en,
# code}. Inputs that a deck does not drive are tied low.
COSIM_IN = ["mc4", "mc3", "mc2", "mc1", "mc0", "man", "recal", "cmp", "rstn", "clk"]
COSIM_OUT = ["notone", "done", "cmpck", "shn", "shp", "shr", "drst", "en", "c4", "c3", "c2", "c1", "c0"]
CHAIN_IN = {"cmp": "cmpo", "rstn": "rstn", "clk": "clk"}


def osdi_lines():
    """The control block that loads the model's compiled blocks; fails when one is not built."""
    paths = [ROOT / "build" / "model" / f"{name}.osdi" for name in OSDI]
    missing = [str(p) for p in paths if not p.exists()]
    if missing:
        raise BenchError(f"{missing} not built: run make model")
    return [".control", *[f"pre_osdi {p}" for p in paths], ".endc"]


# ---- transistor decks ----

def _driver_nodesets(vdd):
    # as in benches/array_ac.sp: the wells at VSS, the drivers in their parked off state
    return [".nodeset " + " ".join(f"v(xarr.{u}_pw)=0" for u in UNITS),
            ".nodeset " + " ".join(f"v(b{b})=0 v(xdrv.nb{b})={vdd} v(xdrv.bb{b})=0 v(g{b})=0 v(ch{b})={0.57 * vdd:.4g}"
                                   for b in range(5)),
            ".nodeset " + " ".join(f"v(xdrv.dl{b})=0 v(xdrv.nbd{b})={vdd} v(xdrv.bbd{b})=0 v(xdrv.nbe{b})={vdd} "
                                   f"v(xdrv.pa{b})=0 v(xdrv.pb{b})=0 v(xdrv.qb{b})=0" for b in (4, 3, 2)),
            ".nodeset " + " ".join(f"v(xdrv.gp{b})=0" for b in range(5))]


def array_tank_lines(vdd):
    """dtc_driver and dtc_array on bias_ref's VOFF (EN low, as after DONE) in the bench's tank: the tone source
    (AC) behind 50 ohm and 1 kohm, the coil with its Q as a series R, and a zero-volt sense source into the
    array's RF pin, so one AC analysis gives both |V(RF)| and the array's admittance."""
    return [f"VDD vdd 0 {vdd}", "XREF vdd 0 en ibd vbd vcm voff bias_ref", "VEN ens 0 0", "REN ens en 1k",
            *[f"VB{b} b{b}s 0 0" for b in range(5)], *[f"RB{b} b{b}s b{b} 1k" for b in range(5)],
            "XDRV vdd 0 voff b4 b3 b2 b1 b0 g4 g3 g2 g1 g0 ch4 ch3 ch2 ch1 ch0 dtc_driver",
            "XARR rfa 0 vdd g4 g3 g2 g1 g0 ch4 ch3 ch2 ch1 ch0 dtc_array",
            f"VTONE t 0 dc 0 ac {V_TONE:.6g}", f"RSRC t t1 {R_SOURCE:g}", f"RSER t1 rf {R_SERIES:g}",
            f"LCOIL rf lx {L_COIL:.6g}", f"RCOIL lx 0 {2 * math.pi * F_TONE * L_COIL / Q_COIL:.6g}",
            "VSENSE rf rfa 0", *_driver_nodesets(vdd), ".option klu"]


def array_code_lines(code, vdd, out):
    """Control lines: the code on B4..B0, one AC analysis at the tone, 'code Re(Y) Im(Y) |V(RF)|' appended to out."""
    lines = [f"alter VB{b} dc = {((code >> b) & 1) * vdd:g}" for b in range(5)]
    return lines + [f"ac lin 1 {F_TONE:g} {F_TONE:g}", "let ya = i(vsense) / v(rfa)", "let yre = real(ya)",
                    "let yim = imag(ya)", "let mag = abs(v(rf))", f'echo "{code} $&yre $&yim $&mag" >> {out}',
                    "destroy all"]


def read_rows(path, codes):
    """{code: (Re Y, Im Y, |V(RF)|)} from an array deck's output; each code once, all finite."""
    rows = {}
    if not Path(path).exists():
        raise BenchError(f"{path} was not written")
    for line in Path(path).read_text().splitlines():
        words = line.split()
        try:
            code, values = int(float(words[0])), [float(w) for w in words[1:]]
        except (ValueError, IndexError):
            raise BenchError(f"{path}: garbled line {line!r}") from None
        if len(values) != 3 or code in rows or not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path}: bad line {line!r}")
        rows[code] = tuple(values)
    if sorted(rows) != sorted(codes):
        raise BenchError(f"{path}: codes {sorted(rows)}, expected {sorted(codes)}")
    return rows


def array_params(rows):
    """The model array's parameters from the array's admittance ({code: (Re Y, Im Y, ...)}) at the fit codes
    present (0, each bit alone, 31 where given): C = Im Y / w and G = Re Y, each a least-squares bit sum."""
    w = 2 * math.pi * F_TONE
    fit_codes = [c for c in rows if c in {0, 1, 2, 4, 8, 16, 31}]
    c0, dc = fit_bits({c: rows[c][1] / w for c in fit_codes})
    g0, dg = fit_bits({c: rows[c][0] for c in fit_codes})
    return {"c0": c0, **{f"dc{b}": dc[b] for b in range(5)}, "g0": g0, **{f"dg{b}": dg[b] for b in range(5)}}


def model_caps(params, codes=range(32)):
    """C of the model's equation at each code (the bit sum), for checks against the simulated model."""
    return [bit_sum(params["c0"], [params[f"dc{b}"] for b in range(5)], k) for k in codes]


# ---- the model alone ----

def _model_cards(params, vdd):
    card = " ".join(f"{k}={v:.10g}" for k, v in params.items() if k in ARRAY_KEYS)
    return [f".model dtcm dtc_array_va {card} f0={F_TONE:g} vth={vdd / 2:g}"]


ARRAY_KEYS = ["c0", "g0"] + [f"dc{b}" for b in range(5)] + [f"dg{b}" for b in range(5)]


def model_ac_deck(params, vdd, out):
    """The model array (OSDI) in the bench's tank as in array_tank_lines, 32 AC analyses at the tone."""
    lines = ["* model chain: the model array in the bench's tank, 32 AC analyses", *osdi_lines(),
             *_model_cards(params, vdd), f"VDD vdd 0 {vdd}", *[f"VB{b} b{b}s 0 0" for b in range(5)],
             *[f"RB{b} b{b}s b{b} 1k" for b in range(5)],
             "NARR rfa 0 b4 b3 b2 b1 b0 cmon gmon dtcm",
             f"VTONE t 0 dc 0 ac {V_TONE:.6g}", f"RSRC t t1 {R_SOURCE:g}", f"RSER t1 rf {R_SERIES:g}",
             f"LCOIL rf lx {L_COIL:.6g}", f"RCOIL lx 0 {2 * math.pi * F_TONE * L_COIL / Q_COIL:.6g}",
             "VSENSE rf rfa 0", ".control", "set numdgt=10"]
    for code in range(32):
        lines += array_code_lines(code, vdd, out)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# ---- the model with the logic ----

# The model has no bias to settle: RST_N rises 70 clock periods earlier than in cal_top, at the same phase of the
# clock (9.5 ns before a rising edge).
T_CHAIN_RELEASE = T_RELEASE - 70 * T_CLK


def chain_deck(params, vdd, out, vvp=VVP, inputs=None, extra=(), t_stop=None, tone=1.0):
    """The model's array, tank envelope, detector, S/H and comparator with the logic through d_cosim, from reset
    to the 33rd rising clock edge after RST_N rises (or t_stop); the clock and reset as in cal_top (200 ps edges
    through 1 kohm), the logic's outputs through dac_bridge (150 ps edges) and 1 kohm. inputs maps more of the
    logic's inputs (COSIM_IN names) to nodes that `extra` lines drive; tone scales the tone (0: none). Writes
    every logic line and the chain's nodes to out."""
    if not Path(vvp).exists():
        raise BenchError(f"{vvp} is missing: run make rtl")
    if t_stop is None:
        t_stop = T_CHAIN_RELEASE + CLK_DELAY + (EDGE + 1) * T_CLK + 20e-9
    p = params
    nodes = {**CHAIN_IN, **(inputs or {})}
    ins = [nodes.get(n, "0") for n in COSIM_IN]
    lines = ["* model chain: the model with the logic through d_cosim", *osdi_lines(), *_model_cards(p, vdd),
             f".model tankm tank_env_va l={L_COIL:.6g} ql={Q_COIL:g} rsrc={R_SOURCE + R_SERIES:g} "
             f"vs={V_TONE * tone:.6g} f0={F_TONE:g}",
             f".model detm pkdet_va gain={p['det_gain']:.8g} expo={p['det_expo']:.6g} vz={p['det_vz']:.8g} "
             f"tau_acq={p['det_tau']:.6g} "
             f"tau_rst={p['det_tau_rst']:.6g} vrst={p['det_rst']:.8g} vth={vdd / 2:g}",
             f".model shm sh_bp_va vth={vdd / 2:g}",
             f".model cmpm cmp_sa_va vos={p['offset']:.8g}",
             f"VDD vdd 0 {vdd}",
             f"VCLK clks 0 pulse(0 {vdd} {CLK_DELAY:g} 200p 200p {T_CLK / 2 - 200e-12:g} {T_CLK:g})",
             "RCLK clks clk 1k", "CCLK clk 0 5f",
             f"VRST rsts 0 pwl(0 0 {T_CHAIN_RELEASE - 0.1e-9:g} 0 {T_CHAIN_RELEASE + 0.1e-9:g} {vdd})",
             "RRST rsts rstn 1k", "CRST rstn 0 5f",
             f".model adcb adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p",
             f".model dacb dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} input_load=2f "
             "t_rise=150p t_fall=150p",
             f'.model cosim d_cosim simulation="ivlng" delay=350p sim_args=["{vvp}"]',
             f"AIN [{' '.join(ins)}] [{' '.join(n + '_d' for n in COSIM_IN)}] adcb",
             f"ACAL [{' '.join(n + '_d' for n in COSIM_IN)}] [{' '.join(n + '_d' for n in COSIM_OUT)}] cosim",
             f"AOUT [{' '.join(n + '_d' for n in COSIM_OUT)}] [{' '.join(n + '_l' for n in COSIM_OUT)}] dacb",
             *[f"R{n} {n}_l {n} 1k" for n in COSIM_OUT], *[f"C{n} {n} 0 5f" for n in COSIM_OUT],
             "NARR rfa 0 c4 c3 c2 c1 c0 cmon gmon dtcm", "RRFA rfa 0 1",
             "NTANK cmon gmon env 0 tankm",
             "NDET env dout drst 0 detm",
             "NSH dout shr shp shn dp dn vdd 0 shm",
             # DN (the read of k + 1) on INP: CMPO = 1 means the swing rose
             "NCMP dn dp cmpo vdd 0 cmpm", *extra,
             ".options method=gear",
             f".tran 1n {t_stop:.6g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {out} v(rstn) v(cmpo) v(dp) v(dn) v(env) v(dout) "
             + " ".join(f"v({n})" for n in COSIM_OUT + ["clk"]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """'name = number' lines of a log, as floats."""
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def signoff_env():
    """(folder, header, netlist, vdd) from signoff's environment."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise BenchError(f"{error} is not set: run under signoff") from None


__all__ = ["array_tank_lines", "array_code_lines", "read_rows", "array_params", "model_caps", "model_ac_deck",
           "chain_deck", "osdi_lines", "parse_figures", "signoff_env", "run_ngspice"]


# ---- the recorded 200-draw run (make model-yield) ----

RECORD_KEYS = ["seed", "corner", "best_code", "final_code", "landed", "no_tone", "c0_pf", "lsb_ff", "q_cmax",
               "det_gain", "offset_mv", "peak_code"]


def yield_rows(folder):
    """One row a sample folder (NAME_sample_N) under folder: its model_cal.json record, or the failure that left
    none (the command log's last line)."""
    rows = []
    samples = sorted(Path(folder).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not samples:
        raise BenchError(f"no sample folders under {folder}")
    for path in samples:
        record = path / "model_cal.json"
        row = {"sample": int(path.name.rsplit("_", 1)[1])}
        if record.exists():
            data = json.loads(record.read_text())
            row.update({k: data[k] for k in RECORD_KEYS})
            row["status"] = "ok"
        else:
            log = path / "command.log"
            lines = log.read_text(errors="replace").strip().splitlines() if log.exists() else []
            row["status"] = "failed: " + (lines[-1] if lines else "no log").replace(",", ";")
        rows.append(row)
    return rows


def write_yield_csv(folder, out, commit, date):
    """runs/model_yield.csv from a model_cal run's sample folders; returns (landed, samples that ran)."""
    rows = yield_rows(folder)
    done = [r for r in rows if r["status"] == "ok"]
    landed = sum(r["landed"] for r in done)
    with open(out, "w") as handle:
        handle.write(f"# make model-yield (benches/modelchain.py from {folder}), {date}, commit {commit}; "
                     f"figures from the model with its blocks' parameters from transistors (array extracted); "
                     f"{landed} of {len(done)} landed, {len(rows) - len(done)} failed\n")
        handle.write(",".join(["sample"] + RECORD_KEYS + ["status"]) + "\n")
        for r in rows:
            handle.write(",".join(str(r.get(k, "")) for k in ["sample"] + RECORD_KEYS + ["status"]) + "\n")
    return landed, len(done), len(rows)


if __name__ == "__main__":
    import subprocess
    import sys
    import time
    if len(sys.argv) != 4 or sys.argv[1] != "yield":
        sys.exit("usage: modelchain.py yield SAMPLES_FOLDER OUT.csv")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    landed, done, total = write_yield_csv(sys.argv[2], sys.argv[3], commit, time.strftime("%Y-%m-%d"))
    print(f"{landed} of {done} samples landed ({total} run)")
