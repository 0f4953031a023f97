import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|aborted|timestep too small|no such vector|not found", re.IGNORECASE)


STANDARD_CELL = re.compile(r"\bsg13g2_\w+_\d+\b")


class RunError(RuntimeError):
    pass


def standard_cells():
    """The kit's standard cells, which a bench uses as real drivers of its clocks."""
    if "PDK_ROOT" not in os.environ:
        raise RunError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.exists():
        raise RunError(f"{path} is missing")
    return path


def flatten(path, seen=()):
    """A deck with its .include files written in, and $ROOT made the project's."""
    path = Path(path)
    if path in seen:
        raise RunError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.extend(flatten(path.parent / words[1], seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(bench, folder, header, netlist, parameters=None):
    """The bench's deck on the corner's models and cells, as signoff writes a run."""
    lines = flatten(ROOT / bench)
    remaining = dict(parameters or {})

    # a value given here replaces the deck's own default
    for index, line in enumerate(lines):
        if line.lower().startswith(".param"):
            for name in list(remaining):
                pattern = re.compile(rf"(\b{name}\s*=\s*)\S+")
                if pattern.search(line):
                    line = pattern.sub(lambda match: match.group(1) + f"{remaining.pop(name):.9g}", line)
            lines[index] = line

    deck = [lines[0], f".include {header}", f".include {netlist}"]
    if any(STANDARD_CELL.search(line) for line in lines if not line.startswith("*")):
        deck.append(f".include {standard_cells()}")
    deck.extend(f".param {name}={value:.9g}" for name, value in remaining.items())
    deck.extend(lines[1:])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    return folder / "run.sp"


def read_figures(text, names):
    """The named figures printed as 'name = number'; a missing or unreadable one fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"unreadable figure: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError("figures not printed: " + ", ".join(missing))
    for name, value in figures.items():
        if value != value or value in (float("inf"), float("-inf")):
            raise RunError(f"figure {name} is not a number")
    return figures


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def simulate(bench, folder, names, parameters=None):
    """One ngspice run of a bench deck in its own folder, and its printed figures."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    deck = write_deck(bench, folder, header, netlist, parameters)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"{bench}: ngspice exited with {result.returncode}, see {folder}/run.log")
    errors = failures(result.stdout)
    if errors:
        raise RunError(f"{bench}: {errors[0]}")
    return read_figures(result.stdout, names)
