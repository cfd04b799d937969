# ----------------------------------------------------------------------
# test_model.py   converter model against known answers
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from lazyslope import blocks, model, testbench

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

CM = model.COMMON_MODE
VREF = 0.45
ALPHA = 0.26
CEQ = 130e-15
CURRENT = 80e-6
SPAN = 1.0
RATE = 400e6
TIMES = np.arange(model.RECORD) / RATE


def half(name, held=None, ceq=None, current=CURRENT, chain=None, delay=(0.0, 0.0)):
    inputs = np.linspace(0.3, 0.9, 13)
    held = held or model.Curve.checked("held", inputs, ALPHA * inputs)
    volts = np.linspace(0.0, 0.8, 161)
    ceq = ceq or model.Family.checked("ceq", [0.3, 0.9], [model.Curve.checked("c", volts, np.full_like(volts, CEQ))] * 2)
    since = np.linspace(0.0, 1.2e-9, 241)
    charge = model.Family.checked("charge", [0.3, 0.9], [model.Curve.checked("q", since, current * since)] * 2)
    slopes = np.linspace(0.3e9, 1.2e9, 10)
    chain = chain or model.Curve.checked("chain", slopes, np.full_like(slopes, 150e-12))
    return model.Half(name, held, ceq, charge, chain, VREF, delay)


def converter(**parts):
    return model.Converter(half("p", **parts), half("n", **parts))


def record(item):
    return item.sine_dt(SPAN / 2, model.SIGNAL_BIN / model.RECORD * RATE, TIMES)


# linearity
def test_ideal_blocks_are_linear():
    assert model.thd_db(record(converter())) < -100


def test_gain_of_ideal_blocks():
    item = converter()
    slope = np.polyfit([-0.4, 0.4], item.static_dt(np.array([-0.4, 0.4])), 1)[0]
    assert slope == pytest.approx(ALPHA * CEQ / CURRENT, rel=1e-6)


def test_known_cubic_gives_its_third_harmonic():
    cubic = 0.3
    inputs = np.linspace(0.3, 0.9, 601)
    held = model.Curve.checked("held", inputs, ALPHA * (inputs + cubic * (inputs - CM) ** 3))
    amplitude = SPAN / 4
    expected = 20 * np.log10(cubic * amplitude ** 3 / 4 / (amplitude + 3 * cubic * amplitude ** 3 / 4))
    assert model.thd_db(record(converter(held=held))) == pytest.approx(expected, abs=0.1)


def test_even_order_cancels_between_halves():
    inputs = np.linspace(0.3, 0.9, 601)
    held = model.Curve.checked("held", inputs, ALPHA * (inputs + 0.5 * (inputs - CM) ** 2))
    assert model.thd_db(record(converter(held=held))) < -100


def test_known_noise_gives_its_snr():
    noise = 2e-12
    item = model.Converter(half("p"), half("n"), model.Noise({"p": noise / np.sqrt(2), "n": noise / np.sqrt(2)}))
    signal = ALPHA * CEQ / CURRENT * SPAN / 2 / np.sqrt(2)
    expected = 20 * np.log10(signal / noise)
    assert model.sndr(item, SPAN / 2, RATE) == pytest.approx(expected, abs=0.5)


def test_noise_record_is_seeded():
    item = model.Converter(half("p"), half("n"), model.Noise({"test": 1e-12}))
    assert model.sndr(item, SPAN / 2, RATE) == model.sndr(item, SPAN / 2, RATE)


def test_linearity_of_ideal_blocks():
    _, _, inl, dnl = model.linearity(converter(), SPAN)
    assert np.max(np.abs(inl)) < 1e-6 and np.max(np.abs(dnl)) < 1e-6


def test_linearity_sees_a_bow():
    inputs = np.linspace(0.3, 0.9, 601)
    held = model.Curve.checked("held", inputs, ALPHA * (inputs + 0.3 * (inputs - CM) ** 3))
    _, _, inl, _ = model.linearity(converter(held=held), SPAN)
    assert np.max(np.abs(inl)) > 1


