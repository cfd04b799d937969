===================
lazyslope datasheet
===================

1. Description
==============

lazyslope is a pseudo-differential, constant-slope voltage-to-time
converter (VTC) for IHP SG13G2, built from sg13_lv MOS and cap_cmim
capacitors. It is the front end of a time-domain ADC in the IF chain of a
radio receiver and converts at 400 MS/s. The differential input sets the
delay between the rising edges of the two outputs::

    dt = t(OUTN) - t(OUTP) = G (V(INP) - V(INN)) + offset
    G  = Cs / I,    Cs = C1 C2 / (C1 + C2)

Each half samples its input onto C1 through a bootstrapped switch S1. On
the opposite phase a second bootstrapped switch S2 shares that charge into
the C2 bank and node X, so X steps to a fraction alpha of the input, well
below the sensing threshold. A PMOS source then ramps X at a constant slope
until a skewed inverter trips. The step and the slope both scale with the
capacitance at X, so the gain is set by the series capacitance Cs and one
current. This is the shrink-sampling technique of *A 0.6 V 4 GS/s -56.4 dB
THD Voltage-to-Time Converter in 28 nm CMOS* (Chen, Boon and Liang, IEEE
Access), section II.B.

The C2 bank gives two input ranges (1.0 and 0.5 Vpp differential) with one
320 ps output span. A 3-bit coarse current code sets the gain, and a 5-bit
delay trim on the P half removes the time offset. The range, gain and trim
bits are static pins, and the IP holds no control logic.

2. Block diagram
================

The top cell holds one pulse generator and bias generator, shared by both
halves, two half-channel cores, two delay trims and two output buffers. The
N half carries a trim held at code 10000, so that both halves see equal
loads when untrimmed.

::

                 CLK --> pulsegen --> PH1 PH1B PH2 PH2B ----------+ (both halves)
               IBIAS --> biasgen  --> VBP VCP VBN VCN VTP VTN      |
                                       |   |   |   |   |   |      |
   INP --> vtc_core: S1 - C1 - S2 - c2bank - X - sense --> trim --> outbuf --> OUTP
                                            |            (TRIM4..0)
                                csource (VBP, VCP, GAIN2..0)
   INN --> vtc_core (VBN, VCN) --------------------------> trim --> outbuf --> OUTN
                                                         (held at 10000)

Each block is one SPICE subcircuit, listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Block
     - Netlist
     - Function
   * - pulsegen
     - ``ip/pulsegen.sp``
     - Non-overlapping phases PH1 (track and reset) and PH2 (convert) from
       the clock
   * - biasgen
     - ``ip/biasgen.sp``
     - Mirror of IBIAS into separate PMOS gate legs, each with its own
       decoupling: a source leg and a cascode-bias leg for each half, and a
       trim leg for each half
   * - vtc_core
     - ``ip/vtc_core.sp``
     - One half-channel with S1, C1, S2, the C2 bank, the reset switches,
       the ramp source (a current-steering cell with its coarse path), and
       the sensing inverter with two sharpening stages. This is the drawn
       block
   * - trim
     - ``ip/trim.sp``
     - 5-bit switched-MIM delay, current-starved from its own bias leg
   * - outbuf
     - ``ip/outbuf.sp``
     - Two-stage buffer skewed for a sharp rising edge into the TDC

