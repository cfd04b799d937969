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
cores, two delay trims and two output buffers.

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

The table below gives every row of the specification, its limit and its
figure at each corner, from one `signoff run signoff/lazyslope.toml` on this
design (2026-12-20, 8 cores). Every figure comes from the transistor
schematics with estimated wire loads; no layout is extracted yet. The
table was printed by `tools/results_table.py` from that run's
`spec/values.csv` and `report.json`. Gains are taken after the coarse
search, and offsets at gain code 100 (untrimmed) or after the trim search.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typ | at least 64 cycles | 64 |  |  | met |
| function | at least 64 cycles | 64 | 64 | 64 | met |
| thd_r1 | at most -45 dB | -52.736 | -65.107 | -57.057 | met |
| thd_r2 | at most -45 dB | -53.977 | -53.642 | -63.638 | met |
| gain_r1 | at least 304, at most 336 ps/V | 321.903 | 313.094 | 318.39 | met |
| gain_r2 | at least 608, at most 672 ps/V | 636.131 | 670.987 | 625.727 | met |
| offset_untrimmed | at least -40, at most 40 ps | -41.5 to 28.0 (mean and 3 sigma, 30 samples) |  |  | pending |
| offset_trimmed | at least -4, at most 4 ps | -1.527 to 1.579 (5 samples) | -2.266 to 2.161 (5 samples) | -1.079 to 0.493 (5 samples) | met |
| trim_low | at most -45 ps | -48.529 | -68.539 | -37.837 | pending |
| trim_high | at least 45 ps | 53.212 | 76.699 | 40.645 | pending |
| trim_step | at most 5 ps | 3.986 | 5.989 | 2.741 | pending |
| bootstrap_settle | at most 10 cycles | 3 | 4 | 3 | met |
| power_r1 | at most 2.5 mW | 1.6277 |  |  | met |
| power_r2 | at most 2.5 mW | 1.6372 |  |  | met |
| model_thd_r1 | at least -3, at most 3 dB |  |  |  | pending |
| model_thd_r2 | at least -3, at most 3 dB |  |  |  | pending |
| model_sndr | at least 40 dB |  |  |  | stretch, not met |
| thd_500_r1 | at most -45 dB | -53.137 |  |  | stretch, met |
| thd_500_r2 | at most -45 dB |  |  |  | stretch, not met |

The THD record is 64 coherent samples of 193.75 MHz at full scale. The rows
marked pending are missed and stand in `signoff/pending` with their
figures, so the run ends SIGNOFF OPEN. The 500 MS/s
rows are stretch rows, run at typ only.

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
| RANGE | static | 0 for 1.0 Vpp (C2 = 50 fF), 1 for 0.5 Vpp (C2 = 200 fF) |
| GAIN2..GAIN0 | static | coarse gain code; a larger code adds source current and lowers the gain |
| TRIM4..TRIM0 | static | delay trim of OUTP, offset binary: 10000 untrimmed, lower codes move OUTP earlier |
| OUTP, OUTN | output | rising edges at the conversion, falling in the track phase |

## 4. Use

The project needs these tools on the machine: the `signoff` command (the
project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed
off), ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and
Python 3 with NumPy. These two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | converts in both ranges at the typical corner and prints gain, THD, conversions and power |
| `make test` | the test command: pytest on the measurement code, the stress check at fast_hot, then `signoff run` on every configuration in `signoff/`, and the pending list |

Other targets are `make halving` (time-step halving), `make coupling`
(coupling between the halves), `make crossings` (crossing corners) and
`make timing` (CPU seconds of each bench at typ).

## 5. Bench run time

Each bench was timed in the same run from the file times of its run
folders. Every run is one ngspice thread, so the wall-clock seconds below
stand for the CPU seconds of one run. The whole sign-off run took 41 minutes
on 8 cores and all of CI about 46 minutes, over the 30 minutes aimed at;
a second CI run that shared the machine with `make halving` took 55 minutes;
trim_search (15 runs) and offset (30 samples) take most of it.

| Bench | Runs in CI | Seconds per run at typ | Seconds per run, slow_cold / fast_hot |
|---|---|---|---|
| convert_r1 | 3 | 822 | 747 / 812 |
| convert_r2 | 3 | 809 | 761 / 806 |
| offset | 30 | 81 | not run |
| trim_search | 15 | 500 | 429 / 466 |
| trim_range | 3 | 293 | 258 / 281 |
| startup | 3 | 246 | 225 / 227 |
| convert500_r1 | 1 | 631 | not run |
| convert500_r2 | 1 | 169 (stopped at a missing edge) | not run |
| coupling | 0 (make coupling) | not timed | not run |

## 6. Open items

The figures above come from transistor schematics with estimated wire
loads. The half-channel core is not drawn yet, and neither the Python model
of the converter's errors and noise nor the planted faults exist yet. The
crossing corners have been run for trim_range and startup only, and the
trim misses its reach and step there as at the corners. Each of these,
and every row not met, is listed with its reason in `signoff/pending`,
which CI prints.

## 7. Files

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block |
| `benches/` | ngspice decks and the Python command benches |
| `lazyslope/` | measurements, searches and the ngspice driver used by the benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `runs/` | the crossing configuration |
| `tools/` | the stress check and the bench timer |
| `tests/` | pytest cases; `tests/cases/` holds inputs written by `make_cases.py` |
| `doc/` | the design review table and the failure notes |
