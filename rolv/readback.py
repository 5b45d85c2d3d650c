# -----------------------------------------------------------------------------
# rolv/readback.py : committed LEF and Liberty read back in the flow tools
# -----------------------------------------------------------------------------

import argparse
import collections
import dataclasses
import pathlib
import re
import subprocess
import sys
import tempfile

from rolv import library, spice, tech
from rolv.sizing import ROOT

TOOLS = ("openroad", "sta", "yosys")
SITE_LEF = f"{tech.SITE}_site.lef"
MARK = "@@readback"
MAX_LINES = 10000             # of one tool's output, then the tool is stopped


class ReadbackError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Output grammar
# -----------------------------------------------------------------------------

# Every line of a tool's output must match one of these, or continue the
# warning or error above it up to the next blank line.
GRAMMAR = {
    "openroad": (
        ("begin",   rf"{MARK} begin (.+)"),
        ("end",     rf"{MARK} end"),
        ("info",    r"\[INFO [\w-]+\] .*"),
        ("warning", r"\[WARNING [\w-]+\] .*"),
        ("error",   r"\[ERROR [\w-]+\] .*|Error( \d+)?: .*|Signal \d+ received.*"),
        ("trace",   r"Stack trace:|\s*\d+# .*"),
    ),
    "sta": (
        ("begin",   rf"{MARK} begin (.+)"),
        ("end",     rf"{MARK} end"),
        ("warning", r"Warning( \d+)?: .*"),
        ("error",   r"Error( \d+)?: .*"),
    ),
    "yosys": (
        ("begin",    r"\d+\. Executing Liberty frontend: (.+)"),
        ("end",      rf"{MARK} end"),
        ("command",  r"-- Running command `.*' --"),
        ("imported", r"Imported (\d+) cell types from liberty file\."),
        ("warning",  r"Warning: .*"),
        ("error",    r"ERROR: .*"),
    ),
}

PLACES = (
    r"See file (\S+) at line (\d+)",          # LEF parser
    r"(\S+) line (\d+),",                     # OpenSTA Liberty reader
)


@dataclasses.dataclass(frozen=True)
class Message:
    level: str                # warning or error
    text: str
    file: str | None = None
    line: int | None = None

    @property
    def key(self):
        return (self.level, self.text)

    @property
    def where(self):
        if self.file is None:
            return ""
        place = shown(self.file)
        return place if self.line is None else f"{place} line {self.line}"


@dataclasses.dataclass
class Transcript:
    files: list = dataclasses.field(default_factory=list)
    ended: bool = False
    imported: dict = dataclasses.field(default_factory=dict)
    messages: list = dataclasses.field(default_factory=list)
    unparsed: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Report:
    tool: str
    expected: list
    read: int = 0
    faults: list = dataclasses.field(default_factory=list)      # (where, text)
    warnings: list = dataclasses.field(default_factory=list)    # the project's
    kit: list = dataclasses.field(default_factory=list)         # also the kit's alone

    @property
    def clean(self):
        return not self.faults and not self.warnings


def shown(path):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(pathlib.Path.cwd()))
    except ValueError:
        return str(path)


def classify(grammar, line):
    for kind, pattern in grammar:
        match = re.fullmatch(pattern, line)
        if match:
            return kind, match
    return None, None


def message(level, lines, current):
    text = " ".join(" ".join(line.split()) for line in lines)
    for pattern in PLACES:
        found = re.search(pattern, text)
        if found:
            return Message(level, text, found.group(1), int(found.group(2)))
    found = re.search(r"on line (\d+)", text)
    return Message(level, text, current, int(found.group(1)) if found else None)


