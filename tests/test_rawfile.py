"""Raw file reader tests"""

from pathlib import Path

import numpy as np
import pytest

from ascwd import rawfile




def test_binary_and_ascii_agree(raws):
    binary = rawfile.read(raws / "rc_tran.raw")
    ascii = rawfile.read(raws / "rc_tran_ascii.raw")
    assert list(binary) == ["time", "v(in)", "v(out)"]
    assert list(ascii) == list(binary)
    for name in binary:
        assert np.allclose(ascii[name], binary[name], rtol=1e-12, atol=1e-15)


def test_transient_values(raws):
    variables = rawfile.read(raws / "rc_tran.raw")
    time = variables["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(2e-6)
    assert np.all(np.diff(time) > 0)

    # compare with the divider's 500 ns time constant
    expected = 0.5 * (1 - np.exp(-(time[-1] - 100.5e-9) / 500e-9))
    assert variables["v(in)"][-1] == pytest.approx(1.0)
    assert variables["v(out)"][-1] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac_matches_the_divider(raws, name):
    variables = rawfile.read(raws / name)
    assert list(variables) == ["frequency", "v(out)", "i(vin)"]
    frequency = variables["frequency"].real
    expected = 0.5 / (1 + 2j * np.pi * frequency * 500 * 1e-9)
    assert variables["v(out)"].dtype == complex
    assert np.allclose(variables["v(out)"], expected, rtol=1e-6)


def test_dc_sweep(raws):
    variables = rawfile.read(raws / "rc_dc.raw")
    assert np.allclose(variables["v(v-sweep)"], [0, 0.25, 0.5, 0.75, 1.0])
    assert np.allclose(variables["v(out)"], variables["v(in)"] / 2)


def test_find_by_node_name(raws):
    variables = rawfile.read(raws / "rc_tran.raw")
    assert rawfile.find(variables, "OUT") is variables["v(out)"]
    assert rawfile.find(variables, "v(in)") is variables["v(in)"]
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.find(variables, "vout")


def test_missing_file(raws):
    with pytest.raises(rawfile.RawFileError, match="no such file"):
        rawfile.read(raws / "absent.raw")


def test_truncated_binary(raws):
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(raws / "step_truncated.raw")


def test_truncated_ascii(raws, tmp_path):
    text = (raws / "rc_tran_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(cut)


def test_point_count_beyond_the_data(raws, tmp_path):
    data = (raws / "rc_tran.raw").read_bytes()
    assert b"No. Points: 62\n" in data
    longer = tmp_path / "longer.raw"
    longer.write_bytes(data.replace(b"No. Points: 62\n", b"No. Points: 63\n"))
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(longer)


def test_garbage_after_the_data(raws, tmp_path):
    padded = tmp_path / "padded.raw"
    padded.write_bytes((raws / "rc_tran.raw").read_bytes() + b"\0" * 24)
    with pytest.raises(rawfile.RawFileError, match="garbage"):
        rawfile.read(padded)


@pytest.mark.parametrize("old, new, message", [
    (b"Title:", b"Titel:", "not an ngspice raw file"),
    (b"No. Points: 62", b"No. Points: many", "not a whole number"),
    (b"Flags: real", b"Flags: double", "unknown flags"),
    (b"Plotname:", b"Plot name:", "unknown header line"),
    (b"\t2\tv(out)\tvoltage\n", b"\tv(out)\n", "garbled variable line"),
    (b"Binary:\n", b"", "garbled header line|unknown header line"),
])
def test_garbled_header(raws, tmp_path, old, new, message):
    data = (raws / "rc_tran.raw").read_bytes()
    assert old in data
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(garbled)


def test_non_numeric_ascii(raws, tmp_path):
    lines = (raws / "rc_tran_ascii.raw").read_text().split("\n")
    row = next(index for index, line in enumerate(lines) if line.startswith(" 5\t"))
    lines[row + 2] = "\t1.0e-0x"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(lines))
    with pytest.raises(rawfile.RawFileError, match="'1.0e-0x' at point 5 of v\\(out\\) is not a number"):
        rawfile.read(garbled)


def test_columns_keep_names_with_spaces_and_repeats(tmp_path):
    print("checking a noise plot whose contributions hold spaces and repeat a name")
    path = tmp_path / "noise.raw"
    path.write_text("Title: noise\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                    "No. Variables: 4\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_n.x1.nr1_end 1 parasitic shot noise\tvoltage\n"
                    "\t2\tonoise_n.x1.nr1_end 2 parasitic shot noise\tvoltage\n"
                    "\t3\tonoise_n.x1.flicker\tvoltage\n"
                    "Values:\n 0\t1e3\n\t2e-9\n\t3e-9\n\t4e-9\n")
    names = [name for name, _ in rawfile.read_columns(path)]
    assert names == ["frequency", "onoise_n.x1.nr1_end 1 parasitic shot noise",
                     "onoise_n.x1.nr1_end 2 parasitic shot noise", "onoise_n.x1.flicker"]
    repeated = path.read_text().replace("\t3\tonoise_n.x1.flicker", "\t3\tonoise_n.x1.nr1_end 1 parasitic shot noise")
    path.write_text(repeated)
    assert len(rawfile.read_columns(path)) == 4
    with pytest.raises(rawfile.RawFileError, match="appears twice"):
        rawfile.read(path)
