"""The decimator through the stock OpenROAD flow on sky130hd, repaired at the slow and fast
corners in one run, then timed at each corner alone with its own extraction and the committed
SDC. Prints route_violations, setup_slack_ns and hold_slack_ns (worst of both corners); exits
non-zero when the flow fails or a figure cannot be read.
"""
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NUM_CORES = "4"
LIB = PDK_ROOT + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RCX = PDK_ROOT + "/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
# the flow's two corners, each timed alone on the routed design with its own extraction
CORNERS = {"slow": ("ss_100C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}
RESULTS = "results/sky130hd/decimator/base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# the committed SDC, with its derates, on the routed design
STA = """read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
"""


class FlowError(Exception):
    pass


def route_violations(route_log):
    """Violations left by the detailed router: its last 'Number of violations' count."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("detailed route log gives no violation count")
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing", route_log):
        raise FlowError("detailed route log does not say the routing completed")
    return int(counts[-1])


def antenna_violations(route_log):
    """Nets with antenna violations after routing: the last check_antennas count."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log)
    if not counts:
        raise FlowError("detailed route log gives no antenna count")
    return int(counts[-1])


def worst_slacks(sta_log):
    """(setup, hold) worst slack in ns from one corner's report_worst_slack."""
    setup = re.findall(r"^worst slack max " + NUMBER + r"\s*$", sta_log, re.M)
    hold = re.findall(r"^worst slack min " + NUMBER + r"\s*$", sta_log, re.M)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowError("timing log has no single worst slack for both checks")
    return float(setup[0]), float(hold[0])


def check_setup(sta_log):
    """check_setup prints nothing when every endpoint is clocked and constrained."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", sta_log, re.M | re.S)
    if not match:
        raise FlowError("timing log lacks check_setup")
    if match.group(1).strip():
        raise FlowError("check_setup: " + match.group(1).strip().splitlines()[0])


def figures(route_log, sta_logs):
    """The flow's figures: routing and antenna violations, worst slacks over the corners."""
    if not sta_logs:
        raise FlowError("no corner was timed")
    for log in sta_logs:
        check_setup(log)
    slacks = [worst_slacks(log) for log in sta_logs]
    return {
        "route_violations": route_violations(route_log) + antenna_violations(route_log),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
    }


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def run(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log_path}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else
                                               os.path.join(ROOT, "build", "flow"))
    folder = os.path.abspath(folder)
    inside = os.path.commonpath([folder, ROOT]) == ROOT
    if inside and os.path.commonpath([folder, os.path.join(ROOT, "build")]) != \
            os.path.join(ROOT, "build"):
        raise FlowError(f"the flow runs under build/, not in {folder}")
    # a whole run every time: make would keep the stages of an earlier one
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(folder, part), ignore_errors=True)
    os.makedirs(folder, exist_ok=True)
    env = dict(os.environ, FLOW_HOME=FLOW_HOME, PDK_ROOT=PDK_ROOT, TMPDIR="/tmp",
               NUM_CORES=NUM_CORES)
    start = time.time()
    run(["make", "-f", FLOW_HOME + "/Makefile", "DESIGN_CONFIG=" + HERE + "/config.mk",
         "WORK_HOME=" + folder, "NUM_CORES=" + NUM_CORES],
        os.path.join(folder, "flow.log"), env, folder)
    minutes = (time.time() - start) / 60
    logs = os.path.join(folder, "logs/sky130hd/decimator/base")
    sta_logs = []
    for corner, (lib, rc) in CORNERS.items():
        script = os.path.join(folder, f"sta_{corner}.tcl")
        with open(script, "w") as handle:
            handle.write(STA.format(odb=os.path.join(folder, RESULTS, "6_final.odb"),
                                    sdc=os.path.join(HERE, "decimator.sdc"),
                                    lib=LIB.format(lib), rcx=RCX.format(rc)))
        log_path = os.path.join(folder, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
            log_path, env, folder)
        sta_logs.append(read(log_path))
    result = figures(read(os.path.join(logs, "5_2_route.log")), sta_logs)
    print(f"flow took {minutes:.1f} minutes on {NUM_CORES} cores")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