def parse(grammar, text):
    """The files begun, the messages and the lines not understood in one output."""
    transcript = Transcript()
    current = None
    pending = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            pending = None
            continue
        kind, match = classify(GRAMMAR[grammar], line.rstrip())
        if kind is None and pending is not None:
            pending[1].append(line)
            continue
        pending = None
        if kind is None:
            transcript.unparsed.append((number, line.strip()))
        elif kind == "begin":
            current = match.group(1).strip()
            transcript.files.append(current)
        elif kind == "end":
            transcript.ended = True
        elif kind == "imported":
            transcript.imported[current] = int(match.group(1))
        elif kind in ("warning", "error"):
            pending = (kind, [line], current)
            transcript.messages.append(pending)
    transcript.messages = [message(*entry) for entry in transcript.messages]
    return transcript


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def judge(tool, transcript, expected, returncode, overflow=None):
    """Faults and warnings of one run that was to read the expected files in order."""
    report = Report(tool, list(expected))
    faults = report.faults
    if overflow:
        faults.append(("", f"more than {overflow} lines of output, so the run was stopped"))
    if returncode < 0:
        faults.append(("", f"killed by signal {-returncode}"))
    elif returncode != 0:
        faults.append(("", f"exit status {returncode}"))

    for number, text in transcript.unparsed:
        faults.append(("", f"output line {number} not understood: {text}"))
    for entry in transcript.messages:
        if entry.level == "error":
            faults.append((entry.where, entry.text))
        else:
            report.warnings.append(entry)

    begun = set(transcript.files)
    report.read = sum(1 for path in expected if path in begun)
    for path in expected:
        if path not in begun:
            faults.append((shown(path), "never read"))
    for path in transcript.files:
        if path not in expected:
            faults.append((shown(path), "read but not asked for"))
    if report.read == len(expected) and transcript.files != list(expected):
        faults.append(("", "files read out of order or more than once"))
    if not transcript.ended:
        faults.append(("", "the script stopped before its end"))

    if tool == "yosys":
        for path in expected:
            if transcript.imported.get(path, 0) < 1:
                faults.append((shown(path), "no cells imported"))
    return report


def against_kit(report, baseline):
    """The report with the warnings that the kit's LEF gives alone set apart."""
    known = collections.Counter(entry.key for entry in baseline.warnings)
    project, kit = [], []
    for entry in report.warnings:
        if known[entry.key] > 0:
            known[entry.key] -= 1
            kit.append(entry)
        else:
            project.append(entry)
    faults = [(where, f"kit alone: {text}") for where, text in baseline.faults]
    return dataclasses.replace(report, warnings=project, kit=report.kit + kit,
                               faults=faults + report.faults)


def verdict(reports, files):
    """Output lines and whether every run was clean."""
    lines = []
    for report in reports:
        for where, text in report.faults:
            lines.append(f"{report.tool}: {where}: {text}" if where else f"{report.tool}: {text}")
        for entry in report.warnings:
            lines.append(f"{report.tool}: {entry.where or '-'}: {entry.text}")
        for entry in report.kit:
            lines.append(f"{report.tool}: {entry.where or '-'}: {entry.text} (the kit's own)")

    for report in reports:
        state = "clean" if report.clean else "FAIL"
        lines.append(f"{report.tool}: {report.read} of {len(report.expected)} files read, "
                     f"{len(report.warnings)} warnings, {len(report.faults)} faults, "
                     f"{len(report.kit)} kit warnings, {state}")

    failed = [report for report in reports if not report.clean]
    if failed:
        count = sum(len(report.faults) + len(report.warnings) for report in failed)
        names = ", ".join(report.tool for report in failed)
        lines.append(f"readback: FAIL, {count} problems in {names}")
    else:
        lines.append(f"readback: {files} files, clean")
    return lines, not failed


# -----------------------------------------------------------------------------
# Scripts
# -----------------------------------------------------------------------------

def tcl(reads):
    lines = []
    for command, path in reads:
        lines.append(f"puts {{{MARK} begin {path}}}")
        lines.append(f"{command} {{{path}}}")
    lines.append(f"puts {{{MARK} end}}")
    return "\n".join(lines) + "\n"


