# Logic flow bench

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "flowcal_logic"

# Corners of the timing rows and the datasheet
# The kit's flow has one set of RC rules; the slow corner takes them 11% up and the
# fast corner 11% down, as the sign-off's own timing corners do.
CORNERS = {
    "slow": {"lib": "sg13g2_stdcell_slow_1p08V_125C.lib", "rc": 1.11, "power": 0, "derate": 1},
    "fast": {"lib": "sg13g2_stdcell_fast_1p32V_m40C.lib", "rc": 0.89, "power": 0, "derate": 1},
    "typ": {"lib": "sg13g2_stdcell_typ_1p20V_25C.lib", "rc": 1.0, "power": 1, "derate": 0},
}

# Toggles per clock cycle on every net and input, stated for the power figure
ACTIVITY = 0.1

FIGURE_LINE = re.compile(r"^flow_figure (\w+) (\S+)\s*$")


def read_figures(text, expected):
    """Return the flow_figure lines of a report as numbers, all of expected present once."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("flow_figure"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable figure line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
        if number != number or abs(number) > 1e6:
            raise ValueError(f"figure {name} is out of range: {value}")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ValueError(f"report lacks {', '.join(missing)}")
    return figures


def worst_slack(figures):
    """Return the worse of the setup and the hold slack."""
    return min(figures["setup_ns"], figures["hold_ns"])


def route_errors(metrics_text):
    """Return the detailed router's violation count from its metrics file."""
    metrics = json.loads(metrics_text)
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise ValueError("router metrics lack detailedroute__route__drc_errors")
    return count


def run(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise SystemExit(f"flow: {command[0]} failed, see {log_path}")


def main():
    parser = argparse.ArgumentParser(description="flowcal_logic through the stock OpenROAD flow")
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    parser.add_argument("--work", type=Path, default=default_work)
    parser.add_argument("--cores", default=os.environ.get("NUM_CORES", "2"))
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = args.work.resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Start from an empty folder so every figure comes from this run
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run synthesis to the routed, filled design
    print(f"flow: ORFS on {args.cores} cores in {work}", flush=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"NUM_CORES={args.cores}", f"WORK_HOME={work}"]
    for target in ("synth", "floorplan", "place", "cts", "route", "finish"):
        print(f"flow: make {target}", flush=True)
        run(make + [target], work / f"make_{target}.log", work)

    # Count what the router left
    drc = route_errors((logs / "5_2_route.json").read_text())
    print(f"flow: detailed router left {drc} violations", flush=True)

    # Time each corner on the extracted routed design
    figures = {}
    for corner, setting in CORNERS.items():
        print(f"flow: timing at {corner}", flush=True)
        env = dict(os.environ,
                   FLOW_RESULTS=str(results),
                   FLOW_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / setting["lib"]),
                   FLOW_SDC=str(FLOW / "flowcal_logic.sdc"),
                   FLOW_RC_FACTOR=str(setting["rc"]),
                   FLOW_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                   FLOW_SPEF=str(work / f"{corner}.spef"),
                   FLOW_DERATE=str(setting["derate"]),
                   FLOW_POWER=str(setting["power"]),
                   FLOW_ACTIVITY=str(ACTIVITY))
        log = work / f"report_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "report.tcl")],
            log, work, env)
        expected = ["setup_ns", "hold_ns", "word_delay_ns", "antenna_nets"]
        if setting["power"]:
            expected.append("power_mw")
        figures[corner] = read_figures(log.read_text(errors="replace"), expected)

    # Print the bench's figures
    print(f"route_violations = {drc + int(figures['typ']['antenna_nets'])}")
    print(f"slack_slow_ns = {worst_slack(figures['slow']):.4f}")
    print(f"slack_fast_ns = {worst_slack(figures['fast']):.4f}")
    print(f"word_delay_ns = {figures['typ']['word_delay_ns']:.4f}")
    print(f"word_delay_slow_ns = {figures['slow']['word_delay_ns']:.4f}")
    print(f"logic_power_mw = {figures['typ']['power_mw']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
