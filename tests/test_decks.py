# ----------------------------------------------------------------------
# test_decks.py   subcircuit sources of the command benches' decks
# ----------------------------------------------------------------------
import collections
import re
import sys
from pathlib import Path

import pytest

from lazyslope import testbench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stress  # noqa: E402

LEAVES = ["pulsegen", "biasgen", "trim", "outbuf"]
CORE_CHILDREN = ["bootswitch", "c2bank", "csource", "sense"]

# An extracted core is flat: one subcircuit with the schematic's ports.
EXTRACTED = """\
.subckt vtc_core VDD VSS IN PH1 PH1B PH2 PH2B VB VC RANGE GAIN2 GAIN1 GAIN0 S
XM1 S x VSS VSS sg13_lv_nmos w=4u l=0.5u
XM2 S x VDD VDD sg13_lv_pmos w=2u l=0.5u
C1 x VSS 12f
.ends
"""


def signoff_netlist(folder, drawn):
    """A netlist as signoff writes it: every listed cell, the core extracted or not."""
    text = "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in LEAVES)
    if drawn:
        text += EXTRACTED
    else:
        text += "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in CORE_CHILDREN)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def sources(deck):
    """{subcircuit: [files defining it]} over the files a deck includes."""
    found = collections.defaultdict(list)
    for included in re.findall(r"^\.include\s+(\S+)", Path(deck).read_text(), re.M):
        for name in testbench.defined(included):
            found[name].append(Path(included))
    return found


@pytest.fixture(params=[False, True], ids=["schematic", "drawn"])
def deck(request, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = signoff_netlist(tmp_path, request.param)
    path = testbench.deck(tmp_path / "deck.sp", 1.2, testbench.Stimulus(2.5e-9), 1,
                          header=header, netlist=netlist)
    return path, netlist, request.param


def test_no_subcircuit_is_defined_twice(deck):
    path, _, _ = deck
    twice = {name: files for name, files in sources(path).items() if len(files) > 1}
    assert not twice


def test_every_level_is_defined(deck):
    path, _, _ = deck
    assert {"vtc_core", "lazyslope", "harness", "sg13g2_dfrbp_1", "sg13g2_inv_4"} <= set(sources(path))


def test_drawn_core_comes_from_the_netlist(deck):
    path, netlist, drawn = deck
    origin = sources(path)["vtc_core"]
    assert origin == [netlist if drawn else ROOT / "ip" / "vtc_core.sp"]


def test_stress_reads_the_extracted_core(tmp_path):
    found = {path for path, _, _ in stress.devices(signoff_netlist(tmp_path, True))}
    assert {"xbench.xdut.xcp.xm1", "xbench.xdut.xcn.xm2"} <= found
    assert not any(".xs1." in path for path in found)


def test_stress_reads_the_schematic_core(tmp_path):
    found = {path for path, _, _ in stress.devices(signoff_netlist(tmp_path, False))}
    assert "xbench.xdut.xcp.xs1.xms" in found


def test_startup_reads_the_plates_by_their_simulated_names(tmp_path):
    import startup
    (tmp_path / "drawn").mkdir()
    (tmp_path / "schematic").mkdir()
    drawn = signoff_netlist(tmp_path / "drawn", True)
    schematic = signoff_netlist(tmp_path / "schematic", False)
    assert startup.plate(startup.joint(drawn), "xbench.xdut.xcp", "xs1", "cbt") == "v(xbench.xdut.xcp.xs1_cbt)"
    assert startup.plate(startup.joint(schematic), "xbench.xdut.xcp", "xs1", "cbt") == "v(xbench.xdut.xcp.xs1.cbt)"
