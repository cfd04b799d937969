#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py   model of errors and noise against the transistors
# ----------------------------------------------------------------------
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from lazyslope import blocks, measure, model, testbench
from lazyslope.ngspice import Ngspice, SimulationError

# Both ranges are compared at the block runs' gain code, with no search.
GAIN_CODE = blocks.GAIN_CODE
PERIOD = blocks.PERIOD
RATE = 1 / PERIOD
FREQUENCY_BINS = (103, 513, 1025, 1537, model.NOISE_BIN)


# ----------------------------------------------------------------------
# transistor records
# ----------------------------------------------------------------------

def transistor_record(at, range_number, step):
    span = testbench.RANGES[range_number]["span"]
    first = blocks.SETTLED_LEAD + 2
    stimulus = testbench.Stimulus(PERIOD, sine_amplitude=span / 2,
                                  sine_frequency=model.SIGNAL_BIN / model.RECORD / PERIOD,
                                  sine_start=(first - 1.32) * PERIOD)
    end = (first + model.RECORD) * PERIOD
    name = f"record_r{range_number}"
    deck = testbench.deck(at["folder"] / f"{name}.sp", at["vdd"], stimulus, range_number, gain_code=GAIN_CODE,
                          saves=[blocks.PHASE])
    simulator = Ngspice(deck, at["folder"] / f"{name}.log")
    simulator.run_until(blocks.SETTLED_LEAD * PERIOD, step, end, bounded=False)
    simulator.run_until(end, step, end)
    waves = simulator.waves(at["folder"] / f"{name}.txt", ["v(outp)", "v(outn)", blocks.PHASE], end=end * 0.999)
    simulator.close()
    cycles = list(range(first, first + model.RECORD))
    halves = blocks.crossings_by_half(waves, cycles, at["vdd"])
    return {"dt": halves["n"] - halves["p"], "halves": halves, "first": first,
            "statistics": blocks.statistics(at["folder"] / f"{name}.log")}


# ----------------------------------------------------------------------
# model of one range from its block runs
# ----------------------------------------------------------------------

def build(at, range_number, held_run, ramp_run):
    span = testbench.RANGES[range_number]["span"]
    (held, stairs, tests, first), (ramp, ramp_stairs) = held_run, ramp_run
    volts = at["vdd"]
    stair_cycles = [cycle for cycle, _ in stairs]
    record_cycles = np.arange(first, first + model.RECORD)
    delay = (first - 1.32) * PERIOD + testbench.EDGE
    times = record_cycles * PERIOD - delay
    omega = 2 * np.pi * model.SIGNAL_BIN / model.RECORD * RATE
    outputs = blocks.crossings_by_half(ramp.waves, [cycle for cycle, _ in ramp_stairs], volts)
    halves, record = {}, {}
    for half, sign in blocks.HALVES.items():
        node = f"v(x{half})"
        inputs = blocks.half_inputs(sign, [level for _, level in stairs])

        # Both staircases remember the previous level, and their order puts
        # a step between the levels above and below the middle that a
        # near-Nyquist record does not see. Left in, it gave range 1 fourth
        # and fifth harmonics of dt near -70 dB that the transistors do not
        # show (run model2/reprocess). Each staircase is read as if every
        # level followed its mirror image.
        readings = blocks.read_at(held.waves, node, stair_cycles, blocks.HELD_AT)
        readings, held_memory = blocks.without_memory(f"held {half}", inputs, readings,
                                                      blocks.mirror_deviation(stairs, sign), blocks.HELD_DEGREE)
        held_curve = blocks.held_curve(f"held {half}", inputs, readings)
        ramp_inputs = blocks.half_inputs(sign, [level for _, level in ramp_stairs])
        edges, edge_memory = blocks.without_memory(f"edges {half}", ramp_inputs, outputs[half],
                                                   blocks.mirror_deviation(ramp_stairs, sign), blocks.EDGE_DEGREE)

        ceq = blocks.ceq_family(f"ceq {half}", held, tests, stairs, sign)
        charge = blocks.charge_family(f"charge {half}", ceq, sign, ramp, ramp_stairs, held, stairs, volts)
        tail = blocks.tail_family(f"tail {half}", sign, ramp, ramp_stairs, held, stairs, volts)
        measured = blocks.read_at(held.waves, node, record_cycles, blocks.HELD_AT)
        (tau0, tau1, tau2), residual = model.fit_instant(held_curve, measured, sign, span / 2, omega, times)

        # chain from the model's own Vref crossing
        ramp_only = model.Half(half, held_curve, ceq, charge, model.Curve("none", np.array([0.0, 1.0]), np.zeros(2)),
                               blocks.VREF, (tau1, tau2), tail)
        reached = ramp_only.ramp_time(ramp_inputs, held_curve(ramp_inputs))
        chain = blocks.chain_curve(f"chain {half}", reached, edges - reached)
        halves[half] = replace(ramp_only, chain=chain)
        nominal = model.COMMON_MODE + sign * span / 4 * np.sin(omega * (times + tau0))
        record[half] = {"inputs": nominal, "held": measured, "dynamic": measured - held_curve(nominal),
                        "instant": (tau0, tau1, tau2), "residual": residual,
                        "memory": (held_memory, edge_memory)}
    return halves, record, times