The choices below follow from the design review, where each has its
failing case.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Choice
     - Reason
   * - The switched C2 section connects on the X side, and nothing
       switches Y (R1)
     - A switch on Y would open while Y follows X up the ramp and kink the
       range-2 gain within one record
   * - The source units feed a static cascode, and a matched switch pair
       under it steers the current to X or to VSS (T1)
     - A transmission gate and a dump held the units' drain at different
       voltages and split the current by X, which took about 200 ps/V off
       the gain and widened its spread over the corners beyond the coarse
       path's reach
   * - An off coarse branch goes to VSS through a copy of the cascode at
       the same current density (S7, T1)
     - An off branch left floating on the common drain swung with X and
       cost 14 to 20 dB of THD
   * - Two sharpening stages follow the sensing inverter, and the trim
       current is steered (S1)
     - A slow S edge made the trim step follow the MOS corner
   * - Each source and each trim has its own bias leg with its own
       decoupling (R9)
     - Shared bias lines let one half's kick move the other half's edge
   * - Devices between boosted nodes and rails are protected by cascodes
       (R5)
     - A boosted gate near 2.1 V at fast_hot would put more than 1.6 V
       across a device
   * - The source units run in saturation up to the trip point (R10)
     - A triode source over the step would need more than 1.47 V of
       source-gate voltage and would add jitter

3. Pins
=======

The top cell ``lazyslope`` (``ip/lazyslope.sp``) has the pins below. A
static pin is driven by a source, and its complement is made inside the
block that uses it.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - input
     - 0.35 to 0.85 V (RANGE = 0) or 0.475 to 0.725 V (RANGE = 1), common
       mode 0.60 V
   * - CLK
     - input
     - 400 MS/s sampling clock, 50% duty
   * - IBIAS
     - input
     - 20 uA into the pin, which sits at two NMOS gate-source voltages
       (0.68 V at typ, 0.83 V at slow_cold)
   * - RANGE
     - static
     - 0 selects 1.0 Vpp, 1 selects 0.5 Vpp (section 6)
   * - GAIN2..GAIN0
     - static
     - Coarse gain code. A larger code adds source current and lowers the
       gain (section 6)
   * - TRIM4..TRIM0
     - static
     - Delay trim of OUTP, offset binary. Code 10000 is untrimmed, and
       lower codes move OUTP earlier (section 7)
   * - OUTP, OUTN
     - output
     - Rise at the conversion, fall in the track phase

4. Operating conditions
=======================

The converter is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Sampling rate
     - 400 MS/s (500 MS/s as a stretch figure at typ)
   * - Bias current
     - 20 uA into IBIAS
   * - Input common mode
     - 0.60 V, from the driver
   * - Output load
     - Next stage of a ring-oscillator TDC, an sg13g2_dfrbp_1 clock pin and
       an sg13g2_inv_4 input with 15 fF of wire

Every figure is judged at the three corners below. The crossing corners of
``runs/crossings.toml`` (section 5.3) set the supply, the temperature and
the passives against the MOS corner in the other pairings, and are run
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Passives
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

5. Electrical characteristics
=============================

Each figure names its source. An extracted figure simulates the drawn
core as Magic extracts it, with wiring capacitance only, and the blocks
that are not drawn (pulsegen, biasgen, trim and outbuf) as schematics with
estimated wire loads. A schematic figure simulates every block from its
netlist with estimated wire loads. A model figure comes from the Python
model of errors and noise (section 10). Every testbench drives the inputs
and the clock through 50 ohm with 50 ps edges, takes IBIAS from a 20 uA
source and loads each output as in section 4.

The figures are measured as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Condition
   * - THD
     - 64 coherent samples of a full-scale 193.75 MHz sine (bin 31),
       harmonics 2 to 9 folded into the record's spectrum, after the
       coarse search
   * - Gain
     - Least-squares slope of a nine-level staircase across 90% of full
       scale, at the code that the coarse search chose
   * - Untrimmed offset
     - Zero input, trim 10000, at the gain code that the search picks at
       typ in each range (011 in range 1, the slower of the two codes that
       its search has picked at typ, and 100 in range 2), the value of
       larger magnitude of the two ranges, 30 mismatch samples at typ, 3
       sigma about the mean
   * - Trimmed offset
     - The coarse search and then the trim search at zero input in each
       range, the residual of larger magnitude, 5 mismatch samples a corner
   * - Trim reach and step
     - All 32 codes at zero input and gain code 100 in one run
   * - Bootstrap settling
     - Supply and every node from zero, DC input at 0.60 V. A capacitor has
       settled from the first cycle after which it stays within 1% of its
       mean over cycles 21 to 24, and 25 is printed when it never does
   * - Power
     - Mean VDD current over the THD record times VDD, which includes the
       testbench's IBIAS and the TDC load
   * - Crossing margin
     - Time from the latest fall of S in either half to the fall of PH2,
       which stops the ramp, over the THD record

