"""Route capacitance tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from ascwd import routecap


ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "routes.spice"
NETS = ("nbias", "pbias", "vout")


def test_known_loads():
    print("checking that coupling counts on both nets and ground capacitance on its own")
    loads = routecap.route_loads(CASE.read_text(), NETS)
    assert loads["nbias"] == pytest.approx(5.5e-15, rel=1e-9)
    assert loads["pbias"] == pytest.approx(3.25e-15, rel=1e-9)
    assert loads["vout"] == pytest.approx(40e-15, rel=1e-9)


def test_node_order_does_not_matter():
    print("checking a capacitor written with its nodes in either order")
    forward = routecap.route_loads("C0 vout sub 1f\nC1 nbias vout 2f\n", ("vout", "nbias"))
    backward = routecap.route_loads("C0 sub vout 1f\nC1 vout nbias 2f\n", ("vout", "nbias"))
    assert forward == backward == pytest.approx({"vout": 3e-15, "nbias": 2e-15})


@pytest.mark.parametrize("word, farads", [("3.42342f", 3.42342e-15), ("2fF", 2e-15), ("0.5p", 0.5e-12),
                                          ("7e-15", 7e-15), ("120a", 120e-18)])
def test_capacitance_units(word, farads):
    assert routecap.capacitance(word) == pytest.approx(farads)


@pytest.mark.parametrize("text, message", [
    ("C0 nbias sub 1f\n", "no route found for pbias"),
    ("C0 nbias sub 1f\nC1 pbias sub\n", "line 2 is not a capacitor"),
    ("C0 nbias sub 1f\nR1 pbias sub 10\n", "line 2 is not a capacitor"),
    ("C0 nbias sub 1f\nC1 pbias sub lots\n", "'lots' is not a capacitance"),
    ("C0 nbias sub 1f\nC1 pbias sub -2f\n", "negative capacitance"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(routecap.RouteError, match=message):
        routecap.route_loads(text, ("nbias", "pbias"))


def test_command_writes_parameters(tmp_path):
    print("checking the parameter file written from a netlist with every net of the top")
    netlist = tmp_path / "routes.spice"
    netlist.write_text("".join(f"C{index} {net} sub {index + 1}f\n" for index, net in enumerate(routecap.NETS)))
    output = tmp_path / "routes.cir"
    done = subprocess.run([sys.executable, "-m", "ascwd.routecap", str(netlist), str(output)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert ".param c_en_i = 1.000f" in text
    assert f".param c_b3 = {len(routecap.NETS)}.000f" in text


def test_command_fails_without_input(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ascwd.routecap", str(tmp_path / "none.spice"),
                           str(tmp_path / "routes.cir")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "routes.cir").exists()


def test_command_reads_named_nets_with_prefix(tmp_path):
    print("checking a netlist of another top, read by its own nets and written under a prefix")
    netlist = tmp_path / "routes.spice"
    netlist.write_text("C0 en_l sub 2f\nC1 en en_l 0.5f\nC2 vddl_ok sub 7f\n")
    output = tmp_path / "routes.cir"
    done = subprocess.run([sys.executable, "-m", "ascwd.routecap", str(netlist), str(output), "--nets",
                           "en,en_l,vddl_ok", "--prefix", "lv_"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert ".param c_lv_en = 0.500f" in text
    assert ".param c_lv_en_l = 2.500f" in text
    assert ".param c_lv_vddl_ok = 7.000f" in text
    assert "c_en_i" not in text


def test_command_fails_on_a_missing_named_net(tmp_path):
    print("checking that a named net absent from the netlist stops the command")
    netlist = tmp_path / "routes.spice"
    netlist.write_text("C0 en_l sub 2f\n")
    done = subprocess.run([sys.executable, "-m", "ascwd.routecap", str(netlist), str(tmp_path / "out.cir"),
                           "--nets", "en_l,wake_l"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no route found for wake_l" in done.stderr
    assert not (tmp_path / "out.cir").exists()
