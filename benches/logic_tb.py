"""Command bench logic_tb: the logic's self-checking bench around the model of the analog chain, and its reset test.

The model's parameters are fitted here from the blocks on transistors at the bench's corner (benches/model_cal.py:
the array in the tank, the detector's transfer, the S/H and comparator offset); then each case is one run of the
model chain with the logic through d_cosim (benches/modelchain.py), its outputs read once a clock cycle:
  - the coil moved so that the best code (the model tank's peak) is each of 0..31;
  - RST_N released at five phases of the clock;
  - no tone, with the comparator's offset of either sign;
  - manual code: on after DONE, a change, off (a new search);
  - recalibration: a one-clock pulse after DONE, and one mid-search.
A case that fails stays in and is printed as a miss. Then the Icarus reset test (tests/logic/
tb_slot_tune_cal_reset.sv). Prints failures, unknown_outputs and each case's figures; exits non-zero when a
simulation or a reading fails.
"""
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelchain  # noqa: E402
from cal_top import F_TONE, L_COIL, Q_COIL, R_SERIES, R_SOURCE, T_CLK, V_TONE, BenchError, run_ngspice  # noqa: E402
from model_cal import fit_array, fit_blocks  # noqa: E402
from modelchain import chain_deck, signoff_env  # noqa: E402
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.calibration import rising_edges  # noqa: E402
from slotmeas.logic import codes, first_edge_from, per_edge  # noqa: E402
from slotmeas.model import bit_sum, tank_amplitude  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
W = 2 * math.pi * F_TONE
SETTLE = 64       # the logic's wait after a request (rtl/slot_tune_cal.sv), cycles
FALLBACK = 15
CHECK_CYCLES = 5  # the no-tone check's window
LAST_EDGE = 31    # the final code by this edge (the search's 27th; project row cal_final_code_edge)
# release phases: ns after the chain's own release, which lies 9.5 ns before a rising edge
PHASES_NS = [0.0, 9.0, 10.0, 22.0, 35.0]
EVENT_NS = 10.0   # inputs move this long after a rising edge


class Case:
    def __init__(self, name, coil=L_COIL, shift=0.0, tone=1.0, offset_v=None, events=(), cycles=33):
        self.name, self.coil, self.shift, self.tone = name, coil, shift, tone
        self.offset_v, self.events, self.cycles = offset_v, list(events), cycles


def fit(folder, header, netlist, vdd):
    """The model's parameters from the blocks on transistors, as model_cal takes them (one draw: the corner's
    nominal when signoff gives no seed)."""
    params, near = fit_array(folder, header, netlist, vdd, "tb_array")
    fit_blocks(params, folder, header, netlist, vdd, max(v[2] for v in near.values()), "tb_blocks")
    return params


def model_c(params, code):
    return bit_sum(params["c0"], [params[f"dc{b}"] for b in range(5)], code)


def model_g(params, code):
    return bit_sum(params["g0"], [params[f"dg{b}"] for b in range(5)], code)


def best_code(params, coil):
    """The model tank's peak over the 32 codes with this coil, and the ratio of its two largest amplitudes."""
    amps = [tank_amplitude(model_g(params, k), model_c(params, k), coil, Q_COIL, R_SOURCE + R_SERIES, V_TONE,
                           F_TONE) for k in range(32)]
    order = sorted(range(32), key=lambda k: amps[k], reverse=True)
    return order[0], amps[order[0]] / amps[order[1]]


def coil_for(params, code):
    """The coil that resonates with the model array at `code` (the tank's peak on that code)."""
    return 1 / (W * W * model_c(params, code))


def release_time(shift):
    return modelchain.T_CHAIN_RELEASE + shift * 1e-9


def edge_time(release, n):
    """The n-th rising clock edge after `release` (the bench's clock: from CLK_DELAY, period T_CLK)."""
    first = modelchain.CLK_DELAY + math.ceil((release - modelchain.CLK_DELAY) / T_CLK) * T_CLK
    if first <= release:
        first += T_CLK
    return first + (n - 1) * T_CLK


def pwl(points, vdd):
    """A 0/VDD input with 0.2 ns edges from (t, level) points, starting low."""
    out, level = ["0 0"], 0
    for t, new in points:
        out += [f"{t:.6g} {level * vdd:g}", f"{t + 0.2e-9:.6g} {new * vdd:g}"]
        level = new
    return " ".join(out)


