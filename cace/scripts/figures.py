# ----------------------------------------------------------------------------
# figures.py  CACE hook that runs figures.tcl on each run
# ----------------------------------------------------------------------------
import os
import re
import subprocess

KINDS = {
    "gadsel_hold_tb": ("hold", ["snm_mv", "snm0_mv", "snm1_mv"]),
    "gadsel_drv_tb": ("drv", ["drv_mv"]),
    "gadsel_leak_tb": ("leak", ["hold0_na", "hold1_na", "hold_na"]),
    "gadsel_write_tb": ("write", ["margin0_mv", "margin1_mv", "energy_fj"]),
    "gadsel_read_tb": (
        "read",
        ["swing_mv", "t150_ns", "flips", "drop0_mv", "leak_mv", "swing_read_mv", "wl_low_us", "bits_checked"],
    ),
}


def postprocess(results, conditions):
    # CACE passes the template's reserved names with the conditions, so
    # filename is the template and simpath the run folder
    template = conditions["filename"]
    folder = conditions["simpath"]
    kind, names = KINDS[template]
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "figures.tcl")
    supplies = [str(conditions["vdd"])]
    if kind == "write":
        supplies.append(str(conditions["vddh"]))
    answer = subprocess.run(
        ["tclsh", script, kind, folder, template, *supplies],
        capture_output=True,
        text=True,
    )
    # A print() here goes through CACE's logger, and a run of CACE 2.13.0
    # hung on it, so the output is kept in the run folder instead
    with open(os.path.join(folder, "figures.log"), "w") as log:
        log.write(answer.stdout + answer.stderr)
    if answer.returncode != 0:
        raise RuntimeError(f"figures.tcl {kind} in {folder}: {answer.stderr.strip()}")

    figures = {}
    for line in answer.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"figures.tcl {kind} in {folder} printed no {', '.join(missing)}")
    return {name: [figures[name]] for name in names}
