#!/usr/bin/env python3
"""gm/ID tables for the sg13_hv devices"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS_UM = (0.5, 1.0, 2.0)
CORNER_TEMPS = {"tt": 27.0, "ss": -40.0, "ff": 85.0}
WIDTH_UM = 10.0
VGS_STEP = 0.005
VGS_MAX = 3.3
GMID_GRID = np.arange(4.0, 24.01, 0.5)
QUANTITIES = ("ids", "gm", "gds", "fug", "vdss")
COLUMNS = ("l_um", "gm_id", "id_w_ua_um", "gm_gds", "ft_mhz", "vgs_v", "vdsat_v")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi")


class SweepError(RuntimeError):
    pass


def kit_models():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models" / "cornerMOShv.lib").is_file():
        raise SweepError(f"kit models not found under {root}")
    return root


def write_deck(folder, kit, corner, temp, device, length_um, vds):
    # Mirror the PMOS bias so that one sweep serves both polarities
    sign = -1.0 if device.endswith("pmos") else 1.0
    probe = [f"@n.xm1.n{device}[{name}]" for name in QUANTITIES]
    deck = f"""* gm/ID sweep {device} L={length_um}u
.lib {kit}/models/cornerMOShv.lib mos_{corner}
.temp {temp}
.option num_threads=1
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u
.control
set wr_singlescale
save {' '.join(probe)}
dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}
wrdata sweep.txt {' '.join(probe)}
.endc
.end
"""
    (folder / "sweep.sp").write_text(deck)
    init = ["set num_threads=1"] + [f"osdi {kit}/osdi/{name}" for name in OSDI_FILES]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_ngspice(folder, label):
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise SweepError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise SweepError(f"{label}: ngspice timed out")
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise SweepError(f"{label}: ngspice failed (exit {result.returncode})\n{tail}")
    return folder / "sweep.txt"


def read_sweep(path, label):
    if not path.is_file() or path.stat().st_size == 0:
        raise SweepError(f"{label}: ngspice wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{label}: garbled ngspice output ({error})")
    expected_rows = int(round(VGS_MAX / VGS_STEP)) + 1
    if data.shape != (expected_rows, 1 + len(QUANTITIES)):
        raise SweepError(f"{label}: expected {expected_rows} rows of {1 + len(QUANTITIES)} columns, "
                         f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{label}: non-finite values in ngspice output")
    vgs = np.abs(data[:, 0])
    values = dict(zip(QUANTITIES, np.abs(data[:, 1:]).T))
    if values["ids"].max() <= 0 or values["gm"].max() <= 0:
        raise SweepError(f"{label}: device never conducts")
    return vgs, values


def tabulate(vgs, values, length_um, label):
    ids = values["ids"]
    on = ids > 1e-12
    gm_id = np.where(on, values["gm"] / np.maximum(ids, 1e-30), 0.0)

    # Keep the branch from the gm/ID peak upward, where gm/ID falls monotonically with VGS
    start = int(np.argmax(gm_id))
    branch = slice(start, None)
    falling = gm_id[branch]
    if np.any(np.diff(falling) >= 0):
        keep = np.argmax(np.diff(falling) >= 0) + 1
        falling = falling[:keep]
    count = len(falling)
    if count < 10:
        raise SweepError(f"{label}: too few points on the falling gm/ID branch ({count})")
    picked = {name: value[start:start + count] for name, value in values.items()}
    picked["vgs"] = vgs[start:start + count]

    grid = GMID_GRID[(GMID_GRID >= falling.min()) & (GMID_GRID <= falling.max())]
    if len(grid) < 5:
        raise SweepError(f"{label}: gm/ID range {falling.min():.1f} to {falling.max():.1f} misses the grid")

    # Interpolate on a rising abscissa
    order = np.argsort(falling)
    x = falling[order]

    def at_grid(quantity):
        return np.interp(grid, x, quantity[order])

    id_w = at_grid(picked["ids"]) / WIDTH_UM * 1e6
    gain = at_grid(picked["gm"] / np.maximum(picked["gds"], 1e-30))
    ft = at_grid(picked["fug"]) / 1e6
    rows = np.column_stack([np.full_like(grid, length_um), grid, id_w, gain, ft,
                            at_grid(picked["vgs"]), at_grid(picked["vdss"])])
    return rows


def sweep_device(kit, corner, temp, device, vds, workroot):
    tables = []
    for length_um in LENGTHS_UM:
        label = f"{corner} {device} L={length_um}u"
        folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{device}_", dir=workroot))
        write_deck(folder, kit, corner, temp, device, length_um, vds)
        print(f"  sweeping {label} at {temp:g} C, vds {vds:g} V", flush=True)
        vgs, values = read_sweep(run_ngspice(folder, label), label)
        rows = tabulate(vgs, values, length_um, label)
        print(f"    gm/ID {rows[:, 1].min():.1f} to {rows[:, 1].max():.1f}, "
              f"peak gain {rows[:, 3].max():.0f}, peak fT {rows[:, 4].max():.0f} MHz", flush=True)
        tables.append(rows)
    return np.vstack(tables)


def write_table(path, rows, corner, temp, device, vds):
    header = [
        f"# generated by tools/gmid_sweep.py: {device}, corner {corner}, {temp:g} C, "
        f"vds {vds:g} V, vsb 0 V, w {WIDTH_UM:g} um, ng 1",
        "# id_w_ua_um is drain current per um of width, ft_mhz is gm/(2 pi Cgg) with overlaps",
        ",".join(COLUMNS),
    ]
    lines = [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(header + lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Sweep the sg13_hv devices into gm/ID tables")
    parser.add_argument("corner", choices=sorted(CORNER_TEMPS))
    parser.add_argument("temp", nargs="?", type=float, help="temperature in C (default: the corner's own)")
    parser.add_argument("--vds", type=float, default=1.0, help="drain-source voltage magnitude in V")
    parser.add_argument("--out", default="build/gmid", help="output folder")
    args = parser.parse_args()
    temp = CORNER_TEMPS[args.corner] if args.temp is None else args.temp

    try:
        kit = kit_models()
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="gmid_") as workroot:
            for device in DEVICES:
                print(f"{device} at {args.corner}, {temp:g} C", flush=True)
                rows = sweep_device(kit, args.corner, temp, device, args.vds, workroot)
                path = out / f"{args.corner}_{device}.csv"
                write_table(path, rows, args.corner, temp, device, args.vds)
                print(f"  wrote {path} ({len(rows)} rows)", flush=True)
    except SweepError as error:
        print(f"gmid_sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
