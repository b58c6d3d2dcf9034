"""Running the kit's ngspice from a command bench."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such vector|Unable to open|is not a valid|"
                   r"^Too (few|many) parameters|Undefined parameter", re.M)


class SpiceError(Exception):
    """A simulation that did not run, or whose output cannot be trusted."""


class Bench:
    """The corner and files that signoff gives a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SpiceError(f"not run from a command bench: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.kit_root = Path(environ.get("PDK_ROOT", "/opt/pdk"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path}: file not found")
        if not self.folder.is_dir():
            raise SpiceError(f"{self.folder}: not a folder")

    def kit_cells(self, texts):
        """Kit standard cells that the texts call and the cell netlist does not define yet."""
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        wanted = set()
        for text in texts:
            wanted |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", text))
        wanted -= defined
        if not wanted:
            return ""
        library = (self.kit_root / KIT_LIBRARY).read_text()
        found = {}
        for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends[^\n]*", library, re.M | re.S):
            if match.group(1) in wanted:
                found[match.group(1)] = match.group(0)
        if wanted - set(found):
            raise SpiceError(f"kit cells not found: {', '.join(sorted(wanted - set(found)))}")
        return "\n".join(found[name] for name in sorted(found)) + "\n"

    def run(self, name, deck, texts=(), may_fail=()):
        """Write NAME.sp into the run folder, simulate it, and return the log text. The deck's
        include of kit_cells.spice becomes NAME.kit.spice, with the kit cells that the deck and texts
        call, so that decks can run side by side in one folder. Log lines that match a may_fail
        pattern are left out of the error search, and the caller must then check their results."""
        return self.start(name, deck, texts, may_fail).wait()

    def start(self, name, deck, texts=(), may_fail=()):
        """Bench.run's deck started in the background, as a Run to wait for or stop."""
        path = self.folder / f"{name}.sp"
        kit = f"{name}.kit.spice"
        (self.folder / kit).write_text(self.kit_cells([deck, *texts]))
        deck = deck.replace('.include "kit_cells.spice"', f'.include "{kit}"')
        path.write_text(deck)
        return Run(self.folder, name, may_fail)


class Run:
    """One ngspice process of a bench."""

    def __init__(self, folder, name, may_fail=()):
        self.name = name
        self.log = folder / f"{name}.log"
        self.may_fail = may_fail
        self.stopped = False
        self.process = subprocess.Popen(["ngspice", "-b", "-o", self.log.name, f"{name}.sp"], cwd=folder,
                                        stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    def stop(self):
        self.stopped = True
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()

    def wait(self):
        """The log text, or SpiceError for a run that failed or was stopped."""
        code = self.process.wait()
        if self.stopped:
            raise SpiceError(f"{self.name}: stopped")
        text = self.log.read_text(errors="replace") if self.log.exists() else ""
        checked = text
        for pattern in self.may_fail:
            checked = re.sub(pattern, "", checked, flags=re.M)
        found = ERROR.search(checked)
        if code != 0 or found:
            where = found.group(0).strip() if found else f"exit {code}"
            raise SpiceError(f"{self.name}: ngspice failed ({where}); see {self.log}")
        return text
