# -----------------------------------------------------------------------------
# rolv/spice.py : long-lived ngspice sessions and their worker pool
# -----------------------------------------------------------------------------

import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import tomllib

import numpy as np

from rolv import report, tech
from rolv.sizing import ROOT

LIMITS = ROOT / "signoff" / "rolv.limits.toml"
MODEL_LIBRARY = ("libs.tech", "combined", "sky130.lib.spice")

# the settings that signoff's own ngspice runs use
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

MARK = "@@rolv-done"
ERRORS = re.compile(r"^\s*(error|\S+: error)|timestep too small|singular matrix|"
                    r"no such vector|unknown (command|parameter)|could not find",
                    re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------

def specification(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpiceError(f"no specification at {path}") from None


def gmin(spec=None):
    """The locked gmin, read from [spice] options of the specification."""
    spec = specification() if spec is None else spec
    options = spec.get("spice", {}).get("options", "")
    found = re.findall(r"\bgmin\s*=\s*(\S+)", options)
    if len(found) != 1:
        raise SpiceError(f"[spice] options give {len(found)} gmin values: {options!r}")
    return parse_number(found[0])


def corners(spec=None):
    spec = specification() if spec is None else spec
    found = spec.get("corner", [])
    if not found:
        raise SpiceError("the specification has no [[corner]]")
    keys = ("name", "process", "vdd", "temp")
    for corner in found:
        missing = [key for key in keys if key not in corner]
        if missing:
            raise SpiceError(f"corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    return [{key: corner[key] for key in keys} for corner in found]


def corner(name, spec=None):
    for entry in corners(spec):
        if entry["name"] == name:
            return entry
    raise SpiceError(f"the specification has no corner {name}")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def parse_number(text):
    """A SPICE number (1e-15, 2.5f, 3meg); anything else is an error."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SpiceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# -----------------------------------------------------------------------------
# Deck header
# -----------------------------------------------------------------------------

def header(entry, spec=None):
    """Models, temperature and options of one corner."""
    models = tech.kit_path(*MODEL_LIBRARY)
    return "\n".join((
        f".lib {models} {entry['process']}",
        f".option seed=1 gmin={gmin(spec)!r}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ))


def junctions(width):
    """Drain and source junctions of a device, as Magic extracts the template's."""
    length = tech.DRAIN_LENGTH
    return (f"ad={length * width:.6g} as={length * width:.6g} "
            f"pd={2 * (width + length):.6g} ps={2 * (width + length):.6g}")


def workers(limit=None):
    """Worker count: the cores this process may use (taskset), or ROLV_JOBS if lower."""
    count = len(os.sched_getaffinity(0))
    cap = os.environ.get("ROLV_JOBS")
    if cap:
        count = min(count, int(cap))
    if limit:
        count = min(count, limit)
    return max(1, count)


def cpu_seconds():
    """CPU time of this process and of its finished children (sessions, pool workers)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_all(function, tasks, jobs=None):
    """Runs function(task) for every task, a process each, as many at once as jobs."""
    tasks = list(tasks)
    jobs = workers(len(tasks)) if jobs is None else jobs
    if jobs == 1:
        return [function(task) for task in tasks]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, tasks))


# -----------------------------------------------------------------------------
# Session
# -----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, in its own run folder, on one thread."""

    def __init__(self, folder, program="ngspice"):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        if shutil.which(program) is None:
            raise SpiceError(f"{program} is not installed")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.log = open(self.folder / "session.log", "w")
        self.process = subprocess.Popen(
            [program, "-p"], cwd=self.folder, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def send(self, *commands):
        """Runs commands and returns what ngspice printed; an error raises."""
        self.count += 1
        mark = f"{MARK}-{self.count}"
        text = "\n".join(commands) + f"\necho {mark}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice in {self.folder} has exited") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SpiceError(f"ngspice in {self.folder} exited during: {commands[0]}")
            if line.strip() == mark:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        found = ERRORS.search(output)
        if found:
            raise SpiceError(f"ngspice in {self.folder}: {found.group(0).strip()} "
                             f"during {commands[0]}\n{output[-2000:]}")
        return output

    def analyse(self, *commands):
        """Runs an analysis with no earlier plot left, so a silent failure can't be read."""
        return self.send("destroy all", *commands)

    def load(self, deck, name="deck.cir"):
        path = self.folder / name
        path.write_text(deck)
        return self.send(f"source {name}")

    def values(self, *expressions):
        """Scalar values of the current plot, by expression."""
        output = self.send(*(f"print {expression}" for expression in expressions))
        return parse_values(output, expressions)

    def waves(self, *vectors, name="wave.txt"):
        """The current plot's vectors against time, as columns of one array."""
        path = self.folder / name
        if path.exists():
            path.unlink()
        self.send(f"wrdata {name} " + " ".join(vectors))
        return read_waves(path, len(vectors))


def parse_values(output, expressions):
    """Values that `print` wrote as "name = number"; a missing or unread one raises."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    result = []
    for expression in expressions:
        key = expression.lower().replace(" ", "")
        if key not in found:
            raise SpiceError(f"ngspice printed no value for {expression}:\n{output}")
        try:
            value = float(found[key])
        except ValueError:
            raise SpiceError(f"ngspice printed {found[key]!r} for {expression}") from None
        result.append(report.finite(value, f"ngspice's {expression}", SpiceError))
    return result


def read_waves(path, count):
    """wrdata output: a time column and a value column per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"unreadable waveform {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SpiceError(f"{path} holds {data.shape[1]} columns, {data.shape[0]} rows, "
                         f"not {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    return np.column_stack([time] + [data[:, 2 * k + 1] for k in range(count)])


# -----------------------------------------------------------------------------
# Run names
# -----------------------------------------------------------------------------

def version(program="ngspice"):
    output = subprocess.run([program, "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", output)
    if not match:
        raise SpiceError(f"{program} -v printed no version")
    return f"ngspice-{match.group(1)}"


def committed_output(*paths):
    """Whether any path lies in the repository outside build/, where outputs are committed."""
    build = ROOT / "build"
    for path in paths:
        path = pathlib.Path(path).resolve()
        if path.is_relative_to(ROOT) and not path.is_relative_to(build):
            return True
    return False


def local_changes():
    """Tracked files that differ from the commit, or None outside git."""
    try:
        listing = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    return [line[3:] for line in listing.splitlines() if line.strip()]


LOCAL_CHANGES = "with local changes"


def from_commit(run, what, error=SpiceError):
    """A run label that a committed output may cite: one that names a clean commit."""
    if not isinstance(run, str) or not run:
        raise error(f"{what} name no run")
    if LOCAL_CHANGES in run:
        raise error(f"{what} come from a run {LOCAL_CHANGES}, not a commit")
    return run


def run_name(target, committed=False):
    """Names a run by its make target, time, simulator and source commit.

    A run whose figures are committed must come from a commit, so a tree with
    local changes is refused for it.
    """
    import datetime
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    changes = local_changes()
    if changes is None:
        if committed:
            raise SpiceError(f"`make {target}` writes committed figures, which need a git commit")
        source = "sources outside git"
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        if changes and committed:
            raise SpiceError(f"`make {target}` writes committed figures and refuses local "
                             f"changes to {', '.join(changes[:5])}: commit them first")
        source = f"commit {commit}" + (f" {LOCAL_CHANGES}" if changes else "")
    return f"`make {target}`, {stamp}, {version()}, {source}"
