# lazyslope

lazyslope is a pseudo-differential, constant-slope voltage-to-time converter
(VTC) for IHP SG13G2. It is the front end of a time-domain ADC in a radio
receiver's IF chain and converts at 400 MS/s. Each half samples its input
onto C1 with a bootstrapped switch, and a second bootstrapped switch on the
opposite phase shares that charge into a switched C2 bank and node X. X
steps to a fraction alpha of the input, well below the sensing threshold,
and a PMOS source then ramps it at a constant slope until a skewed inverter
trips. The output is the delay between the rising edges of OUTN and OUTP,

    dt = t(OUTN) - t(OUTP) = G (V(INP) - V(INN)) + offset,   G = C1 C2 / (C1 + C2) / I

so the gain is set by a series capacitance and one current, and the C2 bank
gives two input ranges (1.0 and 0.5 Vpp differential) with one 320 ps output
span. A 3-bit coarse current trim sets the gain and a 5-bit delay trim on the
P half removes the time offset. The technique is that of *A 0.6 V 4 GS/s
-56.4 dB THD Voltage-to-Time Converter in 28 nm CMOS* (Chen, Boon and Liang,
IEEE Access), section II.

## 1. Block diagram

The top cell holds one pulse generator and bias generator, two half-channel
cores, two delay trims and two output buffers. The half-channel core
(`vtc_core`: both switches, C1, the C2 bank, the source and the sensing
inverter with its two sharpening stages) is drawn, and every bench of the
converter simulates its extraction.

```
                 CLK ─► pulsegen ─► PH1 PH1B PH2 PH2B ──────────┐ (both halves)
               IBIAS ─► biasgen  ─► VBP  VBN  VTP  VTN          │
                                     │    │    │    │           │
 INP ─► vtc_core: S1 ─ C1 ─ S2 ─ c2bank ─ X ─ sense ─► trim ─► outbuf ─► OUTP
                                          │            (TRIM4..0)
                              csource (VBP, GAIN2..0)
 INN ─► vtc_core (VBN) ─────────────────────────────► trim ─► outbuf ─► OUTN
                                                      (held at 10000)
```

## 2. Results

The table below gives every row of the specification at each corner on the
extracted core, from the clean-clone CI run of commit ebced50
(`signoff run signoff/lazyslope.toml`, 2026-12-21, 8 cores). It was printed by
`tools/results_table.py` from that run's `spec/values.csv` and
`report.json`. Gains are taken after the coarse search, and offsets at gain
code 100 (untrimmed) or after the trim search.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typ | at least 64 cycles | 64 |  |  | met |
| function | at least 64 cycles | 64 | 64 | 64 | met |
| thd_r1 | at most -45 dB | -62.575 | -57.784 | -52.592 | met |
| thd_r2 | at most -45 dB | -55.464 | -66.714 | -58.95 | met |
| gain_r1 | at least 304, at most 336 ps/V | 320.941 | 312.684 | 301.367 | pending |
| gain_r2 | at least 608, at most 672 ps/V | 669.056 | 652.288 | 593.86 | pending |
| offset_untrimmed | at least -40, at most 40 ps | -29.6 to 37.9 (mean and 3 sigma, 30 samples) |  |  | met |
| offset_trimmed | at least -4, at most 4 ps | -1.232 to 1.39 (5 samples) | -1.689 to 1.363 (5 samples) | -0.767 to 1.326 (5 samples) | met |
| trim_low | at most -45 ps | -55.109 | -67.713 | -51.245 | met |
| trim_high | at least 45 ps | 60.179 | 74.942 | 55.616 | met |
| trim_step | at most 5 ps | 3.83 | 5.131 | 3.536 | pending |
| bootstrap_settle | at most 10 cycles | 3 | 4 | 3 | met after the fix below (no value in that run) |
| power_r1 | at most 2.5 mW | 2.223 |  |  | met |
| power_r2 | at most 2.5 mW | 2.2424 |  |  | met |
| model_thd_r1 | at least -3, at most 3 dB |  |  |  | pending |
| model_thd_r2 | at least -3, at most 3 dB |  |  |  | pending |
| model_sndr | at least 40 dB |  |  |  | stretch, not met |
| thd_500_r1 | at most -45 dB | -61.735 |  |  | stretch, met |
| thd_500_r2 | at most -45 dB | -56.379 |  |  | stretch, met |

