import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kit

CORNER_LIBRARY = "cornerMOSlv.lib"
CAPACITOR_LIBRARY = "cornerCAP.lib"


class SpiceError(RuntimeError):
    pass


def run(deck, folder):
    """Run one ngspice deck in folder on one thread and return what it printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    shutil.copy(kit.kit_path() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit.KIT)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SpiceError("ngspice did not finish within 600 s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise SpiceError(f"ngspice failed:\n{output[-2000:]}")
    return output


def header(corner, temp, capacitor=None):
    """Library and temperature lines, with the MIM capacitor library section capacitor
    (cap_typ, cap_typ_mismatch, cap_wcs, cap_bcs) when one is named."""
    models = kit.ngspice_models()
    text = f".lib {models / CORNER_LIBRARY} mos_{corner}\n.temp {temp}\n"
    if capacitor is not None:
        text += f".lib {models / CAPACITOR_LIBRARY} {capacitor}\n"
    return text


def operating_point(circuit, probes, corner="tt", temp=27):
    """Values of probes (name: ngspice expression) at the operating point of circuit."""
    lines = [f"* operating point, written by aubsize", header(corner, temp), circuit,
             ".control", "set num_threads=1", "op"]
    lines += [f"print {expression}" for expression in probes.values()]
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        output = run("\n".join(lines), folder)
    values = {}
    for name, expression in probes.items():
        match = re.search(re.escape(expression.lower()) + r"\s*=\s*(\S+)", output.lower())
        if not match:
            raise SpiceError(f"ngspice printed no value for {expression}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise SpiceError(f"ngspice printed {match.group(1)!r} for {expression}") from None
    return values


def placed(deck, netlist, library, vdd):
    """A bench deck as signoff writes it: the library lines and the netlist after its title,
    the supply in place of {vdd}, and one thread."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, library, f".include {Path(netlist).resolve()}",
                      body.replace("{vdd}", f"{vdd:g}").replace(".control", ".control\nset num_threads=1", 1)])


def bench(deck, netlist, folder, corner="tt", temp=27, vdd=1.2):
    """Run a bench deck on a netlist file as signoff would at one corner, in folder."""
    return run(placed(deck, netlist, header(corner, temp), vdd), folder)
