"""ngspice runs of the model fit"""

import os
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ilmrect.measure import MeasureError, read_waveform

MODULES = ["rectifier", "limiter", "reference", "pgood", "loadswitch"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class SimulationError(Exception):
    """A run that failed or left no usable waveform."""


@dataclass
class Corner:
    """One corner of a signoff command run, and where its files go."""

    name: str
    directory: Path
    header: Path
    netlist: Path
    root: Path
    cpu_seconds: float = 0.0
    runs: list = field(default_factory=list)

    @classmethod
    def from_environment(cls, root=None):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {' '.join(missing)} unset")
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            directory=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            root=Path(root or Path.cwd()).resolve(),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        corner.directory.mkdir(parents=True, exist_ok=True)
        (corner.directory / ".spiceinit").write_text(SPICEINIT)
        return corner

    @property
    def osdi_files(self):
        files = [self.root / "build" / "model" / f"{module}.osdi" for module in MODULES]
        missing = [str(path) for path in files if not path.is_file()]
        if missing:
            raise SimulationError(f"compiled model missing (run make model): {' '.join(missing)}")
        return files

    def transistor_head(self, top=True):
        """Include lines for a deck of the transistor cells at this corner."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if top:
            lines.append(f".include {self.root / 'spice' / 'ilmrect.spice'}")
        return "\n".join(lines)

    def model_head(self, parameters, top=True):
        """Include lines for a deck of the model, with its fitted .model cards."""
        temperature = os.environ.get("SIGNOFF_TEMP", "27")
        lines = [f".temp {temperature}", f".include {Path(parameters).resolve()}"]
        if top:
            lines.append(f".include {self.root / 'spice' / 'ilmrect_model.spice'}")
        return "\n".join(lines)

    def osdi_lines(self):
        """pre_osdi lines for the .control block of a model deck."""
        return "\n".join(f"pre_osdi {path}" for path in self.osdi_files)

    def run(self, name, deck):
        """Run one deck in the corner's folder, one thread, and return its log."""
        path = self.directory / f"{name}.spice"
        log = self.directory / f"{name}.log"
        path.write_text(deck if deck.endswith("\n") else deck + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.directory,
                                    stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += seconds
        self.runs.append((name, seconds))
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
        for line in text.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
                raise SimulationError(f"{name}: {line.strip()} (see {log})")
        print(f"model: ran {name} in {seconds:.1f} s of CPU", flush=True)
        return text

    def read(self, filename, columns):
        """Read a wrdata file that a deck wrote into the corner's folder."""
        try:
            return read_waveform(self.directory / filename, columns)
        except MeasureError as error:
            raise SimulationError(str(error)) from error


def wrdata(filename, vectors):
    """Control lines that write the named vectors in the layout that read_waveform takes."""
    return "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {filename} {' '.join(vectors)}",
    ])
