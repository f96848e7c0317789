import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = "signoff/agcell7.limits.toml"
CONFIG = "signoff/agcell7.toml"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")
RESULT = re.compile(r"^@ (\w+) = (\S+)$")
FAILED_MEASURE = re.compile(r"^\s*meas \w+ (\w+) .* failed!", re.M)
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")

# ngspice goes on after many of its own errors, so its log is read for them.
FAILURES = re.compile(r"(^|\s)(error|Error|ERROR)\b|Timestep too small|aborted|"
                      r"could not find|unknown subckt|no such vector|failed", re.M)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
        found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                 for c in limits.get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path}: corners not readable: {error!r}") from error
    if not found:
        raise SimulationError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise SimulationError(f"{path}: no corner {name}")


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.exists():
        raise SimulationError(f"no combined models at {path}")
    return path


def settings(config=CONFIG):
    try:
        with open(config, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{config}: not readable: {error!r}") from error


def options(config=CONFIG):
    """The [spice] options that signoff gives its own simulations, so that both agree."""
    return settings(config).get("spice", {}).get("options", "")


def header(corner, config=CONFIG):
    lines = [f".lib {models()} {corner.process}",
             f".temp {corner.temp:g}",
             ".option seed=1",
             f".param vdd={corner.vdd:g}"]
    extra = options(config)
    if extra:
        lines.append(f".option {extra}")
    return lines


def run(deck, folder, label, describe=str, optional=()):
    """Run one deck in its own folder; return the values it echoed as '@ name = value'.

    describe turns a measure's name into the words that an error gives for it.
    A measure named in optional may fail; it is then left out of the values, and
    every other failure still raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"{label}: ngspice is not installed") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{label}: ngspice exit {result.returncode}; see {folder / 'run.log'}")
    failed = FAILED_MEASURE.findall(log)
    for name in failed:
        if name not in optional:
            raise SimulationError(f"{label}: {describe(name)}: the measure finds no crossing; "
                                  f"see {folder / 'run.log'}")
    if failed:
        log = without_measures(log, failed)
    failure = FAILURES.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{label}: ngspice reports '{line}'; see {folder / 'run.log'}")
    return results(log, label)


def without_measures(log, names):
    """The log less the lines that ngspice writes for each failed measure in names."""
    either = "|".join(re.escape(name) for name in names)
    tied = re.compile(rf"^\s*(Error: measure\s+({either})\s.*|Error: &({either}): no such variable\.|"
                      rf"meas \w+ ({either}) .* failed!|@ ({either}) =)\s*$")
    return "\n".join(line for line in log.splitlines() if not tied.match(line))


def results(log, label):
    values = {}
    for line in log.splitlines():
        if not line.startswith("@"):
            continue
        match = RESULT.match(line.strip())
        if not match or not NUMBER.match(match.group(2)):
            raise SimulationError(f"{label}: unparsed result line {line.strip()!r}")
        values[match.group(1)] = float(match.group(2))
    return values
