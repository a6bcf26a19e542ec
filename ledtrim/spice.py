"""ngspice runs for command benches"""

import os
import pathlib
import re
import subprocess
import sys

from ledtrim.measure import MeasureError, figures

FATAL = re.compile(r"^(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
                   r"|no such vector|could not find|unknown subckt|doAnalyses: ", re.I | re.M)

CORNER_KEYS = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")


class Corner:
    """The corner and files that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in CORNER_KEYS if not environ.get("SIGNOFF_" + key)]
        if missing:
            raise MeasureError("not started by signoff: " + ", ".join("SIGNOFF_" + key for key in missing) + " unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ["SIGNOFF_PROCESS"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = int(environ.get("SIGNOFF_SEED") or 0)
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])

    def preamble(self):
        """Lines that load the corner's models and the cells under test."""
        return f".include {self.header}\n.include {self.netlist}\n"


def log(message):
    print(message, file=sys.stderr, flush=True)


STOPPED = re.compile(r"condition met: stop .*\n+doAnalyses: (Too many iterations without convergence|pause requested)\s*\n+tran simulation interrupted")


def run(folder, name, deck, stops=False):
    """Run one ngspice deck in batch mode and return its figures and log.

    With stops, the deck ends its transient by a stop condition. ngspice reports
    that pause as a failed convergence, so exactly that report is passed over.
    """
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log(f"ngspice {path.name} ...")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if stops:
        text, count = STOPPED.subn("stop condition met", text)
        if count != 1:
            raise MeasureError(f"{path.name} did not end at its stop condition; see {folder / (name + '.log')}")
    bad = FATAL.search(text)
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit {done.returncode}"
        raise MeasureError(f"{path.name} failed ({reason}); see {folder / (name + '.log')}")
    return figures(text), text