5.1 At the sign-off corners
---------------------------

.. include:: tables/rows.rst

Gains are taken after the coarse search, and offsets at the codes in use
at typ (untrimmed) or after the trim search. The 500 MS/s rows are stretch
rows at typ, with a 242.19 MHz input. The last four rows are the project's
own: the conversions of the range-2 record, the crossing margin of each
range, and the gain of the model's block runs. A row marked pending has no figure yet or is
missed, and stands in the pending list (``signoff/pending``) with its
figure. The source column is read from each run folder's netlist, in which
vtc_core is the extraction. Note that signoff's own table
(``spec/table.md``) reads "on the schematic" for these rows, and its notes
list pulsegen, biasgen, trim and outbuf as simulated from their netlists.

5.2 Schematic and extracted
---------------------------

The schematic runs of the datasheet's earlier release simulated the
previous charging path (a transmission gate and a dump), and they were not
repeated for the steering cell of this release, so no schematic column is
given. The codes that the coarse search picks on the extracted core are
in the results table of the README.

5.3 Crossings
-------------

``make crossings`` runs trim_range, startup, convert_r1 and convert_r2 on
the extracted core at the seven crossing corners of ``runs/crossings.toml``
(run on the circuits of commit fa4d1a7, as are ``make gains`` and ``make
power`` in sections 6, 8 and 9):
slow_hot (ss, 1.08 V, 85 C, wcs), fast_cold_low (ff, 1.08 V, -40 C, bcs),
fast_hot_low (ff, 1.08 V, 85 C, bcs), typ_wcs_high (tt, 1.32 V, 27 C, wcs),
typ_bcs_low (tt, 1.08 V, 27 C, bcs), slow_cold_bcs (ss, 1.08 V, -40 C, bcs)
and fast_hot_wcs (ff, 1.32 V, 85 C, wcs). The last two set the passives
against the transistors.

.. include:: tables/crossings.rst

Both ranges convert 64 of 64 full-scale samples at every crossing, and
every THD, gain, trim and crossing-margin row holds there. The tightest
are gain_r1 at fast_hot_low, 307.6 ps/V against 304, and
crossing_margin_r2 at slow_cold_bcs, 109.4 ps against 100. At slow_hot,
where PH1 lasts 0.76 ns, the reset of Y leaves 0.2 ps of the last sample
in dt after a full-scale step (a scratch bench, failure notes, section 8),
so the search's two-level trials read the gain of the staircase. The power
rows are stated at typ; at 1.32 V the converter draws up to 3.2 mW.

6. Gain and range
=================

RANGE selects the C2 of the bank (``ip/c2bank.sp``), with C1 of four 25 fF
units in each half. The switched section connects to X through an NMOS
gated by RANGE, and its inner plate is reset in PH1, so nothing in the bank
switches Y.

.. list-table::
   :header-rows: 1
   :widths: 15 40 20 25

   * - RANGE
     - C2
     - Input span
     - Gain after coarse trim
   * - 0
     - 50 fF (two fixed units)
     - 1.0 Vpp
     - 320 ps/V within 5%
   * - 1
     - 129.2 fF (two fixed units, and two switched units with two 14.6 fF
       trim units)
     - 0.5 Vpp
     - 640 ps/V within 5%

The coarse code steers binary branches of source units onto the common
drain of the source (``ip/csource.sp``). The units run at about 0.25 V of
overdrive under a static cascode biased by VC, and a matched pair of
switches under the cascode sends the whole current to X during the ramp
and to VSS otherwise, so the units' drain holds one voltage in both states
and the current that reaches X does not depend on X. A branch that is off
goes to VSS through a copy of the cascode at the same current density,
so every unit conducts at every code and sees the same drain voltage. A
unit carries about 5.2 uA at typ.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - GAIN2..0
     - Source units on X
     - Gain
   * - 000
     - 11
     - highest
   * - code k
     - 11 + k
     - falls as k rises
   * - 111
     - 18
     - lowest

