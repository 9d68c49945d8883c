"""laygo2 designs through Magic into .mag and GDS."""

import os
import re
import subprocess
from pathlib import Path

import laygo2.interface.magic

from nilstar.layout import tech
from nilstar.layout.tech import LayoutError

DONE = "nilstar: magic done"
TIMEOUT_S = 300


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic startup file at {path}")
    return path


def _tcl_path(path):
    text = str(path)
    if any(character in text for character in ' {}[]$"\\'):
        raise LayoutError(f"path {text} holds characters Magic's Tcl would misread")
    return text


def _number_ports(script, ports):
    """Give each port name one index, in the order of the schematic's ports.

    laygo2 numbers every pin shape on its own, so a net labelled in two places would
    become two ports of the same name.
    """
    order = {name: index + 1 for index, name in enumerate(ports)}

    def renumber(match):
        name = match.group(1)
        order.setdefault(name, len(order) + 1)
        return f"{match.group(0)[:match.start(3) - match.start(0)]}{order[name]} ;"

    return re.sub(r"^_laygo2_generate_pin (\S+) (\S+) .*?\} (\d+) ;", renumber, script, flags=re.M)


def _number_ports_by_cell(script, library, ports):
    """The same for ports given as {cell: port order}, each cell's section on its own."""
    parts = re.split(r"(?m)^(?=# exporting )", script)
    numbered = []
    for part in parts:
        match = re.match(rf"# exporting {re.escape(library)}__(\S+)", part)
        order = ports.get(match.group(1), ()) if match else ()
        numbered.append(_number_ports(part, order))
    return "".join(numbered)


def export(library, cells, outdir, ports=()):
    """Write every cell of a laygo2 library, listed children first, to outdir/mag and outdir/gds.

    ports is one port order for every cell, or {cell: port order}.
    Returns {cell: {"mag": path, "gds": path}} for the Magic cell names (library_cell).
    """
    outdir = Path(outdir).resolve()
    work = outdir / "magic"
    staging = work / library.name
    mag_dir, gds_dir = outdir / "mag", outdir / "gds"
    for folder in (staging, mag_dir, gds_dir):
        folder.mkdir(parents=True, exist_ok=True)

    params = tech.load().params["magic"]
    script = laygo2.interface.magic.export(
        library, cellname=list(cells), libpath=_tcl_path(work), scale=params["scale"],
        tech_library=params["tech"])
    if isinstance(ports, dict):
        script = _number_ports_by_cell(script, library.name, ports)
    else:
        script = _number_ports(script, ports)
    (work / "laygo2.tcl").write_text(script)

    names = [f"{library.name}_{cell}" for cell in cells]
    written = {}
    lines = [
        # laygo2's export writes coordinates in Magic's internal units
        "snap internal",
        f"addpath {_tcl_path(staging)}",
        f"if {{[catch {{source {_tcl_path(work / 'laygo2.tcl')}}} message]}} {{",
        '    puts "nilstar: laygo2 script failed: $message"',
        "    quit -noprompt",
        "}",
    ]
    for name in names:
        mag, gds = mag_dir / f"{name}.mag", gds_dir / f"{name}.gds"
        for path in (mag, gds):
            path.unlink(missing_ok=True)
        written[name] = {"mag": mag, "gds": gds}
        lines += [f"cellname filepath {name} {_tcl_path(mag_dir)}"]
    for name in names:
        lines += [f"load {name}", "save", f"gds write {_tcl_path(written[name]['gds'])}"]
    lines += [f'puts "{DONE}"', "quit -noprompt"]
    run = work / "run.tcl"
    run.write_text("\n".join(lines) + "\n")

    log = work / "magic.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(run)],
                cwd=work, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"Magic did not finish in {TIMEOUT_S} s, see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or DONE not in text or "laygo2 script failed" in text:
        raise LayoutError(f"Magic failed (exit {result.returncode}), see {log}")
    for name, paths in written.items():
        for kind, path in paths.items():
            if not path.is_file() or path.stat().st_size == 0:
                raise LayoutError(f"Magic wrote no {kind} for {name}, see {log}")
    return written
