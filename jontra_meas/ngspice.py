import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"interrupted due to error|no such command|unable to open")


class SimulationError(RuntimeError):
    pass


def run(deck: str, folder, name: str) -> str:
    """Run one ngspice deck in batch mode in its own folder and return the log.

    Any error line, a non-zero exit or a crash raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {done.returncode}")
    check(log, str(path))
    return log


def check(log: str, where: str) -> None:
    for line in log.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{where}: {line.strip()}")


def values(log: str, names, where: str = "log") -> dict:
    """The last value printed as 'name = number' for each name; a missing or garbled one raises."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    result = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{where}: {name} was not printed")
        try:
            result[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"{where}: {name} = {found[name]!r} is not a number") from None
    return result