The gain times the current is constant from code to code, since nothing
in the path splits the current by X. The table below, from ``make gains``
(nine-level staircases across 90% of full scale at every code), gives the
gain at each code and corner. At one code the gain spreads 1.30 to 1 from
slow_cold to fast_hot (code 100 in range 1: 351.4 and 269.9 ps/V), and from
code 000 to code 111 it falls 1.61 to 1 (range 1, typ).

In range 1 every code converts the whole range at the three corners, and
each corner has converting codes on both sides of the code that the search
picks. In range 2 codes 001 to 111 convert the whole range at the three
corners, and code 000 loses output edges at all three: its ramp ends so
late that the trim node is reset before the output edge leaves the buffer
(failure notes, section 8). At fast_hot the search picks 010 in range 2,
and the only converting code on its high-gain side is 001, at 673.5 ps/V,
just above the 672 ps/V of the window. The search counts a code that
loses an edge as one of infinite gain and goes on to more current, so it
does not settle on code 000 in range 2.

.. include:: tables/gain_codes.rst

.. image:: gain_codes.png
   :alt: gain against coarse code at the three corners, both ranges

7. Delay trim
=============

The trim of each half is a binary bank of MIM units on the trim node,
charged by a current starved from its own bias leg (``ip/trim.sp``). Each
unit is two minimum MIMs in series. The step between adjacent codes is

::

    step = Cu Veff / I

where Cu is the unit (about 1.0 fF), Veff the level at which the buffer's
first stage decides (0.68 V at typ) and I the starved current (180 uA).
Code 10000 is untrimmed. Lower codes move OUTP earlier and raise dt, and
higher codes move it later. A trim code holds for one range, one gain
code, and the supply and temperature at which its search ran, because the
untrimmed offset depends on all of them. A code found at typ and held at
-40 C and 1.08 V leaves a residual offset beyond 4 ps, so the search is
repeated whenever the supply or the temperature moves.

.. include:: tables/trim_codes.rst

.. image:: trim_codes.png
   :alt: dt shift against trim code at the three corners

8. Timing
=========

One period is 2.5 ns. PH1 (track and reset) follows CLK low and PH2
(convert) follows CLK high, with a non-overlap gap on each side. PH2 ends
on a delayed copy of the clock (two short inverter stages and a pass gate
in the pulse generator), so that it falls about 330 ps after CLK falls at
typ, 500 ps at slow_cold and 240 ps at fast_hot, and PH1 follows it through
the non-overlap feedback. X is held at VSS in PH1 and floats only in the
gap, so the ramp starts with the charge sharing. The source's current goes
back to VSS as soon as the sensing chain trips, one stage ahead of the end
of the ramp, so the cascode never loses its drain.

The timing table below was made by ``make power`` and ``make
power-corners`` on the extracted core, at the codes that the coarse search
of convert_r1 picks at each corner.

.. include:: tables/timing.rst

The planned column holds the times of the timing plan at typ and its
limits over the corners. PH2 and PH1 come later than the plan, by the
delayed end of PH2. The fall of S, which the sensing chain gives when X
crosses its threshold, comes at least 260 ps before PH2 falls in both
ranges at the sign-off corners and at least 109 ps at the crossings
(range 2 at slow_cold_bcs; rows crossing_margin_r1 and crossing_margin_r2,
sections 5.1 and 5.3). The output edge follows S through the delay trim
and the output buffer, 360 to 450 ps later over the three corners, so the
latest output edge of the power bench's range-1 record comes 87 ps before
PH2 falls at typ, 57 ps before it at fast_hot and 85 ps after it at
slow_cold, short of the plan's 250 ps (listed). An output edge after PH2
has fallen still counts as a conversion: the ramp has crossed before the
source turned off, the trim and the buffer finish the edge before PH1 rises
and resets them, and a conversion asks only that each output rises once
and falls again within its period.