def test_ideal_term_removes_its_error():
    inputs = np.linspace(0.3, 0.9, 601)
    held = model.Curve.checked("held", inputs, ALPHA * (inputs + 0.3 * (inputs - CM) ** 3))
    bent = half("p", held=held)
    straight, _ = model.ideal(bent, "alpha", 0.05)
    item = model.Converter(straight, straight)
    assert model.thd_db(record(item)) < -100


def test_sampling_instant_is_fitted():
    omega = 2 * np.pi * model.SIGNAL_BIN / model.RECORD * RATE
    sampler = half("p", delay=(4e-12, 0.0))
    measured = ALPHA * sampler.sampled(lambda at: CM + SPAN / 4 * np.sin(omega * at), TIMES + 100e-12)
    fitted, residual = model.fit_instant(sampler.held, measured, 1.0, SPAN / 2, omega, TIMES)
    assert fitted[0] == pytest.approx(100e-12, abs=0.05e-12)
    assert fitted[1] == pytest.approx(4e-12, rel=0.02)
    assert residual < 1e-6


def test_spline_keeps_its_points_and_straight_lines():
    x = np.linspace(0.0, 1.0, 9)
    line = model.Curve.checked("line", x, 3 * x - 1).smooth()
    assert line(np.linspace(-0.5, 1.5, 41)) == pytest.approx(3 * np.linspace(-0.5, 1.5, 41) - 1, abs=1e-12)
    bent = model.Curve.checked("bent", x, np.sin(3 * x)).smooth()
    assert bent(x) == pytest.approx(np.sin(3 * x), abs=1e-12)


def test_spline_follows_a_bend_closer_than_straight_lines():
    x = np.linspace(0.0, 1.0, 9)
    between = (x[1:] + x[:-1]) / 2
    curve = model.Curve.checked("bent", x, np.sin(3 * x))
    straight = np.max(np.abs(curve(between) - np.sin(3 * between)))
    smooth = np.max(np.abs(curve.smooth()(between) - np.sin(3 * between)))
    assert smooth < straight / 5


def test_family_integral_of_a_known_curve():
    volts = np.linspace(0.2, 0.6, 9)
    rising = model.Curve.checked("c", volts, 100e-15 + 50e-15 * volts)
    family = model.Family.checked("ceq", [0.3, 0.9], [rising, rising.flat(120e-15)])
    low, high = np.array([0.25, 0.1, 0.5]), np.array([0.45, 0.3, 0.7])
    exact = 100e-15 * (high - low) + 25e-15 * (high ** 2 - low ** 2)
    exact[1] = 110e-15 * 0.1 + 100e-15 * 0.1 + 25e-15 * (0.3 ** 2 - 0.2 ** 2)
    exact[2] = 100e-15 * 0.1 + 25e-15 * (0.6 ** 2 - 0.5 ** 2) + 130e-15 * 0.1
    assert family.integral(low, high, np.full(3, 0.3)) == pytest.approx(exact, rel=1e-9)
    assert family.integral(low, high, np.full(3, 0.9)) == pytest.approx(120e-15 * (high - low), rel=1e-9)


def test_tail_counts_as_a_higher_start():
    lift = 2e-3
    volts = np.linspace(0.0, 1.0, 11)
    flat = model.Family.checked("tail", [0.3, 0.9], [model.Curve.checked("t", volts, np.full_like(volts, lift))] * 2)
    inputs = np.array([0.4, 0.6, 0.8])
    plain = half("p")
    lifted = model.Half("p", plain.held, plain.ceq, plain.charge, plain.chain, VREF, tail=flat)
    assert lifted.ramp_time(inputs, plain.held(inputs)) == pytest.approx(
        plain.ramp_time(inputs, plain.held(inputs) + lift), abs=1e-16)


def test_spent_tail_changes_nothing():
    since = np.array([0.0, 50e-12, 100e-12, 1e-9])
    spent = model.Curve.checked("t", since, np.array([5e-3, 1e-3, 0.0, 0.0]))
    family = model.Family.checked("tail", [0.3, 0.9], [spent] * 2)
    inputs = np.array([0.4, 0.6, 0.8])
    plain = half("p")
    tailed = model.Half("p", plain.held, plain.ceq, plain.charge, plain.chain, VREF, tail=family)
    assert tailed.crossing(inputs) == pytest.approx(plain.crossing(inputs), abs=1e-16)