The THD record is 64 coherent samples of 193.75 MHz at full scale. Rows
marked pending are missed and stand in `signoff/pending` with their figures.
The 500 MS/s rows are stretch rows, run at typ only.

That run ended SIGNOFF FAIL on one row: the start-up bench read the
bootstrap plates by their schematic names, which the flat extracted core does
not have, so bootstrap_settle gave no value. The bench now takes the names
that the simulated netlist has. Its run on the same commit with that fix
(`signoff sim signoff/lazyslope.toml startup --corner typ,slow_cold,fast_hot`)
read 3, 4 and 3 cycles at typ, slow_cold and fast_hot, met. A whole CI run with the fix was not made
before this was written.

The schematic figures below come from runs made before the core was drawn,
with the C2 section then in use (3 units and an 8 fF trim) and the enable
path before it was resized for the extracted wiring. Each names its run
folder under `build/`.

| Figure | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| gain_r1 (code) | 327.6 ps/V (010) | 319.4 ps/V (110) | 308.5 ps/V (001) | source/conv_r1_CORNER |
| gain_r2 (code) | 662.6 ps/V (010) | 647.7 ps/V (110) | 612.6 ps/V (001) | source/conv_r2_CORNER |
| range ratio at one code | 2.021 | 2.028 | 1.983 | source/conv_r1_CORNER |
| thd_r1 / thd_r2 | -54.0 / -58.9 dB | -66.4 / -63.8 dB | -56.5 / -64.7 dB | source/conv_rN_CORNER |
| power_r1 | 2.071 mW | | | source/conv_r1_typ |
| trim low / high / largest step | -55.2 / 60.3 / 3.86 ps | -68.1 / 74.7 / 4.88 ps | -51.3 / 55.8 / 3.60 ps | trim/r4_all |
| offset_untrimmed, mean and 3 sigma (30 samples) | -37.2 to 32.8 ps | | | source/offset_typ |

The drawn core's bounding box is 42.47 by 46.37 um (1969 um2), against the
40 by 40 um of the plan. A picture of it is in `doc/vtc_core_layout.png`. Its own
configuration, `signoff/vtc_core.toml`, gave the results below in the same
CI run.

