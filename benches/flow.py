import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SDC = FLOW / "constraint.sdc"
DESIGN = "sky130hd/nentsd_trim/base"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = {"early": 0.95, "late": 1.05}
SECTIONS = ("check_setup", "max", "min", "area", "end")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


# ROUTED DRC

def drc_violations(report):
    """Markers in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not (text.startswith("srcs:") or text.startswith("bbox =")):
            raise FlowError(f"DRC report line {number} not understood: {text[:60]}")
    return count


def route_log_violations(log):
    """The violation count of the router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log has no violation count")
    return int(counts[-1])


# CONSTRAINTS

def sdc_derates(sdc):
    """Early and late factors of the SDC's derates that cover every delay."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            continue
        try:
            factors[words[1][1:]] = float(words[2])
        except ValueError:
            raise FlowError(f"derate not understood: {line.strip()}") from None
    return factors


def check_derates(sdc):
    factors = sdc_derates(sdc)
    if factors != DERATE:
        raise FlowError(f"the SDC's derates are {factors or 'missing'}, not {DERATE}")


# TIMING REPORT

def sections(log):
    """The STA log split at its '== NAME' markers, every section required."""
    parts, name = {}, None
    for line in log.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            parts[name] = []
        elif name:
            parts[name].append(line)
    missing = [name for name in SECTIONS if name not in parts]
    if missing:
        raise FlowError(f"the STA log lacks its section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in parts.items()}


def check_setup(text):
    warnings = [line.strip() for line in text.splitlines() if line.strip().startswith("Warning")]
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings))


def worst_slack(report, path_type):
    """The least slack over the paths of a report_checks listing, in ns."""
    slacks = []
    for block in re.split(r"^(?=Startpoint:)", report, flags=re.M)[1:]:
        kind = re.search(r"^Path Type: (\w+)", block, flags=re.M)
        if not kind:
            raise FlowError("a path without its type")
        if kind.group(1) != path_type:
            raise FlowError(f"a {kind.group(1)} path among the {path_type} paths")
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", block, flags=re.M)
        if not slack:
            raise FlowError(f"a {path_type} path without its slack")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise FlowError(f"slack {value} marked {slack.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"no {path_type} path in the report")
    return min(slacks)


def design_area(text):
    found = re.search(r"^Design area (\d+(?:\.\d+)?) um\^2", text, flags=re.M)
    if not found:
        raise FlowError("no design area in the STA log")
    return float(found.group(1))


# RUNS

def run_flow(work):
    if (work / "flow").exists():
        raise FlowError(f"{work / 'flow'} holds an earlier run, give an empty folder")
    log = work / "run.log"
    with open(log, "w") as out:
        status = subprocess.call(["sh", str(FLOW / "run.sh"), str(work / "flow")],
                                 cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if status != 0:
        sys.stderr.write(read(log)[-3000:])
        raise FlowError(f"flow/run.sh exited with {status}, log in {log}")
    return work / "flow"


def run_sta(work, results, corner):
    log = work / f"sta_{corner}.log"
    env = dict(os.environ,
               STA_LIBERTY=str(LIBERTY / CORNERS[corner]),
               STA_ODB=str(results / "6_final.odb"),
               STA_SPEF=str(results / "6_final.spef"),
               STA_SDC=str(SDC))
    with open(log, "w") as out:
        status = subprocess.call(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "sta.tcl")],
                                 cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if status != 0:
        raise FlowError(f"OpenSTA at the {corner} corner exited with {status}, log in {log}")
    parts = sections(read(log))
    check_setup(parts["check_setup"])
    return parts


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("no run folder: give one or set SIGNOFF_DIR")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    check_derates(read(SDC))

    flow = run_flow(work)
    results = flow / "results" / DESIGN
    reports = flow / "reports" / DESIGN
    logs = flow / "logs" / DESIGN
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    violations = drc_violations(read(reports / "5_route_drc.rpt"))
    logged = route_log_violations(read(logs / "5_2_route.log"))
    if violations != logged:
        raise FlowError(f"the DRC report holds {violations} violations, the route log {logged}")

    slow = run_sta(work, results, "slow")
    fast = run_sta(work, results, "fast")
    setup = worst_slack(slow["max"], "max")
    hold = worst_slack(fast["min"], "min")
    area = design_area(slow["area"])
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ss = {setup:.3f}")
    print(f"hold_slack_ff = {hold:.3f}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        sys.exit(f"flow: {error}")
