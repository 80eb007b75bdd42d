"""Production trim tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ascwd import trim


ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def counted(table):
    """A measure that reads table and records each code it is asked for."""
    asked = []

    def measure(code):
        asked.append(code)
        return table[code]

    return measure, asked


@pytest.mark.parametrize("offset, best", [
    (31, 7),   # 59 uA at code 7, 63 uA at code 8
    (29, 8),   # 57 uA at code 7, the upper neighbour 61 uA is closer
    (33, 7),   # 57 uA at code 6, the upper neighbour 61 uA is closer
    (30, 7),   # 58 and 62 uA tie, so the lower code stays
    (40, 5),   # 60 uA exactly at code 5
    (70, 0),   # every code above the target
    (-10, 15), # every code below the target
])
def test_search_on_a_linear_table(offset, best):
    table = [offset + 4 * code for code in range(16)]
    measure, asked = counted(table)
    code, current, trials = trim.search(measure)
    assert (code, current) == (best, table[best])
    assert asked[0] == 8
    assert len(asked) == len(set(asked)) <= 5
    assert trials == {code: table[code] for code in asked}


def test_search_picks_code_1_over_code_0():
    table = [50, 61] + [70 + code for code in range(2, 16)]
    measure, asked = counted(table)
    assert trim.search(measure)[:2] == (1, 61)
    assert asked == [8, 4, 2, 1, 0]


def test_search_on_a_steep_table():
    table = [5 * code ** 1.5 for code in range(16)]
    measure, _ = counted(table)
    code, _, _ = trim.search(measure)
    assert code == min(range(16), key=lambda candidate: abs(table[candidate] - 60))


def test_search_passes_a_failure_on():
    def measure(code):
        if code == 4:
            raise trim.TrialError("ngspice failed at code 4")
        return 70.0

    with pytest.raises(trim.TrialError, match="code 4"):
        trim.search(measure)


def test_deck_skips_a_macro_the_netlist_holds():
    fragment = CASES / "trim_cycle.cir"
    header, cells, macro = CASES / "header.spice", CASES / "cells.spice", CASES / "ascwakedriver.spice"
    schematic = trim.deck_text(3, header, cells, macro, fragment)
    assert schematic.splitlines()[1:5] == [f".include {header}", f".include {cells}", f".include {macro}", ".param code=3"]
    assert schematic.endswith(".endc\n.end\n")
    extracted = trim.deck_text(3, header, macro, macro, fragment)
    assert extracted.count(f".include {macro}") == 1


def run_command(folder, fragment):
    environment = os.environ | {
        "SIGNOFF_HEADER": str(CASES / "header.spice"), "SIGNOFF_NETLIST": str(CASES / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "", "SIGNOFF_VDDO": "3.3"}
    command = [sys.executable, "-m", "ascwd.trim", "--fragment", str(CASES / fragment), "--macro", str(CASES / "ascwakedriver.spice")]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_command_trims_the_stand_in(tmp_path):
    done = run_command(tmp_path, "trim_cycle.cir")
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures == ["iq_untrimmed_ua = 61", "iq_ua = 61", "code = 8"]
    assert "trial code 8: 61.000 uA" in done.stdout

    # check the start-up file and one deck per trial
    spiceinit = (tmp_path / ".spiceinit").read_text().splitlines()
    assert spiceinit[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    osdi = [line for line in spiceinit if line.startswith("osdi ")]
    assert sorted(Path(line.split()[1]).name for line in osdi) == ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    assert spiceinit[-1] == f"setcs sourcepath = ( $sourcepath {ROOT} )"
    assert sorted(path.name for path in tmp_path.glob("*.cir")) == [f"trim_code{code:02d}.cir" for code in (4, 6, 7, 8)]


@pytest.mark.parametrize("fragment, message", [
    ("trim_cycle_broken.cir", "trim_step"),
    ("trim_cycle_silent.cir", "printed no iq_ua"),
    ("trim_cycle_fallback.cir", "Transient op started"),
])
def test_command_fails_with_the_log(tmp_path, fragment, message):
    done = run_command(tmp_path, fragment)
    assert done.returncode != 0
    assert message in done.stderr
    assert "iq_ua =" not in done.stdout
