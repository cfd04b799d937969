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
extracted core, from the clean-clone CI run of commit a91bac2
(`signoff run signoff/lazyslope.toml`, 2026-12-21, 8 cores). It was printed by
`tools/results_table.py` from that run's `spec/values.csv` and
`report.json`. Gains are taken after the coarse search, and offsets at gain
code 100 (untrimmed) or after the trim search.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typ | at least 64 cycles | 64 |  |  | met |
| function | at least 64 cycles | 64 | 64 | 64 | met |
| thd_r1 | at most -45 dB | -62.207 | -58.862 | -52.575 | met |
| thd_r2 | at most -45 dB | -55.384 | -65.338 | -59.235 | met |
| gain_r1 | at least 304, at most 336 ps/V | 321.129 | 312.657 | 301.479 | pending |
| gain_r2 | at least 608, at most 672 ps/V | 669.227 | 652.185 | 593.873 | pending |
| offset_untrimmed | at least -40, at most 40 ps | -30.1 to 38.3 (mean and 3 sigma, 30 samples) |  |  | met |
| offset_trimmed | at least -4, at most 4 ps | -1.562 to 1.268 (5 samples) | -2.065 to 1.373 (5 samples) | -1.595 to 1.246 (5 samples) | met |
| trim_low | at most -45 ps | -55.586 | -68.397 | -51.858 | met |
| trim_high | at least 45 ps | 60.576 | 75.014 | 56.099 | met |
| trim_step | at most 5 ps | 3.872 | 4.822 | 3.589 | met |
| bootstrap_settle | at most 10 cycles | 3 | 4 | 3 | met |
| power_r1 | at most 2.5 mW | 2.2349 |  |  | met |
| power_r2 | at most 2.5 mW | 2.254 |  |  | met |
| model_thd_r1 | at least -3, at most 3 dB | pending |  |  | pending |
| model_thd_r2 | at least -3, at most 3 dB | pending |  |  | pending |
| model_sndr | at least 40 dB | pending |  |  | stretch, pending |
| thd_500_r1 | at most -45 dB | -60.612 |  |  | stretch, met |
| thd_500_r2 | at most -45 dB | -55.881 |  |  | stretch, met |

The THD record is 64 coherent samples of 193.75 MHz at full scale. Rows
marked pending are missed and stand in `signoff/pending` with their figures.
The 500 MS/s rows are stretch rows, run at typ only. thd_500_r1 read
-61.7 dB in the run of commit ebced50, -51.8 dB in the runs of 37f9fbf and
d787143 and -60.6 dB here, with the same gain code. Its record took 135,000
Newton iterations in those two runs and 211,000 here, as many as range 2's,
so the -51.8 dB runs look under-resolved, but the cause has not been
isolated. The model rows are judged by `make model` outside CI (section 6).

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
fast_hot on the extracted core (418 devices), under the 1.6 V limit.

### 2.1 Crossings

The crossing corners of `runs/crossings.toml` pair the supply with the
other passive corner. Every bench below ran on the extracted core. The trim
figures come from the runs trim2/cross and the convert and start-up figures
from `make crossings` (run crossings), both on the design of this release.
Every crossing converted all 64 cycles and met THD, start-up and the trim
rows. The three 1.08 V crossings with bcs passives read gains under the
window at code 000, the lowest current, so the coarse path has no reach
there (listed with the gain rows). convert_r1 at typ_bcs_low printed a
range ratio of 0.99 while convert_r2 read 2.04 at the same code, which is
not explained yet (listed).

| Crossing | gain_r1 (code) | gain_r2 (code) | THD r1 / r2 | low / high / step | settle |
|---|---|---|---|---|---|
| slow_hot | 328.2 ps/V (010) | 611.6 ps/V (011) | -67.9 / -66.3 dB | -62.6 / 68.6 / 4.39 ps | 4 cycles |
| fast_cold_low | 271.4 ps/V (000) | 560.2 ps/V (000) | -48.3 / -55.9 dB | -46.8 / 51.2 / 3.28 ps | 3 cycles |
| fast_hot_low | 264.5 ps/V (000) | 541.2 ps/V (000) | -66.3 / -62.4 dB | -46.3 / 50.6 / 3.24 ps | 3 cycles |
| typ_wcs_high | 324.6 ps/V (001) | 656.6 ps/V (001) | -52.9 / -60.1 dB | -63.9 / 69.3 / 4.42 ps | 3 cycles |
| typ_bcs_low | 262.2 ps/V (000) | 575.7 ps/V (000) | -49.5 / -65.3 dB | -48.9 / 53.5 / 3.41 ps | 3 cycles |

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

All of CI took 40.7 minutes on 8 cores and 249.6 CPU minutes (the `time`
line that `.ci/run` prints, clean-clone run of commit a91bac2). The
clean-clone runs of 37f9fbf, 24a5703 and d787143, without the model's short
entry and its fault, took 193, 240 and 223 CPU minutes with the same 4.17
million Newton iterations in their benches, so the machine's speed moves by
about 25% from run to run. CI is over the 200 CPU minutes that keep a
2-core machine within 120 minutes (listed). Every search trial takes two
staircase levels, which cut the trim search's Newton iterations by 15%. The
model bench with its transistor records (`make model`, 947,000 Newton
iterations, 33 CPU minutes) is not in CI. The table below gives each
bench's seconds per run from the file times of its run folders in that run
(`tools/bench_times.py --run`), and the Newton iterations from the ngspice
logs. Every run is one ngspice thread, so these seconds stand for its CPU
seconds, less the contention of 8 runs at once. About 90% of each run goes
to the transistor model's evaluations.

| Bench | Runs | Mean seconds a run, by corner | Seconds in all | Newton iterations in all |
|---|---|---|---|---|
| convert500_r1 | 1 | typ 702 | 702 | 211215 |
| convert500_r2 | 1 | typ 686 | 686 | 210384 |
| convert_r1 | 3 | fast_hot 873, slow_cold 912, typ 866 | 2651 | 853463 |
| convert_r2 | 3 | fast_hot 875, slow_cold 875, typ 880 | 2631 | 848439 |
| model_blocks | 1 | typ 506 | 506 | 239663 |
| offset | 30 | typ 46 | 1373 | 410482 |
| startup | 3 | fast_hot 274, slow_cold 264, typ 273 | 811 | 218611 |
| trim_range | 3 | fast_hot 276, slow_cold 244, typ 280 | 801 | 239616 |
| trim_search | 15 | fast_hot 225, slow_cold 197, typ 210 | 3161 | 1021333 |
| fault c2_y_side (model_blocks) | 1 | typ 415 | 415 | 238373 |
| fault trim_msb_half (trim_range) | 3 | fast_hot 234, slow_cold 214, typ 228 | 676 | 238868 |
| stress (beside the configurations) | 1 | fast_hot 204 | 204 | 47578 |
| all | | | 14617 | |

## 6. Open items

Every row missed on the extracted core is listed with its figure in
`signoff/pending`, which CI prints, and so is the CPU time of CI. The main
one is the gain at fast_hot and at the 1.08 V crossings with bcs passives.
The charge of the source's drain wiring behind the ramp switch lowers the
gain by up to 30% and widens its spread over the corners beyond the reach
of the coarse path. Three attempts are recorded in `doc/failures.rst`. A
common-gate PMOS in the ramp path met both gain rows at every corner, but
it took the source units out of saturation and the untrimmed offset to
46.6 ps, so it was not kept. The model bench (`make model`) agrees with
the transistors within 3 dB in both ranges (-1.6 and -0.2 dB at typ), but it
runs outside CI, because with it CI would take about 300 CPU minutes.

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
