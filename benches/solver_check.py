"""Recorded check: read_pair's mV figures under the bench's solver setting and a reference one (make read-pair-solver).

Runs read_pair (one `signoff sim` each, on the extracted array that signoff/slot_tune.toml simulates) with the bench's
own setting (SLOT_TUNE_SOLVER=first: Gear, step ceiling T/16 of the tone, default tolerances) and with the
reference (REFERENCE below, one of read_pair's SOLVERS) at REFERENCE_CORNERS (tt, slow and fast by default), and
writes runs/read_pair_solver.csv: per corner and setting, read_difference_mv, code_signal_mv, ripple_mv and the raw
DP - DN of the three measured comparisons with each run's wall time, then, where both ran, each figure's change
(reference - bench) and whether the three row figures are unchanged within TOLERANCE. Exits non-zero when a run
fails, or when a row figure moves by more than TOLERANCE to the side that the bench's setting flatters (a change
towards the limit is recorded, not failed).
JOBS (default 2) runs at a time; CORNERS="tt" (space-separated) narrows the corners. REUSE=1 keeps a run whose
folder under build/solver already holds every figure (to finish an interrupted check).
"""
import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from read_pair import SOLVERS  # noqa: E402
from recorded import figures_of  # noqa: E402

JOBS = int(os.environ.get("JOBS", "2"))
CORNERS = os.environ.get("CORNERS", "tt slow fast").split()
REFERENCE_CORNERS = [c for c in os.environ.get("REFERENCE_CORNERS", "tt slow fast").split() if c in CORNERS]
BENCH = "first"
# The reference: trapezoidal at T/32 of the tone, half the bench's step ceiling and another method. The earlier
# reference, gear_finer (0.025 ns), ran 16-27 minutes and, not dividing the tone's period, carried a beat of its own.
# Design notes, the detector chain's item 27.
REFERENCE = "trap_t32"
FIGURES = ["read_difference_mv", "code_signal_mv", "ripple_mv", "dp_dn_equal_mv", "dp_dn_rose_mv", "dp_dn_fell_mv"]
# the judged figures, each with the side its row limits (max: read_difference, pkdet_ripple; min: code_signal), and the
# largest change (mV) that still counts as unchanged: a fifth of the 0.5 mV limits of read_difference and pkdet_ripple
# (and of the 0.5 mV of read difference in code_signal's budget); the raw DP - DN figures are recorded, not judged
LIMIT_SIDE = {"read_difference_mv": "max", "code_signal_mv": "min", "ripple_mv": "max"}
TOLERANCE = 0.1


def run(corner, setting):
    out = ROOT / "build" / "solver" / setting / corner
    log = out / "spec" / "read_pair" / corner / "command.log"
    if os.environ.get("REUSE") == "1" and log.exists():
        figures = figures_of(log.read_text())
        if all(f in figures for f in FIGURES):
            kept = out / "seconds.txt"
            return {"corner": corner, "setting": setting, "status": "ok",
                    "seconds": kept.read_text().strip() if kept.exists() else "", **{f: figures[f] for f in FIGURES}}
    env = os.environ | {"SLOT_TUNE_SOLVER": setting}
    start = time.monotonic()
    done = subprocess.run(["signoff", "sim", "signoff/slot_tune.toml", "read_pair", "--corner", corner, "-j", "1",
                           "--out", str(out)], cwd=ROOT, env=env, capture_output=True, text=True)
    seconds = f"{time.monotonic() - start:.0f}"
    out.mkdir(parents=True, exist_ok=True)
    (out / "seconds.txt").write_text(seconds + "\n")
    text = log.read_text() if log.exists() else ""
    figures = figures_of(text)
    # signoff sim exits 1 when a row is missed too: a run counts when the bench printed every figure
    missing = [f for f in FIGURES if f not in figures]
    said = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    (out / "signoff.out").write_text(done.stdout + done.stderr)
    status = "ok" if not missing else (f"failed (exit {done.returncode}, {len(missing)} figures missing; signoff: "
                                       f"{said[-1][:120] if said else 'nothing'})")
    return {"corner": corner, "setting": setting, "status": status, "seconds": seconds,
            **{f: figures.get(f, "") for f in FIGURES}}


def change(bench, reference):
    """The row of changes (reference - bench). Status: 'unchanged' (every judged figure within TOLERANCE),
    'changed: F (safe) ...' where the bench's figure errs towards its row's limit (higher for a max, lower for a min),
    'changed: F (flatters) ...' where it errs away from it, or '-' when a run failed."""
    row = {"corner": bench["corner"], "setting": "change", "seconds": ""}
    if not bench["status"] == reference["status"] == "ok":
        return row | {"status": "-", **{f: "" for f in FIGURES}}
    moved = []
    for f in FIGURES:
        d = float(reference[f]) - float(bench[f])
        row[f] = f"{d:.4g}"
        if f in LIMIT_SIDE and not abs(d) <= TOLERANCE:
            safe = (d < 0) if LIMIT_SIDE[f] == "max" else (d > 0)
            moved.append(f"{f} ({'safe' if safe else 'flatters'})")
    return row | {"status": "unchanged" if not moved else "changed: " + "; ".join(moved)}


def main():
    for setting in (BENCH, REFERENCE):
        if setting not in SOLVERS:
            raise SystemExit(f"solver_check: {setting!r} is not a read_pair setting")
    # the reference's long runs first, so that the bench's short ones fill in beside them
    jobs = [(c, REFERENCE) for c in REFERENCE_CORNERS] + [(c, BENCH) for c in CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda j: run(*j), jobs))
    by = {(r["corner"], r["setting"]): r for r in rows}
    rows += [change(by[(c, BENCH)], by[(c, REFERENCE)]) for c in REFERENCE_CORNERS]
    target = ROOT / "runs" / "read_pair_solver.csv"
    target.parent.mkdir(exist_ok=True)

    def describe(setting):
        method, tmax, reltol = SOLVERS[setting]
        return (f"{setting} = {'trapezoidal' if method == 'trap' else 'Gear'}, step ceiling {tmax * 1e9:g} ns, "
                + (f"reltol {reltol:g}" if reltol else "default tolerances"))

    with open(target, "w", newline="") as handle:
        handle.write("# generated by `make read-pair-solver` (benches/solver_check.py): read_pair on the extracted "
                     f"array (signoff/slot_tune.toml); {describe(BENCH)} (the bench's own); {describe(REFERENCE)} "
                     f"(reference) at {' '.join(REFERENCE_CORNERS)}"
                     + ("" if set(REFERENCE_CORNERS) == set(CORNERS) else
                        " only (at the other corners it runs longer than the bench's 20 minutes)") + "; "
                     f"change = reference - bench, unchanged within {TOLERANCE:g} mV; "
                     "seconds = wall time of one signoff sim on one core (blank: not known for a run kept by REUSE=1)\n")
        writer = csv.DictWriter(handle, ["corner", "setting", "status", *FIGURES, "seconds"])
        writer.writeheader()
        writer.writerows(rows)
    failed = [r for r in rows if r["status"].startswith("failed")]
    moved = [r for r in rows if r["status"].startswith("changed")]
    flatters = [r for r in moved if "flatters" in r["status"]]
    print(f"{len(rows) - len(failed)} rows ran, {len(failed)} failed; {len(moved)} corners changed, "
          f"{len(flatters)} where the bench's setting flatters a figure; written {target.relative_to(ROOT)}")
    return 1 if failed or flatters else 0


if __name__ == "__main__":
    sys.exit(main())