def record_dt(halves, record):
    return (halves["n"].crossing(record["n"]["inputs"], record["n"]["held"])
            - halves["p"].crossing(record["p"]["inputs"], record["p"]["held"]))


def budget(halves, record):
    """THD with one term at a time made ideal."""
    figures = {}
    for term in model.TERMS:
        changed, held = {}, {}
        for half in halves:
            low = float(np.min(record[half]["held"]))
            changed[half], dynamic = model.ideal(halves[half], term, low, record[half]["dynamic"])
            held[half] = {"inputs": record[half]["inputs"],
                          "held": changed[half].held(record[half]["inputs"]) + dynamic}
        figures[term] = model.thd_db(record_dt(changed, held))
    return figures


def harmonics(samples):
    """Level of harmonics 2 to 5 against the signal, dB."""
    power = np.abs(np.fft.rfft(np.asarray(samples) - np.mean(samples))) ** 2
    bins = measure.harmonic_bins(model.SIGNAL_BIN, model.RECORD)
    return {order: 10 * np.log10(power[bins[order - 2]] / power[model.SIGNAL_BIN]) for order in (2, 3, 4, 5)}


def write_dt(path, vin, transistor, predicted):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "vin_v", "dt_transistor_ps", "dt_model_ps"])
        for index, row in enumerate(zip(vin, transistor, predicted)):
            writer.writerow([index, f"{row[0]:.6f}", "" if row[1] is None else f"{row[1] * 1e12:.4f}",
                             f"{row[2] * 1e12:.4f}"])


def write_linearity(path, vin, dt, inl, dnl):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level", "vin_v", "dt_ps", "inl_lsb", "dnl_lsb"])
        for index, row in enumerate(zip(vin, dt, inl, dnl)):
            writer.writerow([index, f"{row[0]:.6f}", f"{row[1] * 1e12:.4f}", f"{row[2]:.5f}", f"{row[3]:.5f}"])


# ----------------------------------------------------------------------
# noise, an estimate from .noise for all but the sampled terms
# ----------------------------------------------------------------------

def window_charge(frequency, density, window):
    """rms charge of a current noise density integrated over a window of time."""
    dense = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 20000)
    spread = np.exp(np.interp(np.log(dense), np.log(frequency), np.log(density)))
    weight = (np.sin(np.pi * dense * window) / (np.pi * dense)) ** 2
    return float(np.sqrt(np.trapezoid(spread * weight, dense)))


def referred(frequency, onoise, inoise):
    """Input-referred rms of a stage: its output noise over the band, by its low-frequency gain."""
    gain = onoise[0] / inoise[0]
    return float(np.sqrt(np.trapezoid(onoise ** 2, frequency)) / gain)


