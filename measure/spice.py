"""ngspice runs of command benches, on the cells that signoff supplies."""

import os
import re
import resource
import shutil
import subprocess

from .pulses import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER = "$ROOT/build/qtc_seq.vvp"

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|too (few|many) parameters|is not a valid|transient op|non-existent node", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)


def children_cpu():
    """User and system seconds of every finished child process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def head(title):
    """A deck's title and the corner's models and cells."""
    return [f"* {title}",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{os.path.expandvars(STDCELLS)}"']


def flattened(path, folder):
    """A project deck's body with its project includes read in, for a run in folder. The kit's
    standard cells come from head(), and the sequencer's build is copied into the folder,
    because ngspice lowers the case of a path in sim_args."""
    lines = []
    for line in open(os.path.join(ROOT, path)).read().split("\n"):
        match = INCLUDE.match(line)
        if match and match.group(1) == "sg13g2_stdcell.spice":
            continue
        if match:
            lines += flattened(match.group(1), folder)
            continue
        if SEQUENCER in line:
            shutil.copy(os.path.join(ROOT, "build", "qtc_seq.vvp"), os.path.join(folder, "qtc_seq.vvp"))
            line = line.replace(SEQUENCER, "./qtc_seq.vvp")
        lines.append(line)
    return lines


def deck(path, folder):
    """A project deck made runnable in folder: its title line becomes a comment after head()."""
    body = flattened(path, folder)
    if not body or not body[0].strip():
        raise MeasureError(f"{path} has no title line")
    return "\n".join([*head(body[0].strip().lstrip("* ")), *body[1:]]) + "\n"


def simulate(folder, name, text):
    """Runs one deck in folder and returns what it printed. A non-zero exit or an error line
    fails. Its notes on stderr are kept apart, because they land in the middle of printed lines."""
    path = os.path.join(folder, name + ".sp")
    open(path, "w").write(text)
    log, notes = os.path.join(folder, name + ".log"), os.path.join(folder, name + ".err")
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=err)
    printed, noted = open(log).read(), open(notes).read()
    errors = [line.strip() for line in (printed + "\n" + noted).split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {name}.sp (exit {done.returncode}): {'; '.join(errors[:3])}")
    return printed