# staircase memory
def staircase_readings(memory):
    stairs = blocks.ramp_layout(SPAN)
    deviation = blocks.mirror_deviation(stairs, 1.0)
    inputs = blocks.half_inputs(1.0, [level for _, level in stairs])
    smooth = ALPHA * inputs + 0.02 * (inputs - CM) ** 2 - 0.05 * (inputs - CM) ** 3
    return inputs, smooth, smooth + memory * deviation, deviation


def test_mirror_deviation_of_the_staircase_order():
    stairs = [(10, 0.0), (11, 0.1), (12, -0.1), (13, 0.2), (14, -0.2)]
    assert blocks.mirror_deviation(stairs, 1.0) == pytest.approx([0.0, 0.05, 0.0, 0.05, 0.0])
    assert blocks.mirror_deviation(stairs, -1.0) == pytest.approx([0.0, -0.05, 0.0, -0.05, 0.0])


@pytest.mark.parametrize("memory", [-0.004, 0.003])
def test_memory_is_recovered_and_taken_out(memory):
    inputs, smooth, readings, deviation = staircase_readings(memory)
    cleaned, found = blocks.without_memory("held", inputs, readings, deviation, blocks.HELD_DEGREE)
    assert found == pytest.approx(memory, rel=1e-6)
    assert cleaned == pytest.approx(smooth, abs=1e-9)


def test_staircase_with_a_gap_fails():
    with pytest.raises(blocks.BlockError, match="not consecutive"):
        blocks.mirror_deviation([(10, 0.0), (12, 0.1)], 1.0)


def test_short_staircase_cannot_carry_the_memory_fit():
    with pytest.raises(blocks.BlockError, match="cannot carry"):
        blocks.without_memory("held", [0.5, 0.6, 0.7], [0.1, 0.2, 0.3], [0.0, 0.05, 0.0], blocks.HELD_DEGREE)


# broken curves
def test_missing_curve_fails():
    with pytest.raises(model.ModelError, match="two or more points"):
        model.Curve.checked("held", [], [])


def test_garbled_curve_fails():
    with pytest.raises(model.ModelError, match="nan or inf"):
        model.Curve.checked("ceq", [0.1, 0.2, 0.3], [1e-13, float("nan"), 1e-13])
    with pytest.raises(model.ModelError, match="not a numeric curve"):
        model.Curve.checked("ceq", [0.1, "volts"], [1e-13, 1e-13])


def test_unsorted_curve_fails():
    with pytest.raises(model.ModelError, match="do not increase"):
        model.Curve.checked("chain", [0.9e9, 0.5e9], [1e-10, 1e-10])


def test_family_without_curves_fails():
    with pytest.raises(model.ModelError, match="input levels"):
        model.Family.checked("charge", [0.3, 0.9], [])


def test_held_value_above_vref_gives_no_figure():
    inputs = np.linspace(0.3, 0.9, 13)
    with pytest.raises(model.ModelError, match="above Vref"):
        record(converter(held=model.Curve.checked("held", inputs, 0.6 * inputs)))


def test_ceq_run_short_of_vref_fails():
    time = np.linspace(0, 1e-9, 500)
    volts = 0.1 + 0.2e9 * time
    with pytest.raises(blocks.BlockError, match="short of Vref"):
        blocks.ceq_curve("ceq", time, volts, 0.0, 1e-9, 100e-6)


def test_ceq_of_known_current():
    time = np.linspace(0, 1e-9, 500)
    volts = 0.1 + 100e-6 / 125e-15 * time
    curve = blocks.ceq_curve("ceq", time, volts, 0.0, 1e-9, 100e-6)
    assert curve.y == pytest.approx(np.full_like(curve.y, 125e-15), rel=1e-6)


