"""Our own ngspice runs, each in a run folder of its own, and the figures they print."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
FAILURE = re.compile(r"^(Error|Fatal|.*simulation\(s\) aborted)", re.IGNORECASE)


def models(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"the kit's model library is missing: {library}")
    return f".lib {library} {corner}"


def deck(bench, netlists, corner="tt", vdd=1.8):
    """The bench with models, supply and netlists added below its title line."""
    lines = Path(bench).read_text().splitlines()
    head = [lines[0], models(corner), f".param vdd={vdd}"]
    head += [f".include {Path(n).resolve()}" for n in netlists]
    return "\n".join(head + lines[1:]) + "\n"


def finite(value, name):
    """value as a float, or ValueError naming name where it is no number or not finite (a
    NaN passes every comparison's negation)."""
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number: {value}")
    return number


def figures(text, wanted):
    """Figures printed as 'name = number'. An ngspice error, a missing figure, a value that
    is no finite number, or one name printed twice with different values fails."""
    found = {}
    for line in text.splitlines():
        if FAILURE.match(line.strip()):
            raise RuntimeError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = finite(value, name)
        except ValueError as error:
            raise RuntimeError(f"ngspice: figure line not understood: {line.strip()!r} "
                               f"({error})") from None
        if name in found and found[name] != number:
            raise RuntimeError(f"ngspice: {name} printed twice, as {found[name]:g} and {number:g}")
        found[name] = number
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RuntimeError(f"ngspice: no value printed for {', '.join(missing)}")
    return found


def ngspice(text, folder):
    """Runs one deck in batch mode in its own folder and returns what ngspice printed. A
    non-zero exit or an error line fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder}")
    for line in output.splitlines():
        if FAILURE.match(line.strip()):
            raise RuntimeError(f"ngspice in {folder}: {line.strip()}")
    return output


def run(text, folder, wanted):
    return figures(ngspice(text, folder), wanted)


def publish(lines, report=None):
    """Prints a report's lines and, where a path is given, writes them there too."""
    output = "\n".join(lines) + "\n"
    print(output, end="")
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(output)


def revision():
    """The checkout's revision as git describes it, dirty where files are changed."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"],
                                capture_output=True, text=True)
    except OSError:
        return "no revision"
    return result.stdout.strip() if result.returncode == 0 else "no revision"