| Check | Result |
|---|---|
| DRC (the kit's KLayout deck) | zero errors |
| LVS (Magic and Netgen) | match, against `ip/vtc_core.sp` and its children |
| core_function (typ, slow_cold, fast_hot, extracted) | 18, 18 and 18 of 18 conversions (limit at least 18) |
| Planted layout fault (`tests/faults/mim_finger_open.patch`) | caught by LVS |
| Area (signoff's figure) | 1854 um2 |
| Verdict | SIGNOFF PASS |

The stress check in the same run read 1.481 V at most over every MOS at
fast_hot on the extracted core, under the 1.6 V limit.

### 2.1 Crossings

The trim was run at the crossing corners of `runs/crossings.toml` on the
schematic (run trim/r4_all). Every crossing met the trim rows, with the
thinnest margins at fast_hot_low (reach -45.9 ps) and slow_cold (largest
step 4.88 ps). The range ratio at one code on the extracted core read 2.058
(typ_wcs_high) and 2.039 (typ_bcs_low) in fixed-code runs (closure runs).
`make crossings` with the convert benches on the extracted core has not been
run yet (listed).

| Crossing | low_ps | high_ps | step_max_ps |
|---|---|---|---|
| slow_hot | -62.1 | 68.5 | 4.62 |
| fast_hot_low | -45.9 | 50.2 | 3.22 |
| typ_wcs_high | -63.5 | 69.0 | 4.40 |
| typ_bcs_low | -48.6 | 53.2 | 3.41 |
| fast_cold_low | -46.4 | 50.8 | 3.26 |

## 3. Ports

The top cell `lazyslope` (`ip/lazyslope.sp`) has the ports below. Every
static pin is driven by a source, and its complement is made inside the
block that uses it.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | 0.35 to 0.85 V (RANGE = 0) or 0.475 to 0.725 V (RANGE = 1), common mode 0.60 V |
| CLK | input | 400 MS/s sampling clock, 50% duty |
| IBIAS | input | 20 uA into the pin |
| RANGE | static | 0 for 1.0 Vpp (C2 = 50 fF), 1 for 0.5 Vpp (C2 = 50 fF fixed and 65.5 fF switched) |
| GAIN2..GAIN0 | static | coarse gain code; a larger code adds source current and lowers the gain |
| TRIM4..TRIM0 | static | delay trim of OUTP, offset binary: 10000 untrimmed, lower codes move OUTP earlier |
| OUTP, OUTN | output | rising edges at the conversion, falling in the track phase |

## 4. Use

The project needs these tools on the machine: the `signoff` command (the
project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed
off), ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3 with NumPy. These two commands do all the
set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | draws the core, then converts in both ranges at the typical corner and prints gain, THD, conversions and power |
| `make test` | the test command: pytest on the measurement code, then the stress check at fast_hot and `signoff run` on every configuration in `signoff/`, side by side, and the pending list |

The design-review runs are make targets outside CI, recorded in
`doc/design_review.rst`.

| Target | Run |
|---|---|
| `make layout` | draws the core into `build/layout/vtc_core.gds` |
| `make halving` | the THD records at half the CI step (1.25 ps) |
| `make coupling` | one half's edge against the other half's input |
| `make codes` | THD at every coarse gain code at typ |
| `make margin` | the latest output edge against the fall of PH2 at the three corners |
| `make crossings` | trim, start-up and convert benches at the crossing corners |
| `make timing` | CPU seconds of each bench at typ |

## 5. Bench run time

All of CI took 41 minutes on 8 cores and 245 CPU minutes (the `time` line
that `.ci/run` prints), over the 30 minutes aimed at and over the 200 CPU
minutes that keep a 2-core machine within 120 minutes (listed). A first run
of the same design, with four nine-level search slots in each convert bench,
had taken 221 CPU minutes, and its convert runs about 850 s each against
about 1100 s here, so the two runs are not comparable to the minute. The table below gives each bench's
seconds per run from the file times of its run folders in that run
(`tools/bench_times.py --run`). Every run is one ngspice thread, so these
seconds stand for its CPU seconds, less the contention of 8 runs at once.

| Bench | Runs | Mean seconds a run, by corner | Seconds in all |
|---|---|---|---|
| convert500_r1 | 1 | typ 645 | 645 |
| convert500_r2 | 1 | typ 636 | 636 |
| convert_r1 | 3 | fast_hot 1082, slow_cold 1113, typ 1116 | 3311 |
| convert_r2 | 3 | fast_hot 1070, slow_cold 1100, typ 1077 | 3247 |
| offset | 30 | typ 54 | 1633 |
| startup | 3 | fast_hot 130, slow_cold 126, typ 129 | 385 |
| trim_range | 3 | fast_hot 289, slow_cold 264, typ 286 | 839 |
| trim_search | 15 | fast_hot 268, slow_cold 237, typ 262 | 3833 |
| all | | | 14528 |

## 6. Open items

Every row missed on the extracted core is listed with its figure in
`signoff/pending`, which CI prints, and so is the CPU time of CI. The main one is the gain at typ and
fast_hot: the wiring of the source's drain and branch nets lowers the gain
by up to 30% at typ and fast_hot and by 10% at slow_cold, which the coarse
path cannot span at fast_hot. Removing that wiring from the extracted netlist
restores the schematic's gain, so its routing is the next layout change. The
Python model of errors and noise, the model fault and the datasheet are not
built yet.

## 7. Files

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block |
| `layout/` | the KLayout script that draws the half-channel core |
| `benches/` | ngspice decks and the Python command benches |
| `lazyslope/` | measurements, searches and the ngspice driver used by the benches |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `runs/` | the crossing configuration |
| `tools/` | the results table, the bench timer and the layout picture |
| `tests/` | pytest cases; `tests/cases/` holds inputs written by `make_cases.py`, `tests/faults/` the planted faults |
| `doc/` | the design review table, the failure notes and the layout picture |