# probe copies of the core
@pytest.mark.parametrize("drawn", [False, True], ids=["schematic", "drawn"])
def test_probe_core_brings_out_x_y_and_a(tmp_path, drawn):
    import test_decks
    netlist = test_decks.signoff_netlist(tmp_path, drawn)
    if drawn:
        netlist.write_text(netlist.read_text().replace("C1 x VSS 12f", "C1 x VSS 12f\nC2 y a 3f"))
    text = blocks.probe_library(netlist, tmp_path / "probe.sp").read_text()
    assert ".subckt vtc_core_probe VDD VSS IN PH1 PH1B PH2 PH2B VB VC RANGE GAIN2 GAIN1 GAIN0 S x y a" in text
    assert ("XCP VDD VSS INP ph1 ph1b ph2 ph2b PROBE_VBP PROBE_VCP RANGE GAIN2 GAIN1 GAIN0 sp PROBE_XP PROBE_YP "
            "PROBE_AP vtc_core_probe") in text
    assert ("XCN VDD VSS INN ph1 ph1b ph2 ph2b PROBE_VBN PROBE_VCN RANGE GAIN2 GAIN1 GAIN0 sn PROBE_XN PROBE_YN "
            "PROBE_AN vtc_core_probe") in text
    assert "lazyslope_probe" in text.split(".subckt harness_probe")[1]


def instance_mismatches(deck):
    """Instances whose node count differs from the ports of a subcircuit
    defined in the deck or the project files that it includes."""
    texts = [Path(deck).read_text()]
    for included in re.findall(r"^\.include\s+(\S+)", texts[0], re.M):
        if not included.startswith(os.path.expandvars("$PDK_ROOT")):
            texts.append(Path(included).read_text())
    lines = [line.split("$")[0].split() for text in texts for line in re.sub(r"\n\+", " ", text).splitlines()]
    ports = {words[1].lower(): len(words) - 2 for words in lines if words and words[0].lower() == ".subckt"}
    found = []
    for words in lines:
        if not words or words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        cell = nodes.pop().lower()
        if cell in ports and len(nodes) != ports[cell]:
            found.append(f"{words[0]} {cell}: {len(nodes)} nodes for {ports[cell]} ports")
    return found


@pytest.mark.parametrize("source_on", [False, True], ids=["source_off", "source_on"])
@pytest.mark.parametrize("drawn", [False, True], ids=["schematic", "drawn"])
def test_block_decks_match_their_ports(tmp_path, drawn, source_on):
    import test_decks
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = test_decks.signoff_netlist(tmp_path, drawn)
    if drawn:
        netlist.write_text(netlist.read_text().replace("C1 x VSS 12f", "C1 x VSS 12f\nC2 y a 3f"))
    at = {"vdd": 1.2, "header": header, "netlist": netlist, "folder": tmp_path}
    deck = blocks.block_deck(at, "ramp", testbench.Stimulus(blocks.PERIOD), 1, source_on, [])
    assert "harness_probe" in deck.read_text()
    assert instance_mismatches(deck) == []
    noise = blocks.noise_deck(at, 1, tmp_path / "noise.sp", blocks.probe_library(netlist, tmp_path / "probe.sp"))
    assert "vtc_core_probe" in noise.read_text()
    assert instance_mismatches(noise) == []


def test_block_decks_tie_both_source_gates_when_off(tmp_path):
    import test_decks
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    at = {"vdd": 1.2, "header": header, "netlist": test_decks.signoff_netlist(tmp_path, False), "folder": tmp_path}
    for source_on, bias in ((False, "vdd vdd vdd vdd"), (True, "vbp vbn vcp vcn")):
        deck = blocks.block_deck(at, "held", testbench.Stimulus(blocks.PERIOD), 1, source_on, []).read_text()
        assert f"xp yp ap xn yn an {bias} vbp vbn vcp vcn harness_probe" in deck


