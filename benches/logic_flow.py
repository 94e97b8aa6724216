"""Command bench logic_flow: slot_tune_cal through the kit's stock OpenROAD flow (ORFS, sky130hd).

The flow runs on a copy of layout/logic/ and the RTL under build/logic_flow/; each corner is then timed with only
its own Liberty loaded, on the routed design and its extracted parasitics. The logic's Icarus bench runs again on
the routed netlist, and its calibration (a VCD from RST_N rising to the 32nd rising edge) sets the activity of the
power report at typical. With --csv FILE it also writes
the figures as a recorded run. Exits non-zero when the flow, a report or a figure is missing.
"""
import datetime
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic_flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# the flow's own SLOW_LIB_FILES and FAST_LIB_FILES (layout/logic/config.mk); power at typical, 1.8 V
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
               "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib"}
FLOW_TIMEOUT = 1800  # hang guard
VCD_SCOPE = "tb_slot_tune_cal/dut"


class FlowError(RuntimeError):
    pass


def run(cmd, log, cwd, env=None, timeout=600):
    with open(log, "w") as out:
        done = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-5:]
        raise FlowError(f"{cmd[0]} failed (exit {done.returncode}, {log}): {tail}")
    return Path(log).read_text(errors="replace")


def flow(work):
    """The stock flow, to a routed and extracted design."""
    design = work / "design"
    design.mkdir(parents=True)
    for src in (ROOT / "layout/logic/config.mk", ROOT / "layout/logic/constraint.sdc", ROOT / "rtl/slot_tune_cal.sv"):
        shutil.copy(src, design)
    env = dict(os.environ, TMPDIR="/tmp")  # abc hangs under a long TMPDIR
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={work}", "finish"],
        work / "flow.log", work, env, FLOW_TIMEOUT)
    results = work / "results/sky130hd/slot_tune_cal/base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    return results


def route_violations(work):
    """Violations after detailed routing, from the router's own report (the count on its summary line)."""
    report = work / "reports/sky130hd/slot_tune_cal/base/5_route_drc.rpt"
    log = work / "logs/sky130hd/slot_tune_cal/base/5_2_route.log"
    if not log.is_file():
        raise FlowError("no detailed-routing log")
    text = log.read_text(errors="replace")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError(f"{log.name}: no 'Number of violations' line")
    n = int(counts[-1])
    if report.is_file() and n == 0 and re.search(r"violation type", report.read_text(errors="replace")):
        raise FlowError(f"{report.name} lists violations where the log counts none")
    return n


STA = """read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "FIG setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "FIG hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
"""

POWER = """read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 6
"""


def openroad(script, name, work):
    path = work / f"{name}.tcl"
    path.write_text(script + "exit\n")
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], work / f"{name}.log", work)


def slacks(results, work):
    """Worst setup and hold slack (ns) of each corner, timed with only its own Liberty loaded."""
    out = {}
    for corner in ("slow", "fast"):
        lib = LIB_DIR / CORNER_LIBS[corner]
        if not lib.is_file():
            raise FlowError(f"no Liberty {lib}")
        text = openroad(STA.format(odb=results / "6_final.odb", lib=lib, sdc=results / "6_final.sdc",
                                   spef=results / "6_final.spef"), f"sta_{corner}", work)
        figs = dict(re.findall(r"(?m)^FIG (setup|hold) (\S+)$", text))
        if set(figs) != {"setup", "hold"}:
            raise FlowError(f"sta_{corner}.log: no worst slack")
        out[corner] = {k: float(v) for k, v in figs.items()}
    return out


CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def netlist_bench(results, work):
    """The Icarus bench on the routed netlist (the kit's functional cell models, zero delay): its failures, and its
    calibration as a VCD (RST_N rising to the 32nd rising edge) for the power report."""
    vvp = work / "tb_netlist.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-o", str(vvp), str(ROOT / "tests/logic/tb_slot_tune_cal.sv"),
         str(results / "6_final.v"), str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v")],
        work / "iverilog_netlist.log", work)
    # the bench ends in $fatal on a failure: its count is read, not its exit
    with open(work / "tb_netlist.log", "w") as out:
        subprocess.run(["vvp", "-n", str(vvp)], cwd=work, stdout=out, stderr=subprocess.STDOUT, timeout=600)
    counts = re.findall(r"(?m)^failures = (\d+)$", (work / "tb_netlist.log").read_text(errors="replace"))
    if len(counts) != 1:
        raise FlowError("tb_netlist.log: the bench on the routed netlist printed no failures count")
    path = work / "calibration.vcd"
    run(["vvp", "-n", str(vvp), f"+vcd={path}"], work / "vvp_vcd.log", work)
    if not path.is_file() or path.stat().st_size < 1000:
        raise FlowError("the bench wrote no VCD")
    return int(counts[0]), path


def power(results, work, vcd_path):
    """Total power at typical from the routed design's power report, with the VCD's activity; returns (W, the
    share of the design's pins that the VCD annotated, as 'annotated/total')."""
    text = openroad(POWER.format(odb=results / "6_final.odb", lib=LIB_DIR / CORNER_LIBS["typical"],
                                 sdc=results / "6_final.sdc", spef=results / "6_final.spef", scope=VCD_SCOPE,
                                 vcd=vcd_path), "power", work)
    total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if not total:
        raise FlowError("power.log: no Total line in the power report")
    vcd_pins = re.search(r"(?m)^vcd\s+(\d+)$", text)
    other = re.search(r"(?m)^unannotated\s+(\d+)$", text)
    if not vcd_pins or not other:
        raise FlowError("power.log: no activity annotation summary")
    n = int(vcd_pins.group(1))
    if n == 0:
        raise FlowError("power.log: the VCD annotated no pin")
    return float(total.group(4)), f"{n}/{n + int(other.group(1))}"


def main():
    start = time.time()
    if BUILD.exists():
        shutil.rmtree(BUILD)
    work = BUILD
    work.mkdir(parents=True)
    results = flow(work)
    figures = [("route_violations", route_violations(work), "")]
    corners = slacks(results, work)
    for corner, figs in corners.items():
        figures += [(f"setup_slack_{corner}_ns", figs["setup"], "ns"), (f"hold_slack_{corner}_ns", figs["hold"], "ns")]
    figures += [("setup_slack_ns", min(f["setup"] for f in corners.values()), "ns"),
                ("hold_slack_ns", min(f["hold"] for f in corners.values()), "ns")]
    failures, vcd_path = netlist_bench(results, work)
    figures.append(("netlist_failures", failures, ""))
    watts, annotated = power(results, work, vcd_path)
    figures.append(("power_uw", watts * 1e6, "uW"))
    figures.append(("flow_wall_s", time.time() - start, "s"))
    for name, value, _ in figures:
        print(f"{name} = {value:.6g}")
    print(f"# power at typical (tt, 25 C, 1.80 V, 20 MHz) with the activity of the Icarus bench's calibration on the "
          f"routed netlist: {annotated} pins annotated from the VCD, the rest propagated by OpenSTA")
    if "--csv" in sys.argv:
        write_csv(Path(sys.argv[sys.argv.index("--csv") + 1]), figures, annotated)
    return 0


def write_csv(path, figures, annotated=None, error=None):
    """The recorded run; on a failure, its header names it and no figure follows."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    head = (f"# generated by make logic-flow (benches/logic_flow.py), {datetime.date.today().isoformat()}, commit {commit}"
            f"{' with local changes' if dirty else ''}; ")
    if error:
        head += f"FAILED: {error}".replace("\n", " ")
    else:
        head += ("routed netlist (ORFS, sky130hd), extracted parasitics; power at tt 1.80 V with the activity of "
                 f"the Icarus bench's calibration on the routed netlist ({annotated} pins from the VCD)")
    lines = [head, "figure,value,unit"] + [f"{name},{value:.6g},{unit}" for name, value, unit in figures]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        if "--csv" in sys.argv:
            write_csv(Path(sys.argv[sys.argv.index("--csv") + 1]), [], error=str(error))
        sys.exit(1)
