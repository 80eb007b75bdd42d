"""Feedback noise share tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ascwd import noiseshare


ROOT = Path(__file__).parent.parent
FREQUENCY = np.array([1e3, 2e3, 3e3])


def variables(**extra):
    found = [("frequency", FREQUENCY), ("onoise_spectrum", np.full(3, 50e-9))]
    found += [(name.replace("__", "."), np.full(3, value)) for name, value in extra.items()]
    return found


def test_known_share():
    print("checking 30 and 40 nV in power against a 50 nV total, which gives 100 %, and one alone 36 %")
    both = variables(onoise_n__xdut__xfb__x0__nr1=30e-9, onoise_n__xdut__xfb__x3__nr1=40e-9)
    assert noiseshare.share(both) == pytest.approx(100.0)
    assert noiseshare.feedback_noise(both) == pytest.approx(np.full(3, 50e-9))
    alone = variables(onoise_n__xdut__xfb__x0__nr1=30e-9, onoise_n__xdut__xota__xm1=40e-9)
    assert noiseshare.share(alone) == pytest.approx(36.0)


def test_other_blocks_and_parts_are_left_out():
    print("checking that another block and a device's own parts do not count")
    other = variables(onoise_n__xdut__xfb__xrin__nr1=10e-9, onoise_n__xdut__xfbias__x0__nr1=40e-9)
    other.append(("onoise_n.xdut.xfb.xrin.nr1_body thermal noise", np.full(3, 9e-9)))
    other.append(("onoise_n.xdut.xbias.x0.nsg13_hv_pmos_flicker", np.full(3, 1e-9)))
    other.append(("onoise_n.xdut.xbias.x0.nsg13_hv_pmos_flicker", np.full(3, 2e-9)))
    assert noiseshare.share(other) == pytest.approx(4.0)


@pytest.mark.parametrize("found, message", [
    (variables(), "no noise contribution"),
    ([("frequency", FREQUENCY[::-1]), ("onoise_spectrum", np.full(3, 5e-8)), ("onoise_n.xdut.xfb.x0.nr1", np.ones(3))],
     "do not rise"),
    ([("frequency", FREQUENCY), ("onoise_spectrum", np.zeros(3)), ("onoise_n.xdut.xfb.x0.nr1", np.ones(3))],
     "no power"),
    (variables(onoise_n__xdut__xfb__x0__nr1=1e-9) + [("onoise_n.xdut.xfb.x0.nr1", np.ones(3))], "2 vectors named"),
])
def test_bad_plots_fail(found, message):
    with pytest.raises(noiseshare.NoiseError, match=message):
        noiseshare.share(found)


def test_command_fails_without_a_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ascwd.noiseshare", str(tmp_path / "noise.raw")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
