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

RESULTS_TABLE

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

BENCH_TIMES

## 6. Open items

The figures above come from transistor schematics with estimated wire
loads. The half-channel core is not drawn yet, and neither the Python model
of the converter's errors and noise nor the planted faults exist yet. The
crossing corners have a make target that has not been run. Each of these,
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
