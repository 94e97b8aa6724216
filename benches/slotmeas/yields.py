"""Yield of the model's calibration over mismatch draws: each draw's record, the share that landed, its
interval, the misses and the worst draw."""
import json
import math
import re
from pathlib import Path

from . import MeasurementError

RECORD = "model_cal.json"
SAMPLE = re.compile(r"_sample_(\d+)$")
INTS = ("seed", "best_code", "final_code")
FLAGS = ("landed", "no_tone")
FLOATS = ("c0_pf", "lsb_ff", "q_cmax", "det_gain", "offset_mv", "peak_code")
KEYS = ("seed", "corner") + INTS[1:] + FLAGS + FLOATS


def check_record(record, where):
    """The record with its types checked; a key missing, a wrong type or a landed flag that its codes
    contradict is garbled."""
    if not isinstance(record, dict):
        raise MeasurementError(f"{where}: not one JSON object")
    missing = [k for k in KEYS if k not in record]
    if missing:
        raise MeasurementError(f"{where}: no {', '.join(missing)}")
    if not isinstance(record["corner"], str) or not record["corner"]:
        raise MeasurementError(f"{where}: corner {record['corner']!r} is not a name")
    for key in INTS + FLAGS:
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, int):
            raise MeasurementError(f"{where}: {key} = {value!r} is not an integer")
    for key in FLAGS:
        if record[key] not in (0, 1):
            raise MeasurementError(f"{where}: {key} = {record[key]!r} is not 0 or 1")
    for key in ("best_code", "final_code"):
        if not 0 <= record[key] <= 31:
            raise MeasurementError(f"{where}: {key} = {record[key]} is not a code")
    for key in FLOATS:
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{where}: {key} = {value!r} is not a finite number")
    if record["landed"] != int(abs(record["final_code"] - record["best_code"]) <= 1):
        raise MeasurementError(f"{where}: landed = {record['landed']} but final {record['final_code']} "
                               f"against best {record['best_code']}")
    return record


def read_records(folder, expect):
    """Every draw's record under FOLDER, by sample number: one model_cal.json in each folder named
    *_sample_N, N = 1..expect. A missing, duplicated or garbled record raises."""
    if not isinstance(expect, int) or expect < 1:
        raise MeasurementError(f"expected count {expect!r} is not a positive integer")
    root = Path(folder)
    if not root.is_dir():
        raise MeasurementError(f"{folder}: no such folder")
    found, seeds = {}, {}
    for sample_dir in sorted(p for p in root.rglob("*") if p.is_dir() and SAMPLE.search(p.name)):
        number = int(SAMPLE.search(sample_dir.name).group(1))
        path = sample_dir / RECORD
        if number in found:
            raise MeasurementError(f"sample {number} twice: {found[number]['path']} and {path}")
        if not path.is_file():
            raise MeasurementError(f"{sample_dir}: no {RECORD}")
        try:
            record = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise MeasurementError(f"{path}: {error}") from None
        record = dict(check_record(record, str(path)), sample=number, path=str(path))
        if record["seed"] in seeds:
            raise MeasurementError(f"seed {record['seed']} twice: samples {seeds[record['seed']]} and {number}")
        seeds[record["seed"]] = number
        found[number] = record
    wanted = set(range(1, expect + 1))
    if set(found) != wanted:
        missing, extra = sorted(wanted - set(found)), sorted(set(found) - wanted)
        raise MeasurementError(f"{folder}: {len(found)} records against {expect} expected"
                               + (f"; missing samples {missing[:20]}" if missing else "")
                               + (f"; samples beyond {expect}: {extra[:20]}" if extra else ""))
    return [found[n] for n in sorted(found)]


def _log_binom_pmf(k, n, p):
    if p <= 0:
        return 0.0 if k == 0 else -math.inf
    if p >= 1:
        return 0.0 if k == n else -math.inf
    return (math.lgamma(n + 1) - math.lgamma(k + 1) - math.lgamma(n - k + 1)
            + k * math.log(p) + (n - k) * math.log1p(-p))


def _tail_at_least(k, n, p):
    return min(1.0, sum(math.exp(_log_binom_pmf(i, n, p)) for i in range(k, n + 1)))


def _solve(f, target):
    """The p in [0, 1] where the increasing function f reaches target, by bisection."""
    lo, hi = 0.0, 1.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if f(mid) < target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def clopper_pearson(successes, trials, confidence=0.95):
    """Exact (Clopper-Pearson) two-sided interval of a binomial share: (lower, upper)."""
    for value in (successes, trials):
        if isinstance(value, bool) or not isinstance(value, int):
            raise MeasurementError(f"counts must be integers, got {successes!r} of {trials!r}")
    if trials < 1 or not 0 <= successes <= trials:
        raise MeasurementError(f"{successes} of {trials} is no share")
    if not 0 < confidence < 1:
        raise MeasurementError(f"confidence {confidence!r} is not in (0, 1)")
    alpha = 1 - confidence
    # lower: P(X >= k | p) = alpha/2; upper: P(X <= k | p) = alpha/2, i.e. P(X >= k + 1 | p) = 1 - alpha/2
    lower = 0.0 if successes == 0 else _solve(lambda p: _tail_at_least(successes, trials, p), alpha / 2)
    upper = 1.0 if successes == trials else _solve(lambda p: _tail_at_least(successes + 1, trials, p),
                                                   1 - alpha / 2)
    return lower, upper


def figure_of(record, name):
    """A record's figure by name; code_error is |final_code - best_code|."""
    if name == "code_error":
        return abs(record["final_code"] - record["best_code"])
    if name not in record or name in ("corner", "path"):
        raise MeasurementError(f"no figure {name!r} in the records")
    return record[name]


def worst(records, name, largest=True):
    """The draw with the largest (or smallest) value of figure NAME; on a tie, the lowest sample number."""
    if not records:
        raise MeasurementError("no records to pick a worst from")
    sign = 1 if largest else -1
    return max(sorted(records, key=lambda r: r["sample"]), key=lambda r: sign * figure_of(r, name))


def summary(records, confidence=0.95):
    """Landed count, draws, share, its Clopper-Pearson interval, and the draws that missed."""
    landed = sum(r["landed"] for r in records)
    lower, upper = clopper_pearson(landed, len(records), confidence)
    return {"landed": landed, "draws": len(records), "share": landed / len(records), "lower": lower,
            "upper": upper, "misses": [r for r in records if not r["landed"]]}
