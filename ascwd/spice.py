"""ngspice runs for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path


KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|undefined parameter|"
    r"unable to open|cannot open|too (few|many) parameters|no such command|could not find|unknown subckt|"
    r"transient op started", re.I)


class SimulationError(RuntimeError):
    pass


def command_files(program, *files):
    """The corner's header and netlist and the run folder that signoff gives a command bench.

    Exits naming what is missing: an environment variable, or one of files, which must exist too."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"{program}: error: {', '.join(missing)} not set")
    header, netlist = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist, *files):
        if not Path(path).is_file():
            sys.exit(f"{program}: error: no file {path}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def write_spiceinit(folder, root, extra_osdi=()):
    """Write the .spiceinit that loads the kit's OSDI models, and any more, for runs in folder."""
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/osdi")
    if not os.environ.get("PDK_ROOT") or not kit.is_dir():
        raise SimulationError(f"no OSDI models at {kit}; is PDK_ROOT set?")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}.osdi" for name in KIT_OSDI]
    for path in extra_osdi:
        path = Path(path).resolve()
        if not path.is_file():
            raise SimulationError(f"no compiled model {path}; run make model")
        lines.append(f"osdi {path}")

    # let decks include project files by their project paths
    lines.append(f"setcs sourcepath = ( $sourcepath {Path(root).resolve()} )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def start(deck, folder):
    """Start ngspice in batch mode on deck inside folder, and return the running process."""
    folder = Path(folder)
    deck = folder / Path(deck).name
    log = deck.with_suffix(".log")

    # run where the .spiceinit is, and let no other one in
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())}
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    process.deck, process.log = deck, log
    return process


def finish(process):
    """Wait for a run from start and return its log, or raise on any error."""
    code = process.wait()
    text = process.log.read_text(errors="replace")

    # judge the log
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if code != 0 or errors:
        shown = errors[:10] or text.strip().splitlines()[-5:] or ["(empty log)"]
        raise SimulationError("\n".join([f"ngspice failed on {process.deck.name} (exit {code}), see {process.log}:", *shown]))
    return text


def run(deck, folder):
    """Run ngspice in batch mode on deck inside folder and return its log, or raise on any error."""
    return finish(start(deck, folder))


def figures(text, names, source="the log"):
    """The last value printed as 'name = number' for each of names, or raise if one is missing or not a number."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise SimulationError(f"{source} prints no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise SimulationError(f"{source} prints {name} as '{found[-1]}'") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SimulationError(f"{source} prints {name} as '{found[-1]}'")
        values[name] = value
    return values
