"""Production trim of the output stage current"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from ascwd import spice


FIGURE_LINE = re.compile(r"(?m)^\s*iq_ua\s*=\s*(\S*)")


class TrialError(spice.SimulationError):
    pass


def search(measure, target=60.0, bits=4):
    """Successive approximation of the code whose current is nearest target, for a current that rises with the code.

    Returns (code, current, trials), where trials maps each measured code to its current in the order measured."""
    trials = {}

    def current(code):
        if code not in trials:
            trials[code] = measure(code)
        return trials[code]

    # decide the bits from the top down
    code = 0
    for bit in reversed(range(bits)):
        if current(code | 1 << bit) <= target:
            code |= 1 << bit

    # take the upper neighbour when it lands closer
    if code + 1 < 1 << bits and abs(current(code + 1) - target) < abs(current(code) - target):
        code += 1
    return code, current(code), trials


def subcircuits(path):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text().lower()))


def deck_text(code, header, netlist, macro, fragment):
    includes = [header, netlist]

    # skip the schematic macro when the netlist already holds it, as an extracted one does
    if not subcircuits(macro) <= subcircuits(netlist):
        includes.append(macro)
    lines = [f"* ascwakedriver trim trial at code {code}"] + [f".include {path}" for path in includes]
    body = Path(fragment).read_text().rstrip()
    lines += [f".param code={code}", body]
    if body.lower().splitlines()[-1:] != [".end"]:
        lines.append(".end")
    return "\n".join(lines) + "\n"


def run_trial(code, folder, header, netlist, macro, fragment):
    """The output stage current in uA of one ngspice run at code."""
    deck = folder / f"trim_code{code:02d}.cir"
    log = deck.with_suffix(".log")
    deck.write_text(deck_text(code, header, netlist, macro, fragment))

    try:
        text = spice.run(deck, folder)
    except spice.SimulationError as error:
        raise TrialError(f"at code {code}: {error}") from None
    found = FIGURE_LINE.findall(text)
    if not found:
        raise TrialError(f"ngspice printed no iq_ua at code {code}, see {log}")
    try:
        current = float(found[-1])
    except ValueError:
        current = math.nan
    if not math.isfinite(current):
        raise TrialError(f"ngspice printed iq_ua as '{found[-1]}' at code {code}, see {log}")
    return current


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ascwd.trim", description="Trim the output stage current of ascwakedriver at one corner and sample.")
    parser.add_argument("--fragment", default="bench/trim_cycle.cir", help="bench text after the includes (default bench/trim_cycle.cir)")
    parser.add_argument("--macro", default="ip/ascwakedriver.spice", help="macro netlist (default ip/ascwakedriver.spice)")
    parser.add_argument("--target", type=float, default=60.0, help="current to trim to, in uA (default 60)")
    options = parser.parse_args(arguments)
    sys.stdout.reconfigure(line_buffering=True)

    # gather the corner's files
    macro, fragment = Path(options.macro).resolve(), Path(options.fragment).resolve()
    header, netlist, folder = spice.command_files("trim", macro, fragment)
    corner, seed = os.environ.get("SIGNOFF_CORNER", "unnamed"), os.environ.get("SIGNOFF_SEED") or "none"
    print(f"trim at corner {corner}, mismatch seed {seed}, target {options.target:g} uA")

    def measure(code):
        current = run_trial(code, folder, header, netlist, macro, fragment)
        print(f"trial code {code}: {current:.3f} uA")
        return current

    # search, stopping at the first failed run
    try:
        spice.write_spiceinit(folder, Path.cwd())
        code, current, trials = search(measure, options.target)
    except (spice.SimulationError, OSError) as error:
        sys.exit(f"trim: error: {error}")
    print(f"iq_untrimmed_ua = {trials[8]:.6g}")
    print(f"iq_ua = {current:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