def test_a_port_mismatch_is_found(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt cell a b c\n.ends\nx1 n1 n2 cell\nx2 n1 n2 n3 cell\n.end\n")
    assert instance_mismatches(deck) == ["x1 cell: 2 nodes for 3 ports"]


def test_probe_core_without_its_nets_fails(tmp_path):
    import test_decks
    netlist = test_decks.signoff_netlist(tmp_path, True)
    with pytest.raises(blocks.BlockError, match="no net y"):
        blocks.probe_library(netlist, tmp_path / "probe.sp")


# block curves from runs of a known converter
RELEASE = 0.2e-9
STRETCH = 2e-9                 # the synthetic source current grows by half over 1 ns


def source_charge(since):
    return CURRENT * (since + since ** 2 / STRETCH)


def synthetic_crossing(u, volts=1.2):
    """Output edge after release for a half input u: ramp to Vref, then a delay falling with the slope."""
    since = np.linspace(0, 1.2e-9, 120001)
    x = ALPHA * u + source_charge(since) / CEQ
    crossed = np.interp(blocks.VREF, x, since)
    slope = CURRENT * (1 + 2 * crossed / STRETCH) / CEQ
    return crossed + 100e-12 + 0.1 / slope


def synthetic(volts=1.2):
    period, span = blocks.PERIOD, SPAN
    stairs, tests, first = blocks.held_layout(span)
    ramp_stairs = blocks.ramp_layout(span)
    delay = (first - 1.32) * period + 50e-12
    omega = 2 * np.pi * model.SIGNAL_BIN / model.RECORD / period

    def waves(end, levels, charged):
        time = np.arange(0.0, end, 2e-12)
        cycle = np.floor(time / period)
        since = time - cycle * period - RELEASE
        level = np.array([levels.get(int(number), 0.0) for number in cycle])
        sine = cycle >= first
        if not charged:
            level[sine] = span / 2 * np.sin(omega * (cycle[sine] * period + 0.1e-9 - delay))
        phase = (since > 0) & (since < 1.2e-9)
        edge = np.clip(since / 20e-12 + 0.5, 0, 1) - np.clip((since - 1.2e-9) / 20e-12 + 0.5, 0, 1)
        result = {"time": time, blocks.PHASE: volts * edge}
        testing = np.isin(cycle, [number for number, _ in tests]) & ~charged
        for half, sign in blocks.HALVES.items():
            settled = ALPHA * (CM + sign * level / 2) * (1 - np.exp(-since / 20e-12))
            ramp = np.clip(since + RELEASE - blocks.TEST_ON, 0, blocks.TEST_OFF - blocks.TEST_ON) * blocks.TEST_CURRENT
            ramp = source_charge(np.maximum(since, 0)) if charged else ramp * testing
            result[f"v(x{half})"] = np.where(phase, settled + ramp / CEQ, 0.0)
            edges = np.zeros_like(time)
            if charged:
                for number, value in levels.items():
                    start = number * period + RELEASE + synthetic_crossing(CM + sign * value / 2)
                    edges += volts * (np.clip((time - start) / 20e-12 + 0.5, 0, 1)
                                      - np.clip((time - number * period - 1.5e-9) / 20e-12 + 0.5, 0, 1))
            result[f"v(out{half})"] = edges
        return result

    held = blocks.Run("held", waves((first + model.RECORD) * period, dict(stairs + tests), False), 0.0, 0)
    ramp = blocks.Run("ramp", waves((ramp_stairs[-1][0] + 1) * period, dict(ramp_stairs), True), 0.0, 0)
    return (held, stairs, tests, first), (ramp, ramp_stairs)


def test_block_curves_recover_a_known_converter():
    import model as bench
    halves, record, _ = bench.build({"vdd": 1.2}, 1, *synthetic())
    between = np.linspace(0.36, 0.84, 7)
    expected = np.array([synthetic_crossing(u) for u in between])
    assert halves["p"].crossing(between) == pytest.approx(expected, abs=0.2e-12)
    assert record["p"]["instant"][0] == pytest.approx(0.1e-9, abs=0.5e-12)
    assert abs(record["p"]["instant"][1]) < 0.1e-12


def test_held_run_cycles_do_not_overlap():
    stairs, tests, first = blocks.held_layout(SPAN)
    cycles = [cycle for cycle, _ in sorted(tests + stairs)]
    assert len(set(cycles)) == len(cycles) and cycles[-1] < first
    assert sorted(level for _, level in tests) == [min(l for _, l in stairs), 0.0, max(l for _, l in stairs)]
    assert tests[-1][0] + 1 + blocks.SETTLE_CYCLES == stairs[0][0]
