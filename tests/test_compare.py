# ----------------------------------------------------------------------
# test_compare.py   netlist copies and figures of the compare bench
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from lazyslope import measure, netlist

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import compare  # noqa: E402

CORE_FILES = [ROOT / "ip" / name for name in ("vtc_core.sp", "bootswitch.sp", "c2bank.sp", "csource.sp", "sense.sp")]
PERIOD = 2.5e-9
STARTS = [cycle * PERIOD for cycle in range(4)]


# ----------------------------------------------------------------------
# netlists in both forms
# ----------------------------------------------------------------------

@pytest.fixture
def schematic():
    return "\n".join(path.read_text() for path in CORE_FILES)


@pytest.fixture
def flat():
    """The core flattened from its schematic with the extraction's names
    (xsrc.cs becomes xsrc_cs), device names renumbered and the order of
    drain and source swapped, plus a few wire capacitances."""
    library = netlist.subcircuits(CORE_FILES)
    ports = library["vtc_core"][0]
    lines = [f".subckt vtc_core {' '.join(ports)}"]
    for number, (_, model, nodes) in enumerate(netlist.flatten("vtc_core", ports, library)):
        named = {terminal: node.replace(".", "_") for terminal, node in nodes.items()}
        lines.append(f"X{number} {named['s']} {named['g']} {named['d']} {named['b']} {model} w=1u l=0.13u")
    lines += ["C0 xsrc_drain VSS 2.1f", "C1 x VSS 5.0f", "C2 x xsrc_ramp 0.3f", "C3 enb VSS 1.1f", ".ends vtc_core"]
    return "\n".join(lines) + "\n"


def csource_devices():
    return len(netlist.subcircuits([ROOT / "ip" / "csource.sp"])["csource"][1])


def test_schematic_ammeter_takes_the_dump_switch(schematic):
    text, found = compare.with_ammeter(schematic, flat=False)
    assert found == 1
    line = next(line for line in text.splitlines() if line.split()[:1] == ["XMSD"])
    assert line.split()[1:4] == [compare.SINK, "dump", "cs"]
    start, stop = compare.subckt_span(text.splitlines(), "csource")
    assert f"{compare.AMMETER} {compare.SINK} VSS 0" in text.splitlines()[start:stop]


def test_flat_ammeter_finds_the_switch_by_its_nets(flat):
    text, found = compare.with_ammeter(flat, flat=True)
    assert found == 1
    moved = [line for line in text.splitlines() if line.startswith("X") and compare.SINK in line.split()]
    assert len(moved) == 1 and moved[0].split()[1:4] == ["xsrc_cs", "xsrc_dump", compare.SINK]


def test_ammeter_without_the_dump_net_fails(flat):
    with pytest.raises(compare.NetlistError, match="no switch"):
        compare.with_ammeter(flat.replace("xsrc_dump", "xsrc_dumq"), flat=True)


def test_ammeter_without_the_common_drain_fails(flat):
    with pytest.raises(compare.NetlistError, match="no common drain xsrc_drain"):
        compare.with_ammeter(flat.replace("xsrc_drain", "xsrc_drn"), flat=True)


def test_ammeter_without_the_cell_fails(schematic):
    with pytest.raises(compare.NetlistError, match="defines no csource"):
        compare.with_ammeter(schematic.replace("csource", "csrc"), flat=False)


def test_schematic_ideal_source_replaces_the_instance(schematic):
    text, removed = compare.with_ideal_source(schematic, False, 74e-6, 1.2)
    lines = text.splitlines()
    start, stop = compare.subckt_span(lines, "vtc_core")
    body = lines[start:stop]
    assert removed == 1
    assert not any(line.split()[:1] == ["XSRC"] for line in body)
    source = next(line for line in body if line.startswith(compare.SOURCE))
    assert source.split()[1:3] == ["VDD", "x"] and "7.400000e-05" in source and "v(enb) - 0.600000" in source


def test_flat_ideal_source_removes_every_charging_path_element(flat):
    text, removed = compare.with_ideal_source(flat, True, 74e-6, 1.08)
    assert removed == csource_devices() + 2
    body = text.lower()
    assert "xsrc_" not in body
    for kept in ("c1 x vss 5.0f", "c3 enb vss 1.1f", "xsen_sx"):
        assert kept in body
    assert "v(enb) - 0.540000" in text


