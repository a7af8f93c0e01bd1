"""The layout script draws the same core whatever Python's string hashing, so that every run's
extraction, and every figure simulated on it, comes from one layout."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("LAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or "python3"

SHAPES = """
import sys, hashlib, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1]); digest = hashlib.sha256()
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        for shape in sorted(str(s) for s in cell.shapes(index).each()):
            digest.update(f"{cell.name} {layout.get_info(index)} {shape}".encode())
    for inst in sorted(str(i) for i in cell.each_inst()):
        digest.update(f"{cell.name} {inst}".encode())
print(digest.hexdigest())
"""


def shapes_digest(gds):
    return subprocess.run([PYTHON, "-c", SHAPES, str(gds)], check=True, capture_output=True, text=True).stdout.strip()


def test_layout_does_not_depend_on_string_hashing(tmp_path):
    # the netlist that make layout draws: the core less its estimated wire loads
    netlist = tmp_path / "pigrail_core.spice"
    text = (ROOT / "spice" / "pigrail_core.spice").read_text()
    netlist.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith("cw")))
    digests = []
    for seed in ("1", "2"):
        gds = tmp_path / f"core_{seed}.gds"
        subprocess.run([PYTHON, str(ROOT / "layout" / "pigrail_core.py"), str(netlist), str(gds)], check=True,
                       capture_output=True, env={**os.environ, "PYTHONHASHSEED": seed})
        digests.append(shapes_digest(gds))
    assert digests[0] == digests[1]
