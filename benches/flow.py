import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from murva.flow_report import ReportError, derates, design_size, route_violations, worst_slacks  # noqa: E402

CORNERS = ("slow", "fast")
RUN = Path("sky130hd") / "murva_byte" / "base"


def run_flow(folder):
    log = folder / "flow.log"
    started = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(["make", "--no-print-directory", "flow", f"FLOW_WORK={folder}"],
                                cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - started) / 60.0
    if result.returncode != 0:
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:]))
        raise RuntimeError(f"the flow stopped with exit code {result.returncode} (log {log})")
    return minutes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "scratch" / "flow")).resolve() / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        minutes = run_flow(folder)
        reports = folder / "reports" / RUN
        logs = folder / "logs" / RUN
        setup = worst_slacks(reports / "6_worst_setup.rpt", "max", CORNERS)
        hold = worst_slacks(reports / "6_worst_hold.rpt", "min", CORNERS)
        derate = derates(reports / "6_derate.rpt")
        routing = route_violations(logs / "5_2_route.log", logs / "6_report.log")
        size = design_size(logs / "6_report.json")
    except (ReportError, RuntimeError, OSError) as error:
        print(f"error: {error}")
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"derate_pct = {derate['derate_pct']:.2f}")
    print(f"derate_late_pct = {derate['late_pct']:.2f}")
    print(f"derate_early_pct = {derate['early_pct']:.2f}")
    print(f"route_violations = {routing['total']}")
    print(f"drc_violations = {routing['drc']}")
    print(f"antenna_nets = {routing['antenna_nets']}")
    print(f"cell_count = {size['cells']}")
    print(f"area_um2 = {size['area_um2']:.0f}")
    print(f"wall_minutes = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