def test_ideal_step_is_30_mv_wide():
    width = compare.ENABLE_WIDTH / (2 * np.arctanh(0.8))
    share = lambda enb: 0.5 * (1 - np.tanh((enb - 0.6) / width))
    assert share(0.585) == pytest.approx(0.9, abs=1e-9)
    assert share(0.615) == pytest.approx(0.1, abs=1e-9)
    assert share(0.0) == pytest.approx(1.0) and share(1.2) == pytest.approx(0.0, abs=1e-12)


def test_flat_core_without_its_charging_path_fails(flat):
    bare = "\n".join(line for line in flat.splitlines() if "xsrc_" not in line)
    with pytest.raises(compare.NetlistError, match="xsrc_drain"):
        compare.with_ideal_source(bare, True, 74e-6, 1.2)


def test_core_without_enable_net_fails(schematic):
    with pytest.raises(compare.NetlistError, match="no net enb"):
        compare.with_ideal_source(schematic.replace(" enb ", " enx "), False, 74e-6, 1.2)


def test_ammeter_paths():
    assert compare.ammeter("xcp", False) == "v.xbench.xdut.xcp.xsrc.vdumpsense#branch"
    assert compare.ammeter("xcn", True) == "v.xbench.xdut.xcn.vdumpsense#branch"


def test_gain_code_is_three_binary_digits():
    assert compare.gain_code("011") == 3 and compare.gain_code("101") == 5
    for text in ("11", "3", "012", "0110"):
        with pytest.raises(Exception):
            compare.gain_code(text)


# ----------------------------------------------------------------------
# track-phase mean and swings
# ----------------------------------------------------------------------

def track_waves(high=50e-6, low=-20e-6):
    """PH1 high from 1.5 ns to 2.6 ns of each cycle, and a current of
    high within PH1 with spikes at its edges, low outside it."""
    time = np.linspace(0, 4 * PERIOD, 40001)
    offset = time % PERIOD
    phase = np.where((offset >= 1.5e-9) | (offset < 0.1e-9), 1.2, 0.0)
    current = np.where(phase > 0.6, high, low)
    current[np.abs(offset - 1.5e-9) < 30e-12] = 1e-3
    return time, current, phase


def test_track_mean_reads_the_current_inside_the_phase():
    time, current, phase = track_waves()
    mean = compare.track_mean(time, current, phase, 0.6, STARTS[1], STARTS[-1] + PERIOD)
    assert mean == pytest.approx(50e-6, rel=1e-6)


def test_track_mean_keeps_the_sign():
    time, current, phase = track_waves(high=-50e-6, low=20e-6)
    assert compare.track_mean(time, current, phase, 0.6, 0, 4 * PERIOD) == pytest.approx(-50e-6, rel=1e-6)


def test_track_mean_without_a_whole_phase_fails():
    time, current, phase = track_waves()
    with pytest.raises(measure.MeasureError, match="no whole high phase"):
        compare.track_mean(time, current, phase, 0.6, 3.7 * PERIOD, 4 * PERIOD)


def test_track_mean_of_garbled_trace_fails():
    time, current, phase = track_waves()
    current[100] = np.nan
    with pytest.raises(measure.MeasureError, match="nan"):
        compare.track_mean(time, current, phase, 0.6, 0, 4 * PERIOD)
    with pytest.raises(measure.MeasureError, match="as many"):
        compare.track_mean(time, current[:-1], phase, 0.6, 0, 4 * PERIOD)


def test_largest_swing_of_known_ripple():
    time = np.linspace(0, 4 * PERIOD, 40001)
    amplitude = np.where(time < 2 * PERIOD, 3e-3, 7e-3)
    volts = 0.85 + amplitude * np.sin(2 * np.pi * time / PERIOD * 3)
    assert compare.largest_swing(time, volts, STARTS, PERIOD) == pytest.approx(14e-3, rel=1e-4)
    assert compare.largest_swing(time, volts, STARTS[:2], PERIOD) == pytest.approx(6e-3, rel=1e-4)


def test_swing_beyond_the_record_fails():
    time = np.linspace(0, 3.5 * PERIOD, 1001)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        compare.largest_swing(time, np.zeros_like(time), STARTS, PERIOD)


def test_swing_of_time_that_runs_back_fails():
    time = np.linspace(0, 4 * PERIOD, 1001)
    time[500] = time[498]
    with pytest.raises(measure.MeasureError, match="does not increase"):
        compare.largest_swing(time, np.zeros_like(time), STARTS, PERIOD)
