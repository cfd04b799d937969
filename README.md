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

The ramp source of each half is a current-steering cell. Its units run
under a static cascode, and a matched pair of switches sends the whole
current to X during the ramp and to VSS otherwise, so the units' drain
holds one voltage and the current that reaches X does not depend on X. The
gain is then the series capacitance over that current at every code and
corner.

```
                 CLK ─► pulsegen ─► PH1 PH1B PH2 PH2B ──────────┐ (both halves)
               IBIAS ─► biasgen  ─► VBP VCP VBN VCN VTP VTN     │
                                     │   │   │   │   │   │      │
 INP ─► vtc_core: S1 ─ C1 ─ S2 ─ c2bank ─ X ─ sense ─► trim ─► outbuf ─► OUTP
                                          │            (TRIM4..0)
                              csource (VBP, VCP, GAIN2..0)
 INN ─► vtc_core (VBN, VCN) ────────────────────────► trim ─► outbuf ─► OUTN
                                                      (held at 10000)
```

## 2. Results

The table below gives every row of the specification at each corner on the
extracted core, from the clean-clone CI run of commit fa4d1a7
(`signoff run signoff/lazyslope.toml`, 2026-12-23, 8 cores), followed by
the project's own rows of `signoff/lazyslope.toml`. It was printed by
`tools/results_table.py` from that run's `spec/values.csv` and
`report.json`. Gains are taken after the coarse search, and untrimmed
offsets at gain code 011 in range 1, whose typ gain lies between 011 and
100, and at 100 in range 2. The search picked 100, 101 and 010 in each range
at typ, slow_cold and fast_hot.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typ | at least 64 cycles | 64 |  |  | met |
| function | at least 64 cycles | 64 | 64 | 64 | met |
| thd_r1 | at most -45 dB | -62.248 | -57.659 | -65.917 | met |
| thd_r2 | at most -45 dB | -64.143 | -65.162 | -70.519 | met |
| gain_r1 | at least 304, at most 336 ps/V | 307.744 | 329.745 | 306.304 | met |
| gain_r2 | at least 608, at most 672 ps/V | 614.616 | 655.488 | 621.062 | met |
| offset_untrimmed | at least -40, at most 40 ps | -36.2 to 36.0 (mean and 3 sigma, 30 samples) |  |  | met |
| offset_trimmed | at least -4, at most 4 ps | -1.83 to 1.419 (5 samples) | 0.332 to 2.13 (5 samples) | -1.662 to 0.911 (5 samples) | met |
| trim_low | at most -45 ps | -56.066 | -68.963 | -52.032 | met |
| trim_high | at least 45 ps | 61.027 | 75.326 | 56.333 | met |
| trim_step | at most 5 ps | 3.911 | 4.77 | 3.592 | met |
| bootstrap_settle | at most 10 cycles | 3 | 4 | 3 | met |
| power_r1 | at most 2.5 mW | 2.4269 |  |  | met |
| power_r2 | at most 2.5 mW | 2.4475 |  |  | met |
| model_thd_r1 | at least -3, at most 3 dB | pending |  |  | pending |
| model_thd_r2 | at least -3, at most 3 dB | pending |  |  | pending |
| model_sndr | at least 40 dB | pending |  |  | stretch, pending |
| thd_500_r1 | at most -45 dB | -59.652 |  |  | stretch, met |
| thd_500_r2 | at most -45 dB | -40.461 |  |  | stretch, not met |
| function_r2 | at least 64 cycles | 64 | 64 | 64 | met |
| crossing_margin_r1 | at least 100 ps | 456.1 | 362 | 419.7 | met |
| crossing_margin_r2 | at least 100 ps | 311.7 | 262.6 | 260.3 | met |
| model_gain_r1 | at least 304, at most 336 ps/V | 326.152 |  |  | met |

