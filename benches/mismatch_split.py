"""Mismatch split by source: one device group's mismatch at a time, over the 20 fixed-seed samples.

The kit's models use mult only to scale the mismatch draw, so mult=1e12 on every device outside
the group silences it without moving the draw order, and each sample stays the same part. A
drawn cell is simulated from its extraction, which the netlist copies do not reach, so a split
across drawn cells takes --schematic.
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INSTANCE = {"bg_amp": "xamp", "bg_mirror": "xmirror", "bg_core": "xcore", "bg_trim": "xtrim",
            "bg_startup": "xstartup", "bg_hold": "xhold"}
DEVICE = re.compile(r"x\S+ .*sky130_fd_pr__(nfet|pfet|res_high_po|pnp)")

# Device paths by group; a pattern ending in * takes a whole cell
GROUPS = {
    "pair": ["xamp.xmi1", "xamp.xmi2"],
    "load": ["xamp.xml1", "xamp.xml2"],
    "stage2": ["xamp.xm2"] + [f"xamp.xmn2{c}" for c in "abcdefghi"],
    "bias": ["xamp.xmnb", "xamp.xmnt1", "xamp.xmnt2", "xamp.xmnt3"],
    "amp": ["xamp.*"],
    "mirror": ["xmirror.*"],
    "mp1_mp2": ["xmirror.xmp1", "xmirror.xmp2"],
    "core": ["xcore.*", "xtrim.*"],
    "all": ["*"],
}


def in_group(group, path):
    for pattern in GROUPS[group]:
        if pattern == "*" or path == pattern:
            return True
        if pattern.endswith("*") and path.startswith(pattern[:-1]):
            return True
    return False


def run(bench, figure, group, schematic, jobs):
    work = os.path.join(ROOT, "build", "mismatch_split", f"{bench}_{group}")
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(ROOT, work, ignore=shutil.ignore_patterns(".git", "build"))
    shutil.copytree(os.path.join(ROOT, "build", "gds"), os.path.join(work, "build", "gds"))

    for cell, instance in INSTANCE.items():
        path = os.path.join(work, "cells", cell + ".spice")
        lines = open(path).read().split("\n")
        subcircuit = None
        for k, line in enumerate(lines):
            if line.startswith(".subckt "):
                subcircuit = line.split()[1]
            if subcircuit == cell and DEVICE.match(line):
                if not in_group(group, f"{instance}.{line.split()[0]}"):
                    lines[k] = line + " mult=1e12"
        with open(path, "w") as out:
            out.write("\n".join(lines))

    command = ["signoff", "sim", "signoff/grus_wake.toml", bench, "--corner", "tt", "--samples", "20",
               "-j", str(jobs), "--out", "build/split"]
    if schematic:
        command.append("--schematic")
    subprocess.run(command, cwd=work, capture_output=True, text=True)

    values = {}
    for folder in glob.glob(os.path.join(work, "build", "split", "spec", bench, "tt_sample_*")):
        found = re.findall(figure + r" = (\S+)", open(os.path.join(folder, "run.log")).read())
        values[int(folder.rsplit("_", 1)[1])] = float(found[-1]) if found else None
    return [values.get(k) for k in range(1, 21)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("figure")
    parser.add_argument("groups", nargs="+", choices=sorted(GROUPS))
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()

    failed = False
    for group in args.groups:
        values = run(args.bench, args.figure, group, args.schematic, args.j)
        if None in values:
            failed = True
        shown = " ".join("-" if v is None else f"{v:.3g}" for v in values)
        known = [v for v in values if v is not None]
        spread = f"{min(known):.3g} to {max(known):.3g}" if known else "no values"
        print(f"{group}: {spread} | samples 1 to 20: {shown}", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
