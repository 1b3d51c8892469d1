"""ngspice runs of the command benches"""

import os
import re
import subprocess

from measure.waveform import MeasureError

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

    def header_at(self, vdd, temp):
        """The corner's header with another supply and temperature; process and mismatch stay."""
        with open(self.header) as handle:
            lines = handle.read().splitlines()
        replaced = []
        for line in lines:
            word = line.split()[0].lower() if line.split() else ""
            if word == ".temp":
                line = f".temp {temp:g}"
            elif word == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
                line = f".param vdd={vdd:g}"
            replaced.append(line)
        if not any(line.startswith(".temp") for line in replaced):
            raise MeasureError("the header has no .temp line")
        return "\n".join(replaced) + "\n"


def run(deck_text, name, folder, log=print):
    """Write a deck, run ngspice in batch mode, and return its output; any error fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    log(f"{name}: running ngspice")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    bad = [line for line in output.splitlines() if FAILURE.match(line.strip())]
    if bad:
        raise MeasureError(f"{name}: {bad[0].strip()}")
    return output
