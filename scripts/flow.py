# Trim register through the stock OpenROAD flow

import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle import external  # noqa: E402
from sickle.flow_report import FlowReportError, corner_slacks, drc_violations, route_violations, worst_slacks  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
STEP_SECONDS = 480


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(command, log, cwd):
    """Run one step, keep its output in the log, and fail on a non-zero exit."""
    try:
        return external.run(command, cwd, log, STEP_SECONDS).stdout
    except external.ToolError as error:
        raise FlowError(str(error)) from None


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def main():
    # Check the two that the flow's configuration reads
    flow_home = Path(environment("FLOW_HOME"))
    environment("PDK_ROOT")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"

    # Start from an empty work folder, since the flow does not track its configuration
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = [
        "make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"PROJECT_ROOT={ROOT}",
        f"WORK_HOME={work}", "NUM_CORES=2",
    ]
    start = time.monotonic()

    # Synthesis to final GDS, then timing at each corner
    run(make + ["finish"], work / "flow.log", work)
    timing = run(make + ["run", f"RUN_SCRIPT={TIMING_SCRIPT}"], work / "timing.log", work)

    # Run the platform's maximal DRC deck on the final GDS.
    # Density rules are left out because they hold for the whole die after the chip's own fill.
    results = work / "results" / "ihp-sg13g2" / "lna_trim_reg" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "lna_trim_reg" / "base"
    deck = flow_home / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_maximal.lydrc"
    drc_report = work / "drc.lyrdb"
    run(
        ["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=false", "-rd", "threads=1", "-r", str(deck)],
        work / "drc.log", work,
    )

    # Read the reports
    routing = route_violations(read(reports / "5_route_drc.rpt"))
    layout = drc_violations(read(drc_report))
    slacks = corner_slacks(timing)
    for corner, slack in slacks.items():
        print(f"{corner} corner: setup slack {slack['setup']:.3f} ns, hold slack {slack['hold']:.3f} ns", flush=True)
    print(f"routing violations {routing}, DRC violations {layout}", flush=True)
    print(f"flow wall time {time.monotonic() - start:.0f} s", flush=True)

    worst = worst_slacks(slacks)
    print(f"violations = {routing + layout}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, FlowReportError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