def inputs_for(case, vdd):
    """The logic's extra inputs (man, mc4..mc0, recal) as PWL sources, from the case's events: (edge, name, level)
    with name 'man', 'recal' or 'code' (level the man_code value), each EVENT_NS after its edge."""
    release = release_time(case.shift)
    points = {n: [] for n in ("man", "recal", "mc4", "mc3", "mc2", "mc1", "mc0")}
    for edge, name, level in case.events:
        t = edge_time(release, edge) + EVENT_NS * 1e-9
        if name == "code":
            for b in range(5):
                points[f"mc{b}"].append((t, (level >> b) & 1))
        else:
            points[name].append((t, level))
    used = {n: p for n, p in points.items() if p}
    inputs = {n: f"{n}_in" for n in used}
    extra = [f"V{n.upper()} {n}_in 0 pwl({pwl(p, vdd)})" for n, p in used.items()]
    return inputs, extra


def run_case(case, params, vdd, folder, n):
    """One chain run; the per-edge outputs after RST_N rises."""
    p = dict(params)
    if case.offset_v is not None:
        p["offset"] = case.offset_v
    out = f"chain_{n}.txt"
    (folder / out).unlink(missing_ok=True)
    inputs, extra = inputs_for(case, vdd)
    release = release_time(case.shift)
    t_stop = edge_time(release, case.cycles) + 30e-9
    # chain_deck takes the coil and the release from modelchain's globals: set them for this run only
    saved = modelchain.L_COIL, modelchain.T_CHAIN_RELEASE
    try:
        modelchain.L_COIL, modelchain.T_CHAIN_RELEASE = case.coil, release
        deck = chain_deck(p, vdd, out, inputs=inputs, extra=extra, t_stop=t_stop, tone=case.tone)
    finally:
        modelchain.L_COIL, modelchain.T_CHAIN_RELEASE = saved
    for must in (f"l={case.coil:.6g}", f"{release - 0.1e-9:g} 0"):
        if must not in deck:
            raise BenchError(f"{case.name}: the chain deck does not carry {must}")
    run_ngspice(deck, f"chain_{n}", folder)
    with open(folder / out) as handle:
        names = [x.lower() for x in handle.readline().split()]
        data = np.loadtxt(handle)
    w = {name: data[:, k] for k, name in enumerate(names)}
    t = w["time"]
    rises = rising_edges(t, w["v(rstn)"], vdd / 2)
    if len(rises) != 1:
        raise BenchError(f"{case.name}: {len(rises)} RST_N rises")
    levels = per_edge(t, w["v(clk)"], {k: w[f"v({k})"] for k in
                                       ("c4", "c3", "c2", "c1", "c0", "done", "en", "notone")}, rises[0], vdd)
    levels["code"] = codes([levels[f"c{b}"] for b in range(4, -1, -1)])
    if len(levels["code"]) < case.cycles - 1:
        raise BenchError(f"{case.name}: {len(levels['code'])} edges read, {case.cycles} asked")
    return levels


def check_search(lv, start, best, tone, misses, label):
    """A search whose first comparison starts at edge `start` (t = 0): the code lands within one code of the best
    code with a tone, or parks at FALLBACK with no_tone without one; done rises where the sequence puts it
    (25 edges on, 30 with the no-tone check) and en = not done. Returns the final code."""
    code, done, en, flag = lv["code"], lv["done"], lv["en"], lv["notone"]
    fifth = start + 25               # edge of the fifth decision
    if fifth + CHECK_CYCLES > len(code):
        misses.append(f"{label}: the run ends at edge {len(code)}, before the search's end")
        return None, None
    searched = code[fifth - 1]
    checked = searched in (0, 31)
    want_done = fifth + (CHECK_CYCLES if checked else 0)
    final = code[want_done - 1]
    if tone:
        if abs(final - best) > 1:
            misses.append(f"{label}: final code {final}, best code {best}")
        if flag[want_done - 1]:
            misses.append(f"{label}: no_tone set with a tone")
        landed = first_edge_from(code[:want_done], final, after=start)
        if landed is None or landed > want_done or landed - start + 2 > LAST_EDGE:
            misses.append(f"{label}: final code from edge {landed} (search from edge {start})")
    else:
        if final != FALLBACK or not flag[want_done - 1]:
            misses.append(f"{label}: no tone gave code {final}, no_tone {flag[want_done - 1]}")
    if first_edge_from(done[:want_done], 1, after=start) != want_done:
        misses.append(f"{label}: done rose at edge {first_edge_from(done[:want_done], 1, after=start)}, "
                      f"want {want_done}")
    if any(e == d for e, d in zip(en[start - 1:want_done], done[start - 1:want_done])):
        misses.append(f"{label}: en is not the complement of done")
    return final, want_done


