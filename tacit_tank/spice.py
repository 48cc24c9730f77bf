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
_STEPS_LIMIT = 4000000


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

    def deck(self, title, body):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in TOP_FILES]
        lines += [".option method=gear reltol=1e-4", body, ".end", ""]
        return "\n".join(lines)

    def run(self, name, body, title=None):
        """Run one deck and return its log; raise on any simulator error."""
        self.runs += 1
        path = self.folder / f"{name}.sp"
        path.write_text(self.deck(title or name, body))
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        log.write_text(text)
        bad = [line for line in text.splitlines() if _ERROR.search(line)]
        if result.returncode != 0 or bad:
            raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(bad[:3])}")
        return text


def read_table(path, columns):
    """Read a wrdata file: pairs of (scale, value) columns; returns scale and the value columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path.name}: expected {columns} columns, found {data.shape[1] // 2}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: non-finite values")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_complex(path, columns):
    """Read a wrdata file of complex vectors (scale, real, imag per column)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 3 * columns:
        raise SimulationError(f"{path.name}: expected {columns} complex columns, found {data.shape[1] / 3:g}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: non-finite values")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]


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
