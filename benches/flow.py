import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from murva import cores, usage  # noqa: E402
from murva.flow_report import (ReportError, clock_arrivals, derates, design_size,  # noqa: E402
                               route_violations, size_report, step_times, worst_slacks)

DEFAULT_CORES = 5            # flow/config.mk's NUM_CORES without MURVA_FLOW_CORES

CORNERS = ("slow", "fast")
RUN = Path("sky130hd") / "murva_byte" / "base"
STAGES = (("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"),
          ("global_route", "5_1"), ("detailed_route", "5_2"), ("fill", "5_3"), ("finish", "6_"))


def flow_cores():
    value = os.environ.get("MURVA_FLOW_CORES", "").strip()
    if value and not (value.isdigit() and int(value) > 0):
        raise RuntimeError(f"MURVA_FLOW_CORES is {value!r}, not a thread count")
    return value


# The CPU time is that of every process of the flow, which the make below waits for.
def run_flow(folder, cores_count):
    log = folder / "flow.log"
    command = ["make", "--no-print-directory", "flow", f"FLOW_WORK={folder}"]
    if cores_count:
        command.append(f"MURVA_FLOW_CORES={cores_count}")
    # every thread of the flow takes a core of the pool
    with cores.held(int(cores_count or DEFAULT_CORES)) as hold:
        started, cpu_before = time.monotonic(), usage.cpu_minutes()
        with log.open("w") as output:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=os.environ | hold)
    wall = (time.monotonic() - started) / 60.0
    cpu = usage.cpu_minutes() - cpu_before
    if result.returncode != 0:
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:]))
        raise RuntimeError(f"the flow stopped with exit code {result.returncode} (log {log})")
    return wall, cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "scratch" / "flow")).resolve() / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        wall, cpu = run_flow(folder, flow_cores())
        reports = folder / "reports" / RUN
        logs = folder / "logs" / RUN
        setup = worst_slacks(reports / "6_worst_setup.rpt", "max", CORNERS)
        hold = worst_slacks(reports / "6_worst_hold.rpt", "min", CORNERS)
        txd_setup = worst_slacks(reports / "6_txd_setup.rpt", "max", CORNERS)
        txd_hold = worst_slacks(reports / "6_txd_hold.rpt", "min", CORNERS)
        derate = derates(reports / "6_derate.rpt")
        routing = route_violations(logs / "5_2_route.log", logs / "6_report.log")
        size = design_size(logs / "6_report.json")
        cells = size_report(reports / "6_size.rpt")
        arrivals = clock_arrivals(reports / "6_clock_arrival.rpt", CORNERS)
        steps = step_times(logs)
    except (ReportError, RuntimeError, OSError) as error:
        print(f"error: {error}")
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
        print(f"txd_setup_slack_{corner}_ns = {txd_setup[corner]:.4f}")
        print(f"txd_hold_slack_{corner}_ns = {txd_hold[corner]:.4f}")
    print(f"derate_pct = {derate['derate_pct']:.2f}")
    print(f"derate_late_pct = {derate['late_pct']:.2f}")
    print(f"derate_early_pct = {derate['early_pct']:.2f}")
    print(f"route_violations = {routing['total']}")
    print(f"drc_violations = {routing['drc']}")
    print(f"antenna_nets = {routing['antenna_nets']}")
    print(f"cell_count = {size['cells']}")
    print(f"area_um2 = {size['area_um2']:.0f}")
    print(f"cells_without_fill = {cells['cells']}")
    print(f"tap_cells = {cells['tap_cells']}")
    print(f"cell_area_without_fill_um2 = {cells['cell_area_um2']:.0f}")
    print(f"core_area_um2 = {cells['core_area_um2']:.0f}")
    for clock, corners in arrivals.items():
        for corner in CORNERS:
            print(f"arrival_{clock}_{corner}_ns = {corners[corner]:.4f}")
    for stage, prefix in STAGES:
        seconds = sum(times["cpu_s"] for step, times in steps.items() if step.startswith(prefix))
        print(f"cpu_minutes_{stage} = {seconds / 60.0:.1f}")
    print(f"wall_minutes = {wall:.1f}")
    print(f"cpu_minutes = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
