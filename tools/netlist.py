"""Reading of the SPICE netlists that the pixel's command benches simulate."""

import math
import re
import subprocess
from pathlib import Path


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class NetlistError(Exception):
    pass


def spice_value(word):
    """A SPICE number with its scale suffix, such as 0.24u or 2meg."""
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise NetlistError(f"not a value: {word}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """Lines with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def printed_figures(output, pattern, names):
    """The named figures of a simulator log, each printed once and a finite number."""
    found = {}
    for name, value in pattern.findall(output):
        if name not in names:
            continue
        if name in found:
            raise NetlistError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise NetlistError(f"{name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise NetlistError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise NetlistError(f"not printed: {' '.join(missing)}")
    return {name: found[name] for name in names}


def run_deck(folder, name, text):
    """Writes a deck into folder, runs ngspice on it in batch and returns its log; a non-zero exit
    or an error line fails."""
    path = Path(folder, f"{name}.sp")
    path.write_text(text)
    log = Path(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if status != 0 or re.search(r"(?im)^\s*error", output):
        raise NetlistError(f"ngspice failed, see {log}")
    return output
