"""gm/ID tables for the kit's 1.8 V MOSFETs."""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

LENGTHS_UM = (0.15, 0.18, 0.25, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 2
VDS = 0.6
TEMP_C = 27
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p"}


def deck(device, length, kit):
    """One DC sweep of VGS at fixed VDS; a pfet is swept with its terminals mirrored."""
    sign = 1 if DEVICES[device] == "n" else -1
    finger = WIDTH_UM / FINGERS
    junction = f"ad={finger * 0.29 * FINGERS:.4g} as={finger * 0.29 * FINGERS:.4g} pd={2 * (finger + 0.29) * FINGERS:.4g} ps={2 * (finger + 0.29) * FINGERS:.4g}"
    device_path = f"@m.xdut.msky130_fd_pr__{device}"
    return f"""* gm/ID sweep {device} L={length}
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.temp {TEMP_C}
vg g 0 0
vd d 0 {sign * VDS}
xdut d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} nf={FINGERS} {junction}
.save g {device_path}[id] {device_path}[gm] {device_path}[gds] {device_path}[cgg] {device_path}[vth]
.control
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata table.txt v(g) {device_path}[id] {device_path}[gm] {device_path}[gds] {device_path}[cgg] {device_path}[vth]
.endc
.end
"""


def sweep(device, length, folder, kit):
    """Run one sweep and return columns vgs, id, gm, gds, cgg, vth (magnitudes)."""
    work = folder / f"{device}_l{length}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(device, length, kit))
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True, timeout=300)
    table = work / "table.txt"
    if done.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed on {work}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    raw = np.loadtxt(table)
    if raw.ndim != 2 or raw.shape[1] < 12 or not np.all(np.isfinite(raw)):
        raise RuntimeError(f"{table}: not a whole numeric table")
    vgs, ids, gm, gds, cgg, vth = (np.abs(raw[:, k]) for k in (1, 3, 5, 7, 9, 11))
    return vgs, ids, gm, gds, cgg, vth


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    arguments = parser.parse_args()
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")
    if not os.path.isfile(os.path.join(kit, "libs.tech/combined/sky130.lib.spice")):
        sys.exit(f"gmid: no sky130A kit under PDK_ROOT ({kit})")
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    header = "vgs_v id_a gm_s gds_s cgg_f vth_v gm_id id_w_a_um gm_gds ft_hz"
    for device in DEVICES:
        for length in LENGTHS_UM:
            print(f"gmid: {device} L={length} um", flush=True)
            vgs, ids, gm, gds, cgg, vth = sweep(device, length, folder, kit)
            keep = ids > 1e-9
            rows = np.column_stack([vgs, ids, gm, gds, cgg, vth, gm / np.maximum(ids, 1e-30), ids / WIDTH_UM,
                                    gm / np.maximum(gds, 1e-30), gm / (2 * np.pi * np.maximum(cgg, 1e-30))])[keep]
            np.savetxt(folder / f"{device}_l{length}.tsv", rows, header=header, fmt="%.5g", delimiter="\t")
    print(f"gmid: tables written to {folder}")


if __name__ == "__main__":
    main()
