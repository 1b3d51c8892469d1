"""ngspice runs of the command benches"""

import os
import re
import subprocess

from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILURE = re.compile(r"^(error|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)", re.IGNORECASE)


class Corner:
    """The corner that the sign-off command hands to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ.get("SIGNOFF_VREF", "1.2"))
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
        except (KeyError, ValueError) as error:
            raise MeasureError(f"the sign-off environment is incomplete: {error}") from error
        self.seed = environ.get("SIGNOFF_SEED", "")

    def levels_above(self, names):
        """Include lines for the project's levels that the sign-off netlist does not define itself."""
        with open(self.netlist) as handle:
            defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
        defined = {name.lower() for name in defined}
        return "\n".join(f".include {ROOT}/cells/{name}.spice" for name in names if name.lower() not in defined)

    def header_at(self, vdd, temp):
        """The corner's header with another supply and temperature; process and mismatch stay."""
        with open(self.header) as handle:
            return header_at(handle.read(), vdd, temp)


def header_at(text, vdd, temp):
    """Header text with its .temp and vdd parameter replaced; each must be there exactly once."""
    replaced = []
    found = {"temp": 0, "vdd": 0}
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".temp":
            line = f".temp {temp:g}"
            found["temp"] += 1
        elif word == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            if len(re.findall(r"=", line)) != 1:
                raise MeasureError(f"the header sets more than vdd on one line: {line}")
            line = f".param vdd={vdd:g}"
            found["vdd"] += 1
        replaced.append(line)
    for name, count in found.items():
        if count != 1:
            raise MeasureError(f"the header has {count} {name} lines, one needed")
    return "\n".join(replaced) + "\n"


def run(deck_text, name, folder, log=print):
    """Write a deck, run ngspice in batch mode, and return its output; any error fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    log(f"{name}: running ngspice")
    # Give ngspice the project root, which the bench includes name as $ROOT, as signoff does for its decks
    environ = dict(os.environ, ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, env=environ)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    bad = [line for line in output.splitlines() if FAILURE.match(line.strip())]
    if bad:
        raise MeasureError(f"{name}: {bad[0].strip()}")
    return output