def sampled_noise(capacitance, temperature):
    """rms of V0 from kT/C on A (C1) and on X and Y (resets), from the capacitance matrix of A, X and Y."""
    merge = np.array([[0.0, 1.0, 0.0], [1.0, 0.0, 1.0]])
    inverse = np.linalg.inv(merge @ capacitance @ merge.T)
    terms = {}
    for label, keep in (("ktc_c1", [0]), ("reset_xy", [1, 2])):
        charges = np.zeros((3, 3))
        charges[np.ix_(keep, keep)] = capacitance[np.ix_(keep, keep)]
        spread = inverse @ merge @ (model.BOLTZMANN * temperature * charges) @ merge.T @ inverse.T
        terms[label] = float(np.sqrt(spread[0, 0]))
    return terms


def noise_terms(at, half, noise, ramp_run, volts):
    result, (ramp_block, stairs) = noise.waves, ramp_run
    middle = np.array([model.COMMON_MODE])
    start = half.held(middle)
    ramp = half.ramp_time(middle, start)
    step = 1e-3
    sensitivity = abs(float((half.crossing(middle, start + step) - half.crossing(middle, start - step))[0] / (2 * step)))
    slope = float(half.slope(middle, start)[0])
    current = slope * float(half.ceq(np.array([[half.vref]]), middle)[0, 0])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    terms = {label: volts_rms * sensitivity
             for label, volts_rms in sampled_noise(result["capacitance"], temperature).items()}
    frequency = result["frequency"]
    terms["source"] = window_charge(frequency, result["source"], float(ramp[0])) / current
    terms["sense"] = referred(frequency, *result["sense"]) / slope
    window, trim_slope = blocks.trim_timing(ramp_block, [cycle for cycle, _ in stairs], volts, half.name,
                                            result["buffer_trip"])
    terms["trim"] = window_charge(frequency, result["trim"], window) / result["trim_current"]
    terms["buffer"] = referred(frequency, *result["buffer"]) / trim_slope
    return terms


