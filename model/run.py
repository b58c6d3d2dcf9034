"""Building and running the model in Icarus, and reading what its benches print."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/dll_analog.sv", "model/dll_model.sv", "model/model_bench.sv",
           "rtl/dll_ctrl.sv", "rtl/dll_sar.sv", "rtl/dll_sync.sv"]
TOPS = ("model_bench", "loop_bench")
RUN_SECONDS = 600


class ModelError(Exception):
    """The model did not build or run, or printed something that cannot be read."""


@dataclass
class Result:
    values: dict = field(default_factory=dict)
    events: dict = field(default_factory=dict)
    trace: np.ndarray = field(default_factory=lambda: np.zeros((0, 5)))
    assertions: list = field(default_factory=list)

    @property
    def cycle(self):
        return self.trace[:, 0]

    @property
    def error_ps(self):
        return self.trace[:, 1]

    @property
    def delay_ns(self):
        return self.trace[:, 2]

    @property
    def period_ns(self):
        return self.trace[:, 3]

    @property
    def vc(self):
        return self.trace[:, 4]


def build(folder, tables):
    """Compile both bench tops against a dll_tables.svh text, in folder. Returns {top: vvp path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dll_tables.svh").write_text(tables)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) is not installed")
    built = {}
    for top in TOPS:
        target = folder / f"{top}.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(target)]
                              + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
        if done.returncode != 0 or not target.exists():
            raise ModelError(f"iverilog failed for {top}: {(done.stderr or done.stdout).strip()[:2000]}")
        built[top] = target
    return built


def parse(text):
    """Read a bench's output. Any error line, or a line of no known form, is a fault."""
    result = Result()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("model assertion"):
            result.assertions.append(line)
        elif line.startswith("trace "):
            fields = line.split()[1:]
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise ModelError(f"line {number}: unreadable trace {line!r}") from None
            if len(fields) != 5:
                raise ModelError(f"line {number}: trace needs five fields: {line!r}")
        elif line.startswith("event "):
            fields = line.split()
            if len(fields) != 3:
                raise ModelError(f"line {number}: unreadable event {line!r}")
            result.events[fields[1]] = float(fields[2])
        elif re.fullmatch(r"\w+ = -?[\d.]+(e[-+]?\d+)?", line):
            name, value = line.split(" = ")
            result.values[name] = float(value)
        elif "$finish called" in line or line.startswith("VCD info"):
            continue
        else:
            raise ModelError(f"line {number}: {line}")
    if rows:
        result.trace = np.array(rows)
    if "assertions" not in result.values:
        raise ModelError("the bench ended without its assertion count")
    if result.values["assertions"] != len(result.assertions):
        raise ModelError(f"{result.values['assertions']:g} assertions counted, {len(result.assertions)} printed")
    return result


def simulate(vvp, **plusargs):
    """Run one compiled bench with +name=value arguments and read its output."""
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{Path(vvp).name} {' '.join(arguments)} ran past {RUN_SECONDS} s") from None
    if done.returncode != 0:
        raise ModelError(f"vvp exit {done.returncode}: {done.stderr.strip()[:500]}")
    try:
        return parse(done.stdout)
    except ModelError as error:
        raise ModelError(f"{Path(vvp).name} {' '.join(arguments)}: {error}") from None
