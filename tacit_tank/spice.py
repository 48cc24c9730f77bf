"""Running ngspice from the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP_FILES = [ROOT / "src" / "vco_inductor.spice", ROOT / "src" / "tacit_tank.spice"]

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such command|undefined parameter|too (few|many) parameters", re.I)

# The kit's sg13_hv_svaricap holds a well diode (dsubw, vj = 0.1) whose default temperature update drives
# its junction potential negative above about 50 C, so every run at 85 C with the well away from ground
# ends in NaN. Its cta is a tlevc = 1 coefficient, so we switch each copy of that model to tlevc = 1.
VARICAP = "sg13_hv_svaricap"
VARICAP_DIODE = "dsubw"


class SimulationError(RuntimeError):
    pass


class Environment:
    """Where a bench runs: the corner's model header, the cells' netlist and a work folder."""

    def __init__(self, header=None, netlist=None, folder=None):
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.runs = 0

    def deck(self, title, body, method="gear"):
        library = [self.netlist.read_text()] + [path.read_text() for path in TOP_FILES]
        fixes = [f"altermod {path}:{VARICAP_DIODE} tlevc=1" for path in instances_of(VARICAP, body, library)]
        if fixes:
            body, found = re.subn(r"^\.control\s*$", lambda match: "\n".join([".control", *fixes]), body,
                                  count=1, flags=re.M | re.I)
            if not found:
                raise SimulationError(f"{title}: a deck with a varicap needs a control block")
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in TOP_FILES]
        lines += [f".option method={method} reltol=1e-4", body, ".end", ""]
        return "\n".join(lines)

    def run(self, name, body, title=None, method="gear"):
        """Run one deck and return its log; raise on any simulator error."""
        self.runs += 1
        path = self.folder / f"{name}.sp"
        path.write_text(self.deck(title or name, body, method))
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        log.write_text(text)
        bad = [line for line in text.splitlines() if _ERROR.search(line)]
        if result.returncode != 0 or bad:
            raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(bad[:3])}")
        return text


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def _instances(lines):
    """(instance, subcircuit) for every X line."""
    found = []
    for line in lines:
        if line[0] in "xX":
            words = [word for word in line.split() if "=" not in word]
            found.append((words[0].lower(), words[-1].lower()))
    return found


def instances_of(target, body, library):
    """Hierarchical paths (x1.xvar.xcv1) of every instance of subcircuit target reached from body.

    Subcircuits come from the library and from body itself; the top level is what body holds outside them.
    """
    subcircuits = {}
    top = []
    for text in [*library, body]:
        name = None
        for line in _logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                name, subcircuits[line.split()[1].lower()] = line.split()[1].lower(), []
            elif word == ".ends":
                name = None
            elif name:
                subcircuits[name].append(line)
            elif text is body and not line.startswith("."):
                top.append(line)

    paths = []

    def walk(lines, prefix, depth):
        if depth > 20:
            raise SimulationError("subcircuit hierarchy too deep or recursive")
        for instance, subcircuit in _instances(lines):
            path = prefix + instance
            if subcircuit == target.lower():
                paths.append(path)
            elif subcircuit in subcircuits:
                walk(subcircuits[subcircuit], path + ".", depth + 1)

    walk(top, "", 0)
    return paths


def _read_data(path, columns, width):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != width * columns:
        raise SimulationError(f"{path.name}: expected {columns} columns, found {data.shape[1] / width:g}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: non-finite values")
    return data


def read_table(path, columns):
    """Read a wrdata file: pairs of (scale, value) columns; returns scale and the value columns."""
    data = _read_data(path, columns, 2)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_complex(path, columns):
    """Read a wrdata file of complex vectors (scale, real, imag per column)."""
    data = _read_data(path, columns, 3)
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]


def differential(current_p, current_n):
    """Differential current into a circuit driven at +v/2 and -v/2, from ngspice's two source currents."""
    return (-current_p + current_n) / 2


def figure(name, value, digits=5):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def retargeted(env, vdd, temp, name="retargeted"):
    """A copy of env whose header runs at another supply and temperature, same process and seed."""
    text = env.header.read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"header {env.header.name}: expected one .temp and one .param vdd line")
    header = env.folder / f"{name}_header.spice"
    header.write_text(text)
    other = Environment(header, env.netlist, env.folder)
    other.vdd, other.temp, other.corner = vdd, temp, env.corner
    return other
