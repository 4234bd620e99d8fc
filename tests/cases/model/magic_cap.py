"""Magic's capacitance of a drawn spiral's metal to the substrate, in fF."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import draw_spiral  # noqa: E402

SCRIPT = """gds read spiral.gds
load spiral
select top cell
extract all
ext2spice cthresh 0
ext2spice -o spiral.spice
quit -noprompt
"""


def rcfile():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def substrate_capacitance(gds, folder):
    folder = Path(folder)
    (folder / "spiral.gds").write_bytes(Path(gds).read_bytes())
    (folder / "run.tcl").write_text(SCRIPT)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), "run.tcl"],
                   cwd=folder, capture_output=True, text=True, timeout=300, check=True)
    netlist = (folder / "spiral.spice").read_text()
    values = re.findall(r"^C\S*\s+\S+\s+sub\s+([0-9.eE+-]+)([pfa]?)", netlist, re.MULTILINE | re.IGNORECASE)
    if not values:
        raise RuntimeError(f"Magic reported no capacitance to substrate:\n{netlist}")
    scale = {"p": 1e3, "f": 1.0, "a": 1e-3, "": 1e15}
    return sum(float(value) * scale[unit.lower()] for value, unit in values)


if __name__ == "__main__":
    for geometry in ([15, 5, 90, 4], [9, 5, 100, 4], [8, 2, 60, 6]):
        with tempfile.TemporaryDirectory() as folder:
            gds = draw_spiral.draw(Path(folder) / "drawn.gds", *geometry)
            print(geometry, f"{substrate_capacitance(gds, folder):.2f} fF")