def yosys_script(paths):
    # Clear the design between files, because each cell of a second library
    # would otherwise replace the first's with a log line of its own.
    steps = []
    for path in paths:
        steps += [f"read_liberty -lib {path}", "design -reset"]
    return "; ".join(steps + [f"log {MARK} end"])


def command(tool, program, script):
    if tool == "yosys":
        return [program, "-Q", "-T", "-p", script]
    return [program, "-exit", "-no_init", "-no_splash", str(script)]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    returncode: int
    output: str
    overflow: int | None = None       # the line limit, when the run passed it


def capture(argv, limit=MAX_LINES):
    # stdin is closed so that a tool left at its prompt reads end of file
    # and exits, instead of waiting for a command.
    try:
        process = subprocess.Popen(argv, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise ReadbackError(f"{argv[0]} cannot be run: {error.strerror}") from None
    lines = []
    overflow = None
    with process:
        for line in process.stdout:
            if len(lines) == limit:
                overflow = limit
                process.kill()
                break
            lines.append(line)
    return Run(process.returncode, "".join(lines), overflow)


def read_back(tool, argv, grammar, expected, limit=MAX_LINES):
    try:
        run = capture(argv, limit)
    except ReadbackError as error:
        return Report(tool, list(expected), faults=[("", str(error))])
    return judge(tool, parse(grammar, run.output), expected, run.returncode, run.overflow)


def views(lef, lib):
    """The site LEF, the cell LEFs and the Liberty files, and those missing."""
    site = lef / SITE_LEF
    cells = sorted(path for path in lef.glob("*.lef") if path.name != SITE_LEF)
    libs = [lib / f"rolv_{corner['name']}.lib" for corner in spice.corners()]
    wanted = [site] + [lef / f"{name}.lef" for name in library.CELLS] + cells + libs
    missing = [path for path in dict.fromkeys(wanted)
               if not path.is_file() or path.stat().st_size == 0]
    return [site] + cells, libs, missing


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Reads the LEF and Liberty views back in "
                                                 "OpenROAD, OpenSTA and Yosys.")
    parser.add_argument("--lef", type=pathlib.Path, default=ROOT / "lef")
    parser.add_argument("--lib", type=pathlib.Path, default=ROOT / "lib")
    for tool in TOOLS:
        parser.add_argument(f"--{tool}", default=tool, metavar="PROGRAM")
    args = parser.parse_args(argv)

    try:
        lefs, libs, missing = views(args.lef, args.lib)
        if missing:
            for path in missing:
                print(f"readback: {shown(path)}: missing or empty")
            print(f"readback: FAIL, {len(missing)} files missing or empty")
            return 1
        kit = str(tech.kit_path(*tech.TECH_LEF))
    except (tech.KitError, spice.SpiceError) as error:
        print(f"readback: FAIL, {error}")
        return 1
    lefs, libs = [str(path) for path in lefs], [str(path) for path in libs]

    scripts = {
        "baseline": tcl([("read_lef", kit)]),
        "openroad": tcl([("read_lef", path) for path in [kit] + lefs]
                        + [("read_liberty", path) for path in libs]),
        "sta":      tcl([("read_liberty", path) for path in libs]),
    }
    with tempfile.TemporaryDirectory(prefix="readback-") as folder:
        files = {}
        for name, text in scripts.items():
            files[name] = pathlib.Path(folder) / f"{name}.tcl"
            files[name].write_text(text)
        baseline = read_back("openroad", command("openroad", args.openroad, files["baseline"]),
                             "openroad", [kit])
        openroad = read_back("openroad", command("openroad", args.openroad, files["openroad"]),
                             "openroad", [kit] + lefs + libs)
        sta = read_back("sta", command("sta", args.sta, files["sta"]), "sta", libs)
        yosys = read_back("yosys", command("yosys", args.yosys, yosys_script(libs)),
                          "yosys", libs)

    reports = [against_kit(openroad, baseline), sta, yosys]
    lines, clean = verdict(reports, len(lefs) + len(libs))
    print("\n".join(lines))
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
