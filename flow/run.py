import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "homir_counter"
PLATFORM = "sky130hd"
FLOW = Path("flow")
WORK = Path("build/flow")
CORES = 1
TOOLS = ("make", "yosys", "openroad", "klayout")

# The flow's own worst slacks must agree with the per-corner runs to this (ns). The stock
# final report reads the SPEF into the first corner only, which moved the fast hold slack
# by 5 ps on this block.
AGREEMENT = 0.025

UNCONSTRAINED = 1e3  # ns
DERATE = (r"set_timing_derate -early 0\.95", r"set_timing_derate -late 1\.05")

CORNER_FIGURES = ("setup_slack", "hold_slack", "setup_tns", "hold_tns",
                  "max_slew", "max_capacitance", "max_fanout")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read '{text}' as a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: not a finite number ({text})")
    return value


def count(value, what):
    if value < 0 or value != int(value):
        raise FlowError(f"{what}: not a count ({value})")
    return int(value)


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
        if not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} is not a folder: {os.environ[name]}")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no ORFS Makefile at {makefile}")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Yosys's abc can hang with a long TMPDIR when TERM is unset or dumb.
    env = dict(os.environ, TMPDIR="/tmp")
    return env, makefile


def make(makefile, env, work, targets, log):
    command = ["make", "-f", str(makefile),
               f"DESIGN_CONFIG={(FLOW / 'config.mk').resolve()}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{' '.join(targets) or 'flow'} failed with code {result.returncode}, "
                        f"see {log}:\n" + "\n".join(tail))


def flow_variable(makefile, env, work, name):
    log = work / f"print_{name}.log"
    make(makefile, env, work, [f"print-{name}"], log)
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}:"):
            value = line.split(":", 1)[1].split()
            if value:
                return value
    raise FlowError(f"{name} is empty in the design configuration")


def metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"cannot read {path}: {error}")


def metric(data, key, path):
    if key not in data:
        raise FlowError(f"{path} has no {key}")
    return number(str(data[key]), key)


# ROUTING VIOLATIONS
def route_violations(logs, reports):
    path = logs / "5_2_route.json"
    drc = count(metric(metrics(path), "detailedroute__route__drc_errors", path), "drc_errors")

    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"missing {drc_report}")
    listed = drc_report.read_text().count("violation type:")
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations, the metrics {drc}")

    # The last antenna check in the log is the one after the final detailed route.
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"missing {log}")
    found = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", log.read_text())
    if not found:
        raise FlowError(f"{log} has no antenna check")
    antenna = count(number(found[-1], "antenna net violations"), "antenna net violations")
    return drc, antenna


# TIMING PER CORNER
def corner_timing(env, results, work, corner, libraries):
    report = work / f"sta_{corner}.rpt"
    log = work / f"sta_{corner}.log"
    inputs = {"HOMIR_ODB": results / "6_final.odb", "HOMIR_SDC": results / "6_final.sdc",
              "HOMIR_SPEF": results / "6_final.spef"}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"missing {path}")
    constraints = inputs["HOMIR_SDC"].read_text()
    for pattern in DERATE:
        if not re.search(pattern, constraints):
            raise FlowError(f"{inputs['HOMIR_SDC']} has lost '{pattern}'")
    corner_env = dict(env, HOMIR_LIBERTY=" ".join(libraries), HOMIR_REPORT=str(report),
                      **{name: str(path) for name, path in inputs.items()})
    command = ["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit",
               str((FLOW / "corner_sta.tcl").resolve())]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=corner_env, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"STA at the {corner} corner failed, see {log}")

    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"homir (\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = number(match[2], f"{corner} {match[1]}")
    missing = [name for name in CORNER_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"STA at the {corner} corner gave no {', '.join(missing)}, see {log}")
    for name in ("max_slew", "max_capacitance", "max_fanout"):
        figures[name] = count(figures[name], f"{corner} {name}")

    # STA gives a slack of about 1e30 where no path is constrained.
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > UNCONSTRAINED:
            raise FlowError(f"no constrained path for {name} at the {corner} corner, see {log}")
    return figures


def main():
    start = time.monotonic()
    env, makefile = environment()

    work = WORK.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make(makefile, env, work, [], work / "flow.log")

    corners = flow_variable(makefile, env, work, "CORNERS")
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"CORNERS is '{' '.join(corners)}', not slow and fast")
    libraries = {corner: flow_variable(makefile, env, work, f"{corner.upper()}_LIB_FILES")
                 for corner in corners}

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    drc, antenna = route_violations(logs, reports)
    timing = {corner: corner_timing(env, results, work, corner, libraries[corner])
              for corner in corners}

    path = logs / "6_report.json"
    final = metrics(path)
    flow_setup = metric(final, "finish__timing__setup__ws", path)
    flow_hold = metric(final, "finish__timing__hold__ws", path)
    stdcells = count(metric(final, "finish__design__instance__count__stdcell", path), "cells")
    taps = count(metric(final, "finish__design__instance__count__class:tap_cell", path), "taps")
    stdcell_area = metric(final, "finish__design__instance__area__stdcell", path)
    tap_area = metric(final, "finish__design__instance__area__class:tap_cell", path)

    setup = min(timing[corner]["setup_slack"] for corner in corners)
    hold = min(timing[corner]["hold_slack"] for corner in corners)
    for name, own, ours in (("setup", flow_setup, setup), ("hold", flow_hold, hold)):
        if abs(own - ours) > AGREEMENT:
            raise FlowError(f"the flow's worst {name} slack {own:.4f} ns and the per-corner "
                            f"runs' {ours:.4f} ns differ by more than {AGREEMENT} ns")

    electrical = {(corner, name): timing[corner][name]
                  for corner in corners for name in ("max_slew", "max_capacitance", "max_fanout")}
    violations = drc + antenna + sum(electrical.values())
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    # FIGURES
    print(f"violations = {violations}")
    print(f"drc_errors = {drc}")
    print(f"antenna_violations = {antenna}")
    for (corner, name), value in electrical.items():
        print(f"{name}_violations_{corner} = {value}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in corners:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack']:.4f}")
        print(f"setup_tns_{corner}_ns = {timing[corner]['setup_tns']:.4f}")
        print(f"hold_tns_{corner}_ns = {timing[corner]['hold_tns']:.4f}")
    print(f"flow_setup_slack_ns = {flow_setup:.4f}")
    print(f"flow_hold_slack_ns = {flow_hold:.4f}")
    print(f"cells = {stdcells - taps}")
    print(f"tap_cells = {taps}")
    print(f"area_um2 = {stdcell_area - tap_area:.2f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    for corner in corners:
        names = " ".join(Path(library).name for library in libraries[corner])
        print(f"* {corner} corner: {names}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