The THD record is 64 coherent samples of 193.75 MHz at full scale. Rows
marked pending stand in `signoff/pending` with their figures. The model
rows are judged by `make model` outside CI (section 6), and the 500 MS/s
rows are stretch rows, run at typ only, of which thd_500_r2 is not met
(listed). function_r2 counts the
conversions of the range-2 record, and crossing_margin_r1 and
crossing_margin_r2 give the time from the latest fall of S in either half
to the fall of PH2, which stops the ramp, over the same record.

The schematic runs of earlier releases simulated the previous charging path
and were not repeated for the steering cell, so no schematic table is
given.

The drawn core's bounding box is 42.50 by 48.37 um (2056 um2), against the
40 by 40 um of the plan. A picture of it is in `doc/vtc_core_layout.png`. Its own
configuration, `signoff/vtc_core.toml`, gave the results below in the same
CI run.

| Check | Result |
|---|---|
| DRC (the kit's KLayout deck) | zero errors |
| LVS (Magic and Netgen) | match, against `ip/vtc_core.sp` and its children |
| core_function (typ, slow_cold, fast_hot, extracted, gain code 110) | 18, 18 and 18 of 18 conversions (limit at least 18) |
| Planted layout fault (`tests/faults/mim_finger_open.patch`) | caught by LVS |
| Area (signoff's figure) | 2027 um2 |
| Verdict | SIGNOFF PASS |

The stress check in the same run read 1.502 V at most over every MOS at
fast_hot on the extracted core (470 devices), under the 1.6 V limit.

### 2.1 Crossings

`make crossings` runs the trim range, start-up and both convert benches on
the extracted core at the seven crossing corners of `runs/crossings.toml`
(run on the circuits of commit fa4d1a7, 2026-12-23, like `make gains` and
`make power` below and in the datasheet):
the supply paired with the other passive corner, the ends of the
temperature range at one supply, and the passives set against the
transistors (ss, 1.08 V, -40 C with bcs passives, and ff, 1.32 V, 85 C with
wcs). The datasheet's section 5.3 gives every figure. Both ranges convert
64 of 64 full-scale samples at every crossing, and the THD, gain, trim
and crossing-margin rows hold there.

`make gains` gives the gain of a nine-level staircase at every code at
typ, slow_cold and fast_hot (datasheet, section 6). In range 1 every code
converts the whole range at the three corners. In range 2 codes 001 to 111
do, and code 000 loses output edges at all three, so at fast_hot, where
the search picks 010, the only converting code on the high-gain side is
001 (673.5 ps/V).

### 2.2 Charging path

`make compare` sets the extracted core's real charging path against an
ideal source of the same code's current, switched by the same enable, in a
9-level range-1 staircase at code 011. The run below was made on the
extracted core of commit 30ce8de, whose charging path is that of this
release (its bias legs were larger, and its sensing chain and the end of
PH2 differ). It was not repeated on this release.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Gain, real path | 326.65 ps/V | 371.04 ps/V | 285.42 ps/V |
| Gain, ideal source of the same current | 327.36 ps/V | 361.59 ps/V | 287.06 ps/V |
| Real over ideal (aim 0.95 to 1.05) | 0.998 | 1.026 | 0.994 |
| Code current | 73.0 uA | 74.6 uA | 73.1 uA |
| Common drain, peak-to-peak over a conversion (aim 20 mV at typ) | 11.5 mV | 17.7 mV | 13.7 mV |
| VB, peak-to-peak over a conversion (aim 1 mV) | 0.62 mV | 0.74 mV | 0.61 mV |

## 3. Ports

The top cell `lazyslope` (`ip/lazyslope.sp`) has the ports below. Every
static pin is driven by a source, and its complement is made inside the
block that uses it.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | 0.35 to 0.85 V (RANGE = 0) or 0.475 to 0.725 V (RANGE = 1), common mode 0.60 V |
| CLK | input | 400 MS/s sampling clock, 50% duty |
| IBIAS | input | 20 uA into the pin, which sits at 0.68 V at typ and 0.83 V at slow_cold |
| RANGE | static | 0 for 1.0 Vpp (C2 = 50 fF), 1 for 0.5 Vpp (C2 = 50 fF fixed and 79.2 fF switched) |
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
| `make model` | the model bench with its transistor records at typ (`runs/model.toml`) |
| `make gains` | the gain at every coarse code in both ranges at the three corners |
| `make compare` | the gain of the real charging path against an ideal source of the same code's current, at the three corners |
| `make thd500` | the 500 MS/s records at slow_cold and fast_hot |
| `make schematic` | the main benches on the schematic core at the three corners |
| `make power` | the supply current of each block and the phase timing at typ |
| `make results` | the README's results table and the datasheet's tables from a sign-off run |
| `make plots` | the datasheet's plots |
| `make timing` | CPU seconds of each bench at typ |

## 5. Bench run time

The clean-clone CI run of commit fa4d1a7 took 30.2 minutes on 8 cores and
185.4 CPU minutes (the `time` line that `.ci/run` prints), with nothing
else running. On 2 cores that is at least 93 minutes, and on a machine 1.7
times slower about 158, past the 120 that a CI run may take (listed). The
clean-clone CI run of 1644d34, whose benches were the same but for the
output buffer, took 442 CPU minutes on the machine of that session, so
the CPU minutes of one run move by more than 2 to 1 between machines.
`.ci/run` ends with the table below, printed by `tools/bench_times.py
--run` from the run folders of the sign-off runs, the stress check and the
planted faults. The seconds are each run folder's span, which on one
ngspice thread stand for its CPU seconds less the contention of 8 runs at
once, and the Newton iterations are those that ngspice logged, which do
not follow the machine. All of CI came to 4.91 million Newton iterations,
against the 3.0 million of the plan's budget (listed). The model bench
with its transistor records (`make model`, about 0.95 million iterations
on the previous charging path) is not in CI.

| Bench | Runs | Mean seconds a run, by corner | Seconds in all | Newton iterations in all |
|---|---|---|---|---|
| fault c2_y_side model_blocks | 1 | typ 327 | 327 | 245455 |
| fault trim_msb_half trim_range | 3 | fast_hot 177, slow_cold 178, typ 178 | 533 | 233024 |
| lazyslope convert500_r1 | 1 | typ 476 | 476 | 210772 |
| lazyslope convert500_r2 | 1 | typ 470 | 470 | 209405 |
| lazyslope convert_r1 | 3 | fast_hot 678, slow_cold 689, typ 672 | 2039 | 856292 |
| lazyslope convert_r2 | 3 | fast_hot 653, slow_cold 680, typ 680 | 2013 | 842272 |
| lazyslope model_blocks | 1 | typ 341 | 341 | 249661 |
| lazyslope offset | 30 | typ 34 | 1023 | 400088 |
| lazyslope startup | 3 | fast_hot 187, slow_cold 183, typ 181 | 550 | 222117 |
| lazyslope trim_range | 3 | fast_hot 193, slow_cold 173, typ 184 | 550 | 233067 |
| lazyslope trim_search | 15 | fast_hot 165, slow_cold 154, typ 161 | 2400 | 1025077 |
| stress stress | 1 | fast_hot 155 | 155 | 48265 |
| vtc_core core | 3 | fast_hot 78, slow_cold 94, typ 88 | 260 | 131188 |
| all | | | 11138 | 4906683 |

## 6. Open items

Every row missed on the extracted core is listed with its figure in
`signoff/pending`, which CI prints, and so is every part not built. Every
row of the specification is met at the three corners on the extracted core
except the model rows, which `make model` judges outside CI and which were
not rerun on the steering cell, and the stretch row thd_500_r2. At the
seven crossings every row holds but power, which the specification states
at typ. The range ratio, which spreads about 2% over the corners, is
listed, and so are the third review's findings on the output edge, the
start from zero, power and CI's size.

The datasheet is `doc/datasheet.rst`. Its tables and the results table
above are written by `make results` from one sign-off run, and its plots by
`make plots`.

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
