# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables swept from the kit's devices
# ---------------------------------------------------------------------------
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT      = Path(__file__).resolve().parent.parent
TABLES    = ROOT / "build" / "gmid"
PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS    = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined"

DEVICES = {
    "nfet_01v8":     "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8":     "p",
}
LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH   = 1.0
VDS     = 0.6
VSB     = 0.0
STEP    = 0.005


def header(temp):
    continuous = MODELS / "continuous"
    files = [continuous / "parameters_fet_tt.spice",
             continuous / "parameters_res_nom.spice",
             continuous / "parameters_cap_nom.spice",
             continuous / "models_global.spice",
             continuous / "models_fet.spice",
             MODELS / "corners" / "tt.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines.append(f".temp {temp}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def sweep(device, length, temp=27):
    """ID, gm and gds of a 1 um wide device against VGS at fixed VDS."""
    polarity = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    deck = f"""* gm/ID sweep {device} L={length}
{header(temp)}
Vd d 0 {sign * VDS}
Vg g 0 0
Vb b 0 {-sign * VSB}
XM d g 0 b sky130_fd_pr__{device} W={WIDTH} L={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
set wr_singlescale
dc Vg 0 {sign * 1.2} {sign * STEP}
let id = abs(i(Vd))
let gm = abs(deriv(id))
wrdata table.txt id gm
.endc
.end
"""
    folder = TABLES / f"{device}_L{length}_T{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "table.txt").exists():
        raise RuntimeError(f"gm/ID sweep failed for {device} L={length}:\n{result.stdout[-2000:]}")
    data = np.loadtxt(folder / "table.txt")
    vgs = np.abs(data[:, 0])
    drain_current = data[:, 1]
    transconductance = data[:, 2]
    return vgs, drain_current, transconductance


def write_tables(temp=27):
    rows = []
    for device in DEVICES:
        for length in LENGTHS:
            vgs, drain_current, transconductance = sweep(device, length, temp)
            for v, i, g in zip(vgs, drain_current, transconductance):
                if i > 0:
                    rows.append((device, length, temp, v, i / WIDTH, g / i))
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"gmid_T{temp}.csv"

    # written aside and renamed, so a reader never sees half a table
    partial = path.with_suffix(".partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "length_um", "temp_c", "vgs", "id_per_um", "gm_over_id"])
        writer.writerows(rows)
    partial.replace(path)
    return path


# ---------------------------------------------------------------------------
# Look-up
# ---------------------------------------------------------------------------

def read_tables(path):
    table = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            key = (row["device"], float(row["length_um"]))
            table.setdefault(key, []).append((float(row["vgs"]), float(row["id_per_um"]),
                                              float(row["gm_over_id"])))
    return table


def load(temp=27):
    # A table written before a device was added lacks its sweep, so it is
    # swept again rather than failing later on a missing key.
    path = TABLES / f"gmid_T{temp}.csv"
    if path.exists():
        table = read_tables(path)
        if {device for device, _ in table} >= set(DEVICES):
            return table
    write_tables(temp)
    return read_tables(path)


def current_density(table, device, length, gm_over_id):
    """Drain current per um of width at the requested gm/ID."""
    points = table[(device, length)]
    ratios = np.array([p[2] for p in points])
    density = np.array([p[1] for p in points])
    usable = np.argmax(ratios)
    ratios, density = ratios[usable:], density[usable:]
    if gm_over_id > ratios.max() or gm_over_id < ratios.min():
        raise ValueError(f"gm/ID {gm_over_id} outside {device} L={length}'s table "
                         f"({ratios.min():.1f} to {ratios.max():.1f})")
    order = np.argsort(ratios)
    return float(np.interp(gm_over_id, ratios[order], density[order]))


def width_for(table, device, length, current, gm_over_id):
    """Width in um that carries the current at the requested gm/ID."""
    return current / current_density(table, device, length, gm_over_id)


def gate_voltage(table, device, length, current_per_um):
    points = table[(device, length)]
    vgs = np.array([p[0] for p in points])
    density = np.array([p[1] for p in points])
    return float(np.interp(np.log(current_per_um), np.log(density), vgs))


if __name__ == "__main__":
    temps = [int(t) for t in sys.argv[1:]] or [27]
    for temp in temps:
        print(write_tables(temp))
