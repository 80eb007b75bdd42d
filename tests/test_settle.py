"""Settling extractor tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ascwd import settle


ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
DECADES = math.log(1000)


def exponential_steps(taus, stimulus_sign=1, output_sign=-1, spacing=5e-9):
    """A stimulus stepping at 2 us and back at 6 us, and an output answering each step with its own time constant."""
    corners = [2e-6, 2.001e-6, 6e-6, 6.001e-6]
    time = np.union1d(np.arange(0, 10e-6 + spacing / 2, spacing), corners)
    stimulus = 1.0 + stimulus_sign * 0.5 * np.interp(time, [0, *corners, 10e-6], [0, 0, 1, 1, 0, 0])

    # start each exponential at the middle of its ramp
    shape = np.zeros_like(time)
    first, second = time >= 2.0005e-6, time >= 6.0005e-6
    shape[first] = 1 - np.exp(-(time[first] - 2.0005e-6) / taus[0])
    shape[second] = shape[second] * np.exp(-(time[second] - 6.0005e-6) / taus[1])
    return time, stimulus, 2.0 + output_sign * 0.5 * shape


@pytest.mark.parametrize("spacing", [5e-9, 20e-9])
def test_exponential(spacing):
    tau = 200e-9
    time, stimulus, output = exponential_steps([tau, tau], spacing=spacing)
    (t_edge, _), _ = settle.find_edges(time, stimulus, 0.1)
    assert t_edge == pytest.approx(2.0005e-6, abs=1e-12)
    assert settle.settling_time(time, output, t_edge, 6.0005e-6, 0.001) == pytest.approx(DECADES * tau, rel=0.02)


def test_band_fraction():
    tau = 200e-9
    time, _, output = exponential_steps([tau, tau])
    assert settle.settling_time(time, output, 2.0005e-6, 6.0005e-6, 0.01) == pytest.approx(math.log(100) * tau, rel=0.02)


@pytest.mark.parametrize("stimulus_sign", [1, -1])
@pytest.mark.parametrize("output_sign", [1, -1])
def test_swapped_edges(stimulus_sign, output_sign):
    fast, slow = 100e-9, 250e-9
    time, stimulus, output = exponential_steps([fast, slow], stimulus_sign, output_sign)
    edges = settle.find_edges(time, stimulus, 0.1)
    assert [sign for _, sign in edges] == [stimulus_sign, -stimulus_sign]
    assert [t_edge for t_edge, _ in edges] == pytest.approx([2.0005e-6, 6.0005e-6], abs=1e-12)

    # check that each hold is measured from its own edge
    first = settle.settling_time(time, output, edges[0][0], edges[1][0], 0.001)
    second = settle.settling_time(time, output, edges[1][0], time[-1], 0.001)
    assert first == pytest.approx(DECADES * fast, rel=0.02)
    assert second == pytest.approx(DECADES * slow, rel=0.02)
    assert settle.worst([first, second]) == (second, 1)


def test_edge_at_the_middle_of_a_slow_ramp():
    time = np.linspace(0, 4e-6, 4001)
    stimulus = np.interp(time, [0, 1e-6, 1.2e-6, 4e-6], [1.0, 1.0, 1.5, 1.5])
    assert settle.find_edges(time, stimulus, 0.1) == [(pytest.approx(1.1e-6, abs=1e-12), 1)]


def test_flat_stimulus_has_no_edge():
    time = np.linspace(0, 1e-6, 101)
    assert settle.find_edges(time, np.full_like(time, 1.2), 0.1) == []


def test_output_already_inside_the_band():
    time = np.linspace(0, 4e-6, 4001)
    output = np.where(time < 1.999e-6, 1.0, 1.5)
    assert settle.settling_time(time, output, 2e-6, 4e-6, 0.001) == 0.0


def test_step_smaller_than_the_minimum():
    time, _, output = exponential_steps([100e-9, 100e-9])
    with pytest.raises(ValueError, match="moves only"):
        settle.settling_time(time, output, 2.0005e-6, 6.0005e-6, 0.001, min_step=0.6)


def test_output_not_settled_in_its_hold():
    time, _, output = exponential_steps([2e-6, 2e-6])
    with pytest.raises(ValueError, match="still outside the band"):
        settle.settling_time(time, output, 2.0005e-6, 6.0005e-6, 0.001)


def test_worst_in_either_order():
    assert settle.worst([0.4e-6, 0.9e-6]) == (0.9e-6, 1)
    assert settle.worst([0.9e-6, 0.4e-6]) == (0.9e-6, 0)
    assert settle.worst([0.2, 0.7, 0.5]) == (0.7, 1)
    assert settle.worst([0.5, 0.2, 0.7]) == (0.7, 2)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        settle.worst([])
    with pytest.raises(ValueError):
        settle.worst([0.3, math.nan])


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "ascwd.settle", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_on_the_rc_step(raws):
    done = run_command(raws / "step.raw", "--stimulus", "vin_drive", "--output", "v(vout)")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    print(done.stdout)

    # expect 200 ns on the rising input edge and 100 ns on the falling one
    assert [line.split(":")[0] for line in lines[:2]] == ["edge 1 rising at 1.000 us", "edge 2 falling at 3.001 us"]
    first, second = (float(line.split(":")[1].split()[0]) for line in lines[:2])
    assert first == pytest.approx(DECADES * 0.2, rel=0.03)
    assert second == pytest.approx(DECADES * 0.1, rel=0.03)
    assert not any(" = " in line for line in lines[:-1])
    assert lines[-1].startswith("settle_us = ")
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(first, abs=1e-3)


def test_command_takes_the_worst_of_several_files(raws):
    done = run_command(raws / "step.raw", raws / "step.raw", "--stimulus", "vin_drive", "--output", "vout")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    print(done.stdout)
    assert len([line for line in lines if line.startswith("edge ")]) == 4
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(DECADES * 0.2, rel=0.03)


@pytest.mark.parametrize("arguments, message", [
    (["absent.raw", "--stimulus", "vin_drive", "--output", "vout"], "no such file"),
    (["step_truncated.raw", "--stimulus", "vin_drive", "--output", "vout"], "truncated"),
    (["step.raw", "--stimulus", "vin", "--output", "vout"], "no vector vin"),
    (["step.raw", "--stimulus", "vin_drive", "--output", "vout", "--min-step", "0.6"], "no step larger"),
    (["step.raw", "--stimulus", "vin_drive", "--output", "vout", "--band", "1e-6"], "still outside the band"),
    (["step.raw", "step_truncated.raw", "--stimulus", "vin_drive", "--output", "vout"], "truncated"),
])
def test_command_failures(raws, arguments, message):
    done = run_command(*(raws / argument if argument.endswith(".raw") else argument for argument in arguments))
    print(done.stderr)
    assert done.returncode != 0
    assert message in done.stderr
    assert "settle_us" not in done.stdout