# ----------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=2.5e-12)
    parser.add_argument("--ranges", type=int, nargs="+", choices=(1, 2), default=[1, 2])
    parser.add_argument("--records", action=argparse.BooleanOptionalAction, default=True)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    at = testbench.corner()
    folder, volts = at["folder"], at["vdd"]

    # records first, since they are the longest runs
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = {number: pool.submit(transistor_record, at, number, arguments.step)
                   for number in arguments.ranges if arguments.records}
        held = {number: pool.submit(blocks.run_held, at, number) for number in arguments.ranges}
        ramps = {number: pool.submit(blocks.run_ramp, at, number, arguments.step) for number in arguments.ranges}
        noises = {number: pool.submit(blocks.run_noise, at, number) for number in arguments.ranges}
        records = {number: job.result() for number, job in records.items()}
        held = {number: job.result() for number, job in held.items()}
        ramps = {number: job.result() for number, job in ramps.items()}
        noises = {number: job.result() for number, job in noises.items()}

    for number in arguments.ranges:
        span = testbench.RANGES[number]["span"]
        halves, record, times = build(at, number, held[number], ramps[number])
        predicted = record_dt(halves, record)
        thd = model.thd_db(predicted)
        vin = span / 2 * np.sin(2 * np.pi * model.SIGNAL_BIN / model.RECORD * RATE
                                * (times + record["p"]["instant"][0]))
        print(f"thd_r{number}_db = {thd:.3f}")
        fitted = model.Converter(halves["p"], halves["n"])
        print(f"thd_fit_r{number}_db = {model.thd_db(fitted.sine_dt(span / 2, model.SIGNAL_BIN / model.RECORD * RATE, times + record['p']['instant'][0])):.3f}")
        for half in halves:
            tau0, tau1, tau2 = record[half]["instant"]
            print(f"s1_instant_{half}_r{number}_ps = {tau0 * 1e12:.3f}")
            print(f"s1_tau1_{half}_r{number}_ps_per_v = {tau1 * 1e12:.4f}")
            print(f"s1_tau2_{half}_r{number}_ps_per_v2 = {tau2 * 1e12:.4f}")
            print(f"s1_fit_residual_{half}_r{number}_uv = {record[half]['residual'] * 1e6:.2f}")
            held_memory, edge_memory = record[half]["memory"]
            print(f"held_memory_{half}_r{number}_pct = {held_memory * 100:.4f}")
            print(f"edge_memory_{half}_r{number}_ps_per_v = {edge_memory * 1e12:.4f}")
        for term, figure in budget(halves, record).items():
            print(f"budget_{term}_r{number}_db = {figure:.3f}")
        transistor = [None] * model.RECORD
        if number in records:
            transistor = records[number]["dt"]
            measured = model.thd_db(transistor)
            print(f"thd_transistor_r{number}_db = {measured:.3f}")
            print(f"thd_delta_r{number}_db = {thd - measured:.3f}")
            for half in ("p", "n"):
                own = halves[half].crossing(record[half]["inputs"], record[half]["held"])
                theirs = records[number]["halves"][half]
                error = (own - own.mean()) - (theirs - theirs.mean())
                for (order, mine), other in zip(harmonics(own).items(), harmonics(theirs).values()):
                    print(f"harmonic {order} of {half}, range {number}: model {mine:.2f} dB, transistor {other:.2f} dB",
                      file=sys.stderr)
                print(f"half_error_{half}_r{number}_ps = {np.sqrt(np.mean(error ** 2)) * 1e12:.4f}")
            for (order, own), theirs in zip(harmonics(predicted).items(), harmonics(transistor).values()):
                print(f"harmonic {order} of dt, range {number}: model {own:.2f} dB, transistor {theirs:.2f} dB",
                      file=sys.stderr)
            error = (predicted - predicted.mean()) - (transistor - transistor.mean())
            print(f"dt_error_r{number}_ps = {np.sqrt(np.mean(error ** 2)) * 1e12:.4f}")
        write_dt(folder / f"dt_r{number}.csv", vin, transistor, predicted)
        converter = model.Converter(halves["p"], halves["n"])
        levels, dt, inl, dnl = model.linearity(converter, span)
        write_linearity(folder / f"inl_r{number}.csv", levels, dt, inl, dnl)
        print(f"gain_r{number}_ps_per_v = {measure.gain(levels, dt) * 1e12:.3f}")
        print(f"inl_r{number}_lsb = {np.max(np.abs(inl)):.4f}")
        print(f"dnl_r{number}_lsb = {np.max(np.abs(dnl)):.4f}")

        # noise and SNDR, each half with its own terms
        terms = {half: noise_terms(at, halves[half], noises[number], ramps[number], volts) for half in halves}
        for half in halves:
            for label, value in terms[half].items():
                print(f"noise_{label}_{half}_r{number}_ps = {value * 1e12:.4f}")
        noise = model.Noise({f"{label}_{half}": value for half in halves for label, value in terms[half].items()})
        noisy = model.Converter(halves["p"], halves["n"], noise)
        rms = noise.dt_rms()
        jitter = np.sqrt(sum(terms[half][label] ** 2 for half in halves for label in ("source", "sense", "trim", "buffer")))
        print(f"noise_dt_r{number}_ps = {rms * 1e12:.4f}")
        print(f"jitter_estimate_r{number}_ps = {jitter * 1e12:.4f}")
        rows = []
        for signal_bin in FREQUENCY_BINS:
            frequency = signal_bin / model.NOISE_RECORD * RATE
            quiet = noisy.sine_dt(span / 2, frequency, np.arange(model.NOISE_RECORD) / RATE)
            rows.append((frequency, model.sndr(noisy, span / 2, RATE, signal_bin), measure.thd_db(quiet, signal_bin)))
        with open(folder / f"sndr_r{number}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["frequency_hz", "sndr_db", "thd_db"])
            writer.writerows([f"{frequency:.6e}", f"{value:.3f}", f"{thd:.3f}"] for frequency, value, thd in rows)
        print(f"sndr_r{number}_db = {rows[-1][1]:.3f}")
        if number == 1:
            print(f"sndr_db = {rows[-1][1]:.3f}")

    runs = [run for group in (held, ramps) for result in group.values() for run in result[:1]]
    runs += list(noises.values())
    for run in runs:
        print(f"cpu_{run.name}_s = {run.seconds:.1f}")
        print(f"newton_{run.name} = {run.iterations}")
    for number, result in records.items():
        print(f"cpu_record_r{number}_s = {result['statistics'][0]:.1f}")
        print(f"newton_record_r{number} = {result['statistics'][1]}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, blocks.BlockError) as error:
        sys.exit(f"model: {error}")
