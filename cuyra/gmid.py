"""gm/ID tables of the kit's 1.8 V transistors, from char/gmid.sp."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "char" / "gmid.sp"

# Fet corner and temperature of each project corner. Supply does not enter,
# because the sweep sets its own terminal voltages.
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 85), "ff_hot": ("ff", 85)}

# Instance name in the deck, kit model, channel length (um)
DEVICES = {
    "n1": ("nfet_01v8", 0.15),
    "n2": ("nfet_01v8", 0.5),
    "n3": ("nfet_01v8", 1.0),
    "p1": ("pfet_01v8", 0.15),
    "p2": ("pfet_01v8", 0.5),
    "p3": ("pfet_01v8", 1.0),
}

WIDTH_UM = 2.0
VDS = 0.6
VGS_STEPS = [round(0.05 * step, 2) for step in range(37)]
COLUMNS = ["vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gm_gds", "ft_ghz", "cgg_w_ff_per_um"]


class TableError(RuntimeError):
    pass


def library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TableError("PDK_ROOT is not set")
    path = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise TableError(f"no model library at {path}")
    return path


def deck(corner, template=TEMPLATE, lib=None):
    process, temp = CORNERS[corner]
    text = Path(template).read_text()
    values = {
        "@LIBRARY@": str(lib or library()),
        "@CORNER@": process,
        "@TEMP@": str(temp),
        "@VDS@": str(VDS),
        "@VGS_LIST@": " ".join(f"{vgs:.2f}" for vgs in VGS_STEPS),
    }
    for token, value in values.items():
        if token not in text:
            raise TableError(f"{template} has no {token}")
        text = text.replace(token, value)
    return text


def parse(log):
    """{device: [(vgs, gm, gds, id, cgg), ...]} from the echo lines of one run."""
    if "gmid_done" not in log:
        raise TableError("the sweep did not finish")
    rows = {name: [] for name in DEVICES}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "gmid_row":
            continue
        if len(words) != 7 or words[1] not in rows:
            raise TableError(f"unreadable row: {line.strip()}")
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise TableError(f"unreadable row: {line.strip()}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise TableError(f"non-finite value: {line.strip()}")
        rows[words[1]].append(tuple(numbers))
    for name, found in rows.items():
        if [row[0] for row in found] != VGS_STEPS:
            raise TableError(f"{name}: expected {len(VGS_STEPS)} bias points, got {len(found)}")
    return rows


def table(rows, width_um=WIDTH_UM):
    out = []
    for vgs, gm, gds, current, cgg in rows:
        gm, gds, current, cgg = abs(gm), abs(gds), abs(current), abs(cgg)
        if current <= 0 or gds <= 0 or cgg <= 0:
            raise TableError(f"zero current, gds or cgg at VGS = {vgs}")
        out.append((vgs, gm / current, current / width_um * 1e6, gm / gds,
                    gm / (2 * math.pi * cgg) * 1e-9, cgg / width_um * 1e15))
    return out


def csv_text(device, corner, values):
    model, length = DEVICES[device]
    process, temp = CORNERS[corner]
    vgs_name = "VSG" if model.startswith("p") else "VGS"
    head = (f"# written by cuyra/gmid.py from char/gmid.sp: sky130_fd_pr__{model} W={WIDTH_UM:g} L={length:g} nf=1, "
            f"|VDS| = {VDS} V, VBS = 0, corner {corner} ({process}, {temp} C), first column is {vgs_name}")
    lines = [head, ",".join(COLUMNS)]
    lines += [",".join([f"{row[0]:.2f}"] + [f"{value:.4g}" for value in row[1:]]) for row in values]
    return "\n".join(lines) + "\n"


def simulate(corner, work):
    work = Path(work)
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    path = work / f"gmid_{corner}.sp"
    path.write_text(deck(corner))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, timeout=900)
    (work / f"gmid_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TableError(f"ngspice exited with {done.returncode} at {corner}; see {work}/gmid_{corner}.log")
    return done.stdout


def filename(device, corner):
    model, length = DEVICES[device]
    return f"{model}_l{length:g}_{corner}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "char" / "tables"))
    parser.add_argument("--work", help="folder for decks and logs (default: a temporary one)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(args.work or scratch)
        work.mkdir(parents=True, exist_ok=True)
        for corner in args.corner or list(CORNERS):
            rows = parse(simulate(corner, work))
            for device, found in rows.items():
                path = out / filename(device, corner)
                path.write_text(csv_text(device, corner, table(found)))
                print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