The smallest output pulse is 324 ps, at fast_hot, against the plan's
300 ps, and at slow_cold the output falls 139 ps before the period ends.
The S1 gate falls slower than planned at every corner (listed). The
settling of the charge sharing is not measured by this testbench. The
latest edge at the extremes of code and input (gain code 000, trim 11111,
most negative input) is measured by ``make margin``, which was not run on
this release (listed).

9. Power
========

The rows power_r1 and power_r2 (section 5.1) hold the total. The split
below was made by ``make power`` at typ, at the gain code that the search
of convert_r1 picks there.

.. include:: tables/power.rst

The pulse generator takes the largest share, 0.83 mW against the 0.5 mW of
the plan's budget, and the total misses the plan's 2.0 mW aim (listed). The
two cores take 0.93 mW against 0.85 mW, the trims 0.44 mW against 0.42 mW
and the buffers 0.07 mW against 0.06 mW, and the bias generator stays
within its 0.15 mW. The trims carry their starved current for the whole
period, steered to VSS between conversions, so that the starver never
leaves saturation. The bench's part is the 20 uA of IBIAS, drawn from VDD
by the testbench, and the TDC load cells. The power rows are stated at
typ; at 1.32 V the converter draws more (section 5.3).

10. Model
=========

The model (``lazyslope/model.py``) composes each half from block curves
taken at the corner of the run. These are the held step alpha(Vin) Vin
with the input-dependent turn-off of S1, the capacitance at X against its
voltage, the ramp current against V_X with its channel-length modulation,
and the delay of the sensing chain against the slope at the crossing. The two
halves are composed with their own curves, and dt is taken as their
difference. kT/C on C1, the reset noise on X and Y and a jitter estimate
from .noise go into the SNDR, never into the THD. ngspice has no periodic
noise analysis and its devices are silent in transient, so every figure
that holds noise is an estimate.

The model bench (``model``, run by ``make model`` from
``runs/model.toml``) runs the block runs, the model and the transistor
records at gain code 011 in each range, and prints the figures below. It
was not run on the steering cell of this release, so its figures are
pending. The
rows model_thd_r1 and model_thd_r2 hold the model's THD to within 3 dB of
the transistors at typ, and model_sndr is a stretch row. The bench takes
about 33 CPU minutes, so it runs outside CI for now and its rows stand in
the pending list. CI runs the short entry ``model_blocks``, the block runs
and the model of range 1 without the records, whose gain at code 011 the
row model_gain_r1 holds to the specification's window. The model's planted
fault (the C2 bank with X and Y swapped) is judged on that row.

.. include:: tables/model.rst

11. Layout
==========

The half-channel core is drawn by a KLayout script (``layout/vtc_core.py``)
from the kit's PCells. The MIM capacitors form one array above the device
rows, and the source units and their coarse branches share one diffusion
in one row, beside the static cascode, the matched steering pair and its
drive. Its
bounding box is 42.50 by 48.37 um (2056 um2, as ``make layout`` prints it),
against a budget of 40 by 40 um (listed). The drawn core is extracted with
capacitance only and goes back into every bench of the converter.

.. include:: tables/core.rst

.. image:: vtc_core_layout.png
   :alt: drawn half-channel core

12. Open items
==============

Every row missed on the extracted core and every part not built stands in
the pending list with its figure, and CI prints it. In this release these
are the range ratio, the model bench's
rows (run outside CI, not repeated on the steering cell), the latest
output edge against the plan's 250 ps, the forced edge for a sample beyond
the ramp's reach (without which range 2 at code 000 loses edges), the start
from zero supply, the power aim, the S1 gate edge, the core area and CI's
size. The failures met on the way are recorded in the failure notes, and
the findings of the three reviews and later ones in the design review
table.