def main():
    start_time = time.monotonic()
    folder, header, netlist, vdd = signoff_env()
    params = fit(folder, header, netlist, vdd)
    off = abs(params["offset"]) or 0.5e-3
    bench_best, _ = best_code(params, L_COIL)

    cases = []
    for code in range(32):
        cases.append(Case(f"best code {code}", coil=coil_for(params, code)))
    for shift in PHASES_NS:
        cases.append(Case(f"release +{shift:g} ns", shift=shift))
    for sign in (1, -1):
        cases.append(Case(f"no tone, offset {'+' if sign > 0 else '-'}", tone=0.0, offset_v=sign * max(off, 0.5e-3)))
    # manual: on at edge 35 (man_code 5 set at edge 33), change to 26 at edge 45, off at edge 55 (a new search)
    cases.append(Case("manual on, change, off", events=[(33, "code", 5), (35, "man", 1), (45, "code", 26),
                                                        (55, "man", 0)],
                      cycles=55 + 3 + SETTLE + 25 + CHECK_CYCLES + 3))
    # recal: one clock from edge 40 (after DONE), and from edge 12 (mid-search)
    cases.append(Case("recal after done", events=[(40, "recal", 1), (41, "recal", 0)],
                      cycles=41 + 2 + SETTLE + 25 + CHECK_CYCLES + 3))
    cases.append(Case("recal mid-search", events=[(12, "recal", 1), (13, "recal", 0)],
                      cycles=13 + 2 + SETTLE + 25 + CHECK_CYCLES + 3))

    misses, failed = [], 0
    for n, case in enumerate(cases, 1):
        before = len(misses)
        best, margin = best_code(params, case.coil)
        lv = run_case(case, params, vdd, folder, n)
        label = case.name
        tone = case.tone > 0
        if case.name.startswith("best code"):
            want = int(case.name.split()[-1])
            if best != want:
                misses.append(f"{label}: the coil puts the model's peak at {best}")
        if not case.events:
            final, _ = check_search(lv, 2, best, tone, misses, label)
        elif case.name.startswith("manual"):
            final, _ = check_search(lv, 2, best, True, misses, label + ", first search")
            for edge, want in ((35 + 4, 5), (44, 5), (45 + 3, 26), (55, 26)):
                if lv["code"][edge - 1] != want or not lv["done"][edge - 1] or lv["en"][edge - 1]:
                    misses.append(f"{label}: after edge {edge} code {lv['code'][edge - 1]} done "
                                  f"{lv['done'][edge - 1]} en {lv['en'][edge - 1]}, want code {want}, done 1, en 0")
            final, _ = check_search(lv, 55 + 3 + SETTLE, best, True, misses, label + ", search after manual")
        else:
            first = case.events[0][0]   # recal rises EVENT_NS after this edge
            if case.name.endswith("after done"):
                check_search(lv, 2, best, True, misses, label + ", first search")
            seen = first + 1     # the first rising edge with recal high
            if lv["done"][seen + 2 - 1] or lv["code"][seen + 2 - 1] != 15:
                misses.append(f"{label}: no reset state after the request (edge {seen + 2})")
            final, _ = check_search(lv, seen + 2 + SETTLE, best, True, misses, label + ", search after recal")
        print(f"case_{n}_final_code = {-1 if final is None else final}")
        print(f"case_{n}_best_code = {best}")
        failed += len(misses) > before
        print(f"case_{n}_ok = {int(len(misses) == before)}")
        print(f"# case {n}: {label}: best {best} (peak over the next {margin:.4f}), final {final}"
              f"{'' if len(misses) == before else ', MISS'}")

    for miss in misses:
        print(f"# miss: {miss}")
    print(f"failures = {failed}")
    print(f"cases = {len(cases)}")
    print(f"bench_best_code = {bench_best}")
    print(f"model_offset_mv = {params['offset'] * 1e3:.4g}")
    print(f"unknown_outputs = {reset_test(folder)}")
    print(f"bench_s = {time.monotonic() - start_time:.4g}")
    return 0


def reset_test(folder):
    """The Icarus reset test: output bits that are X or Z once rst_n has fallen."""
    vvp = folder / "tb_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tests/logic/tb_slot_tune_cal_reset.sv"),
                    str(ROOT / "rtl/slot_tune_cal.sv")], check=True, capture_output=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    (folder / "tb_reset.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    if len(found) != 1:
        raise BenchError("the reset test printed no unknown_outputs")
    return int(found[0])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, subprocess.SubprocessError, OSError, KeyError, ValueError) as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        sys.exit(1)
