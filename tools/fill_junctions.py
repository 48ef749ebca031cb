#!/usr/bin/env python3
"""Add or renew the junction areas (ad as pd ps) on every MOSFET line of
hand-written SPICE files, from each device's w: a diffusion 0.29 um long on
each side (one contact pitch), so ad = as = w*0.29 um2 and pd = ps = 2*(w+0.29) um.
It only edits those four values; the rest of each line stays as written.

    python3 tools/fill_junctions.py cells/cedaro_ptat.spice ...
"""
import re
import sys

MOS = re.compile(r"^\s*x\S*\s.*sky130_fd_pr__[np]fet_\S+", re.I)
W = re.compile(r"\bw\s*=\s*([0-9.]+)", re.I)
OLD = re.compile(r"\s+(ad|as|pd|ps)\s*=\s*\S+", re.I)
SD = 0.29  # um of diffusion beside the gate, one contact pitch


def fill(line):
    m = MOS.match(line)
    if not m:
        return line
    body, sep, comment = line.partition(";")
    w = W.search(body)
    if not w:
        raise SystemExit(f"no w on MOSFET line: {line.strip()}")
    w = float(w.group(1))
    body = OLD.sub("", body.rstrip())
    a = round(w * SD, 4)
    p = round(2 * (w + SD), 4)
    body += f" ad={a:g} as={a:g} pd={p:g} ps={p:g}"
    return body + ((" ;" + comment.rstrip("\n")) if sep else "") + "\n"


for path in sys.argv[1:]:
    with open(path) as f:
        lines = f.readlines()
    with open(path, "w") as f:
        f.writelines(fill(x) for x in lines)
