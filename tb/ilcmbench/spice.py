"""ngspice runs for the command benches and the block decks."""
import os
import re
import resource
import subprocess
import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PDK = os.path.join(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set"), "sky130A")
COMBINED = os.path.join(PDK, "libs.tech", "combined")
STDCELLS = os.path.join(PDK, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

LIMITS = os.path.join(ROOT, "signoff", "ilcm.limits.toml")


def signoff_corners(path=LIMITS):
    """The sign-off corners by name, as the locked limits define them."""
    import tomllib
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = dict(process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                                      res=entry.get("res", "typical"), cap=entry.get("cap", "typical"))
    if not corners:
        raise SimulationError(f"no corners in {path}")
    return corners


class SimulationError(RuntimeError):
    pass


class Corner:
    """Process, supply and temperature of one run, from signoff's environment when it is set."""

    def __init__(self, name=None, process=None, vdd=None, temp=None, res=None, cap=None, seed=None):
        name = name or os.environ.get("SIGNOFF_CORNER", "tt")
        corners = signoff_corners()
        if name not in corners:
            raise SimulationError(f"corner {name} is not a sign-off corner ({', '.join(corners)})")
        base = corners[name]
        self.name = name
        self.process = process or os.environ.get("SIGNOFF_PROCESS") or base["process"]
        self.vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD") or base["vdd"])
        self.temp = float(temp if temp is not None else os.environ.get("SIGNOFF_TEMP") or base["temp"])
        self.res = _rescap(res or os.environ.get("SIGNOFF_RES") or base["res"])
        self.cap = _rescap(cap or os.environ.get("SIGNOFF_CAP") or base["cap"])
        self.seed = seed if seed is not None else (os.environ.get("SIGNOFF_SEED") or None)

    def header(self):
        """Model lines for a deck: signoff's own header when it gives one, else the same files."""
        given = os.environ.get("SIGNOFF_HEADER")
        if given:
            return f".include {given}\n"
        mismatch = 1 if self.seed else 0
        lines = [
            f"* {self.name}",
            f".param MC_MM_SWITCH={mismatch}",
            ".param MC_PR_SWITCH=0",
            ".param corner_factor=1",
            ".param process_mc_factor=1",
            ".param mismatch_factor=1",
        ]
        cont = os.path.join(COMBINED, "continuous")
        lines += [
            f".include {cont}/parameters_fet_{self.process}.spice",
            f".include {cont}/parameters_res_{_nom(self.res)}.spice",
            f".include {cont}/parameters_cap_{_nom(self.cap)}.spice",
        ]
        for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
            lines.append(f".include {cont}/models_{part}.spice")
        lines += [
            f".include {COMBINED}/corners/{self.process}.spice",
            f".include {COMBINED}/corners/{self.process}/specialized_cells.spice",
            f".include {COMBINED}/rescap/res_{self.res}__cap_{self.cap}.spice",
            f".include {COMBINED}/rescap/res_{self.res}__cap_{self.cap}__lin.spice",
        ]
        if self.seed:
            lines.append(f".option seed={self.seed}")
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        return "\n".join(lines) + "\n"


def _rescap(value):
    return {"typ": "typical", "nom": "typical"}.get(value, value)


def _nom(value):
    return "nom" if value == "typical" else value


def cells():
    """The leaf cells: signoff's netlist when it gives one, else the build's xschem netlists."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f".include {given}\n"
    build = os.path.join(ROOT, "build", "xschem")
    names = sorted(n for n in os.listdir(build) if n.endswith(".spice"))
    return "".join(f".include {os.path.join(build, n)}\n" for n in names)


def run(deck, workdir, name="run", timeout_steps=None):
    """Run one deck in batch mode, one thread. Returns the log text; raises on any ngspice error."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(workdir, f"{name}.log")
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=workdir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", text, re.M):
        raise SimulationError(f"ngspice failed on {path}; see {log}")
    return text


def control(body):
    """A .control block that holds one thread and then runs body."""
    return ".control\nset num_threads=1\n" + body.rstrip() + "\nquit\n.endc\n"


def read_wrdata(path):
    """Columns of an ngspice wrdata file as (time, [vectors]); every vector repeats the time column."""
    if not os.path.exists(path):
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"empty waveform file {path}")
    time = data[:, 0]
    return time, [data[:, k] for k in range(1, data.shape[1], 2)]


def measures(text):
    """name = value lines of .meas and print in a log, as floats. A failed measure is absent."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", text, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return found


def read_raw(path):
    """Vectors of an ngspice binary rawfile (real, one plot) as a dict of numpy arrays."""
    if not os.path.exists(path):
        raise SimulationError(f"missing rawfile {path}")
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary rawfile")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SimulationError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise SimulationError(f"unreadable rawfile header in {path}")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size < count * points:
        raise SimulationError(f"{path} holds fewer points than its header says")
    data = data[:count * points].reshape(points, count)
    return {name: data[:, k].copy() for k, name in enumerate(names)}


def process_cpu_s():
    """CPU seconds of this process and every simulation it has run, for a bench's cpu_s figure."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
