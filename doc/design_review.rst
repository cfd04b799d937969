=============================
lazyslope design review table
=============================

1. Findings on the plan
=======================

The plan was reviewed before design work began. Each finding below is stated
with its failing case, its severity and its fix, and names the bench, check or
run that covers it. A figure is given only where a run made it, and the run
is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A C2-bank switch on the Y plate opens part way up the ramp in the
       0.5 Vpp range, so the gain kinks from 640 to about 800 ps/V.
     - high
     - The switched 6 units connect to X through an NMOS gated by RANGE,
       and their inner plate is reset in PH1 (``ip/c2bank.sp``). Nothing
       switches Y.
     - thd_r2 and gain_r2 at every corner. The half-staircase gain
       comparison is not built yet (listed in ``signoff/pending``).
   * - R2
     - A model of alpha, Ceq, I(V) and kT/C alone misses the odd-order terms
       of the transistors by 10 to 30 dB.
     - high
     - The model is to compose block curves of S1, alpha(Vin), C(V) at X,
       I(V) and the sensing delay. The transistor floor is shown by halving
       the time step.
     - The model is not built yet (listed). Halving run: section 2, where
       range 2 moved 3.6 dB.
   * - R3
     - A coarse path of 4% steps cannot cover a 1.42 to 1 gain spread.
     - high
     - Ten fixed and seven switched source units of 5.6 uA each
       (``ip/csource.sp``): steps of 7.4% of the mid-code current, 26% on
       each side, with a long source (l = 1.5 um). The steps were widened
       from the planned 6% because the measured gain spread at gain code 100
       was 1.47 to 1 (232 to 341 ps/V, build/corners4 runs of convert_r1).
     - gain_r1 and gain_r2 at every corner, met in the sign-off run (313 to
       322 ps/V and 626 to 671 ps/V after the search; slow_cold uses code 111
       in both ranges).
   * - R4
     - Fine time steps make the whole run 57 to 86 minutes on 8 cores.
     - high
     - Searches change codes inside one transient (``lazyslope/search.py``),
       every bench but startup starts from the operating point, the step is
       5 ps with the halving run as its evidence, and the 500 MS/s rows run
       at typ only.
     - The bench timing table of the README; the CI run time.
   * - R5
     - A boosted gate near 2.1 V at fast_hot puts more than 1.6 V across a
       device that links it to a rail.
     - medium
     - Devices between boosted nodes and rails are protected, and the source
       is steered away from X about 60 ps after the crossing, which holds Y
       near 1.1 V at most.
     - The stress bench in CI (``benches/stress.py``, ``make stress``):
       ``|Vgs|``, ``|Vgd|`` and ``|Vds|`` of every MOS at fast_hot over a
       start-up and a sine record in each range, on the extracted core. The
       clean-clone CI run read 1.481 V at most.
       Gate-to-bulk is left out as the listed exception, which also covers
       the two bootstrap devices whose gate is the boosted gate node.
   * - R6
     - A trim code found in one range leaves about 5 ps in the other.
     - medium
     - trim_search runs the coarse search and then the trim search in each
       range, and reports the residual of larger magnitude.
     - offset_trimmed at every corner.
   * - R7
     - The offset budget used a 0.9 V/ns slope and minimum devices, about
       36 ps of 3 sigma.
     - medium
     - The sensing NMOS is 4 um by 0.5 um and the PMOS 4 um by 0.25 um
       (``ip/sense.sp``), and the source units have 20 um2 of gate in all.
     - offset_untrimmed (30 samples), both ranges. Missed in the sign-off
       run: mean -6.8 ps and 3 sigma 34.8 ps, so the low side reads
       -41.5 ps (listed).
   * - R8
     - A sine input moves a healthy bootstrap capacitor by 25 to 50 mV, so
       the settling figure reads about 24 against 10.
     - medium
     - DC input at 0.60 V, each capacitor read at a fixed instant near the
       end of its charging phase. A trace that never settles reads 25.
     - bootstrap_settle (3 to 4 cycles in the sign-off run);
       ``tests/test_measure.py``.
   * - R9
     - Shared bias lines let one half's kick move the other half's edge by
       about 0.8 ps.
     - medium
     - Four separate PMOS gate legs, each with its own decoupling
       (``ip/biasgen.sp``).
     - thd_r1 and thd_r2; the coupling run (``make coupling``), section 2,
       which still reads 0.95 ps.
   * - R10
     - A triode source over the step needs more than 1.47 V of source-gate
       voltage, and a low-overdrive source adds jitter.
     - medium
     - The source units run in saturation with about 0.45 V of overdrive up
       to the trip point, and the current is steered rather than switched.
     - model_sndr (stretch, not built yet); the I(V) block run of the model
       (not built yet).

2. Runs for the review
======================

The runs below are make targets outside CI. Each result names the run that
made it, and says whether the core was the schematic or the extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Run
     - Command
     - Result
   * - Time-step halving (R2, R4, S3)
     - ``make halving``
     - On the extracted core at typ, before the C2 section was set against
       the extraction (gain code 000 in both ranges), THD moved from
       -50.76 to -50.87 dB in range 1 (0.12 dB) and from -67.43 to
       -67.40 dB in range 2 (0.03 dB) when the record step went from 2.5 to
       1.25 ps. Each run took 778 s at 2.5 ps and about 1450 s at 1.25 ps.
       The first landing's 5 ps step had moved range 2 by 3.6 dB.
   * - Two-half coupling (R9, S5)
     - ``make coupling``
     - Unmet. The sweep now goes up and back down, which cancels the drift
       of the bias legs. On the first landing's circuit (schematic, 2.5 ps)
       the held half's edge moved by 0.53 ps (OUTN) and 0.34 ps (OUTP),
       against the plan's 0.1 ps. Scratch copies with one shared net cut at
       a time read 0.53 and 0.34 ps with separate bias generators and 0.08
       and 0.11 ps with a pulse generator for each half, the bench's floor
       (0.10 and 0.08 ps with every net cut). The path is the shared phase
       lines. The run on the present circuit has not been made.
   * - THD at every gain code (S7)
     - ``make codes``
     - Schematic, typ, 5 ps step, before the 8 fF C2 trim. Range 1 read
       -51.9, -52.7, -53.3, -60.0, -67.8, -76.6, -74.7 and -71.5 dB at codes
       000 to 111, and range 2 -55.7, -57.7, -59.4, -63.3, -62.9, -65.6,
       -74.0 and -72.8 dB. With every branch steered, THD follows the total
       current rather than which branch is off. Separate pulse generators,
       40 times the IBIAS decoupling, 20 times the VB decoupling and a 3 ns
       period each left code 000 or 011 within 4 dB, so they are ruled out.
   * - Latest edge (S6)
     - ``make margin``
     - Unmet. With gain code 000, trim 11111 and the most negative input,
       the extracted core read +55 ps (range 1) and -69 ps (range 2) at typ.
       The trim_range runs of the same cycles read -426 and -555 ps at
       slow_cold after the enable path was resized (the latest S edge on the
       core bench moved from 1.410 to 1.236 ns after CLK at slow_cold, PH2
       falling at 1.454 ns). The 8 um trim node reset made it -100.0 ps at
       typ in range 2 and -581.6 ps at slow_cold (runs trim2/margin_*). At
       the codes that the search picks the converter converts every cycle
       at every corner.
   * - Crossings
     - ``make crossings``
     - On the extracted core (runs crossings and trim2/cross) every
       crossing converted all 64 cycles and met THD (-48.3 dB at worst,
       fast_cold_low), start-up and the trim rows. The three 1.08 V
       crossings with bcs passives read 262.2 to 271.4 ps/V in range 1 and
       541.2 to 575.7 ps/V in range 2 at code 000, under the gain window
       with no code left (listed). The README's section 2.1 has the table.

3. Cases from a second reading of the plan
==========================================

Three cases were raised by a second reading of the plan, without
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - No.
     - Case
     - Outcome
   * - 1
     - The signoff corners pair large MIM with low supply and small MIM with
       high supply, so the trim step extremes (large MIM at 1.32 V, small MIM
       at 1.08 V) and fast and hot at 1.08 V are never simulated.
     - Still open, and listed in ``signoff/pending``. The case held: the
       crossing configuration ``runs/crossings.toml`` holds these corners,
       and ``make crossings`` ran trim_range and startup there. The largest
       trim step is 4.21 ps at 1.32 V with wcs caps and 5.07 ps slow and
       hot, and the reach is -44.2 and +48.1 ps at 1.08 V with bcs caps and
       -35.5 and +37.7 ps fast and hot at 1.08 V, short of 45 ps. Start-up
       settles within 4 cycles at every crossing.
   * - 2
     - A bootstrap capacitor that stops a threshold below VDD settles early
       and passes the start-up row.
     - Fixed. The startup bench also runs from the operating point and
       prints 25 for a capacitor whose settled mean differs from that run's
       by more than 3% (``benches/startup.py``, ``lazyslope/measure.py``).
   * - 3
     - "The larger" of two signed offsets is undefined, and a folded
       distribution hides a 3-sigma miss.
     - Fixed. Both benches keep the value of larger magnitude with its sign
       (``measure.larger``), tested with values of opposite sign in both
       orders.

4. Second review
================

The landed design was read again from its netlists, a typical waveform and
fixed-code records. Each finding below names the run or test that covers
it. Schematic figures come from runs before the core was drawn, and
extracted figures from runs on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - S fell over about 300 ps and drove the trim's pull-up directly, so
       the trim step followed the MOS corner (2.74 ps at fast_hot, 5.99 ps
       at slow_cold).
     - Two sharpening stages follow the sensing inverter (``ip/sense.sp``),
       so S falls in 45 to 75 ps. The trim current is steered (to VSS
       between conversions, into the trim node at the edge), each unit is
       two minimum MIMs in series at 180 uA, and the buffer's first stage
       trips a little above VDD/2 (``ip/trim.sp``, ``ip/outbuf.sp``). The
       step equation and the spread of each term stand beside the devices.
       On the extracted core the trim node reset is 8 um, so Y is low
       before a code changes, which brought the slow_cold step from 5.13 to
       4.82 ps (run trim2/fin_sc).
     - trim_low, trim_high and trim_step at the three corners and the five
       crossings (schematic, section 2).
   * - S2
     - high
     - offset_untrimmed read mean -6.8 ps and 3 sigma 34.8 ps.
     - Each source leg is 8 units of diode and 36 mirror fingers (was 2 and
       9), at the same densities, which halves both pairs' share of the
       current ratio (0.96% and 0.91% sigma to 0.48% and 0.45%). The mean
       has no systematic term: the nominal offset is -0.1 ps, and with 30
       samples its standard error is 2.1 ps. Runs with one mismatch group
       at a time put the sensing chain first (7.5 ps rms), ahead of the
       source path (4.1 ps).
     - offset_untrimmed, 30 samples (section 2).
   * - S3
     - high
     - Halving the 5 ps step moved range-2 THD by 3.6 dB. A fixed-code
       record (typ, range 2, gain code 100) read -55.6 dB at 5 ps, -59.8 dB
       at 2.5 ps and -60.0 dB at 1.25 ps. The 5 ps error (0.23 ps rms) sat
       in the fifth and seventh harmonics, the mark of edge times aliased
       on the step grid. trtol = 1 at 5 ps gave -57.1 dB, and cubic
       crossing interpolation moved THD by 0.1 dB, so neither fixes it.
     - THD records take a 2.5 ps step (``record_step``), at 1.5 times the
       CPU of 5 ps. The searches at zero input keep their own step.
     - ``make halving`` (records at 1.25 ps against CI's 2.5 ps), section 2.
   * - S4
     - high
     - CI took 46 minutes on 8 cores, about 285 CPU minutes, before the
       drawn core, the faults and the model. A later machine may have two
       cores, and CI must end within 120 minutes there.
     - The source legs settle in about 4 ns, so the command benches wait 4
       cycles (was 12) and the offset deck reads cycles 4 and 7 (was 8 and
       11; three seeded samples moved by under 0.03 ps). The trim search
       takes one cycle a trial and a 10 ps step (residuals moved by under
       0.02 ps). The convert search chooses its code from three-level slots
       and prints the gain of the nine-level staircase at that code, and the
       500 MS/s benches skip the range-ratio slot. trim_range keeps its
       12-cycle lead-in, since 4 cycles moved high_ps by 0.3 ps. The stress
       check and both configurations run side by side, and CI prints its own
       CPU time: 245 CPU minutes and 41 minutes on 8 cores with the
       drawn core (the first run with the drawn core, before the
       three-level slots, took 221 CPU minutes). The convert search
       slots, the lead-in of trim_range and the offset deck outside its
       read cycles now run at the step that truncation allows, with every
       printed figure moved by under 0.03 ps, 0.002 ps/V and 0.002 dB at
       the three corners (comparison runs citime/base, new4, new5 and
       corners), and the long benches start first. The clean-clone CI run
       of commit 37f9fbf took 193 CPU minutes and 32.7 minutes on 8 cores,
       and a second one with the same Newton iterations took 240 CPU
       minutes and 41.8 minutes, as the machine's speed moved, and a third
       (commit d787143) 223 CPU minutes and 37.0 minutes. Every search
       trial now takes two levels, at -45% and +45% of full scale, since the
       least-squares slope of three equally spaced levels is that of its two
       ends. That cut the trim search's Newton iterations by 15% with the
       same codes and residuals moved by under 0.07 ps (run lead/ts2, typ
       and slow_cold, 5 samples each), and moved convert_r1 at typ by
       0.02 ps/V and 0.004 dB (run lead/cv2). With the model's short entry
       and its fault, the clean-clone run of commit a91bac2 took 249.6 CPU
       minutes and 40.7 minutes. This stays listed.
     - CI's own time and the README's timing table.
   * - S5
     - medium
     - The coupling sweep read 0.95 ps. Part of it was a drift of the bias
       legs, still settling after the lead-in (0.056 ps a cycle), which the
       one-way sweep counted as coupling.
     - The sweep now goes up and back down and averages both visits of a
       level, which cancels a linear drift. Scratch copies of the converter
       with one shared net cut at a time (2.5 ps step, typ) read 0.53 and
       0.34 ps uncut, 0.53 and 0.34 ps with separate bias generators, and
       0.08 and 0.11 ps with a pulse generator for each half, the same as
       with every net cut (0.10 and 0.08 ps). The shared phase lines are the
       path. A phase driver for each half changes the pulse generator's
       ports and the offset budget, so it waits for its own review (listed).
     - ``make coupling``
   * - S6
     - medium
     - The latest output edge came about 220 ps before PH2 fell at typ,
       under the 250 ps of the timing budget, and the range-2 edge missed
       the 500 MS/s period.
     - The margin bench prints the time from the latest OUTP edge to the
       fall of PH2 with the trim at 11111, gain code 000 and the most
       negative input in each range. The local PH2 copy, the enable NAND's
       pull-down and the enable inverter were widened for the wiring of the
       drawn core, which moved the latest S edge of the core bench 174 ps
       earlier at slow_cold. The margin is still unmet (listed). A lower
       sensing threshold or less wiring on the source's drain would give
       more.
     - ``make margin`` (section 2); thd_500_r2.
   * - S7
     - high
     - THD followed the gain code, 14 to 20 dB worse whenever a branch was
       off.
     - An off branch's source node floated on the common drain and swung
       from 0.49 to 0.76 V with X. Every branch is now steered between X
       and its own dump, so every unit conducts at every code
       (``ip/csource.sp``). At code 011 in range 1 this moved THD from
       -52.5 to -60.7 dB. THD still follows the total current (section 2).
     - ``make codes``, section 2.
   * - S8
     - high
     - At slow_cold the search ended at code 111 and gain_r2 read 671.0
       against 672 ps/V, and the range ratio at one code was 2.13, not the
       1.98 read from gains at two codes.
     - convert prints the range ratio at the chosen code. The coarse path
       has 10.5 base units and three binary branches (10.5 to 17.5 units),
       so slow_cold needs code 110 and fast_hot code 001 on the schematic.
       The switched C2 section is 2 units and a 15.5 fF trim, set against
       the extraction. On the extracted core the ratio still spans 1.94 to
       2.08 over the corners (fixed-code runs), because the wiring of the
       source's drain and branch nets lowers the gain by up to 30% at typ
       and fast_hot and 10% at slow_cold. Removing that wiring from the
       extracted netlist restored 320 ps/V at typ. Probe runs put the loss
       on the drain's charge behind the ramp switch, whose resistance rises
       as X nears the crossing. A common-gate ramp PMOS met both gain rows
       at every corner but took the units out of saturation (R10) and the
       untrimmed offset to 46.6 ps, and a 6.25% lower leg current left typ
       between two codes. After these three attempts (``doc/failures.rst``)
       both stay listed.
     - gain_r1, gain_r2 and range_ratio of convert_r1 and convert_r2.
   * - S9
     - high
     - The command benches included ``ip/vtc_core.sp`` after the signoff
       netlist, and the stress check read ``ip/`` with its own header.
     - ``lazyslope/testbench.py`` includes a level above the listed cells
       only when the signoff netlist does not define it, and the stress
       check is a command bench (``stress``), run by ``signoff sim`` at
       fast_hot on the configuration's netlist. In a run with the drawn
       core, its ``run.sp`` defined no ``vtc_core`` and its
       ``cells.spice`` held the extracted one.
     - ``tests/test_decks.py``: no deck defines a subcircuit twice, and
       with a drawn core the deck and the stress check take the extracted
       ``vtc_core``.
   * - S10
     - high
     - A model fault in the charging path (a shorter source) is even order
       and mostly cancels in dt, and in a drawn block a patch of the
       schematic alone breaks LVS instead of moving the model.
     - ``tests/faults/c2_y_side.patch`` takes the C2 bank with X and Y
       swapped in ``ip/vtc_core.sp`` and the layout script alike, which puts
       the range switch on Y (R1). DRC stayed clean and LVS matched (run
       fault/c2y). At typ the switch keeps its gate drive, so convert_r2
       moved by 0.5 dB only (-55.85 against -55.39 dB, runs fault/c2y and
       fault/conv_r2_typ), while slow_cold fell to -43.96 dB. The bank no
       longer loads Y, so the range-1 gain rises by about 23% at typ. The
       fault is judged on the model's range-1 gain at code 000 from block
       runs alone (row model_gain_r1 of the project, 304 to 336 ps/V):
       320.0 ps/V clean and 392.7 ps/V with the patch, whose model THD also
       fell from -60.0 to -49.3 dB (runs lead/mb_clean and lead/mb_fault).
       With the final model the clean-clone CI run of commit a91bac2 read
       320.1 ps/V, and 392.5 ps/V with the fault, which it caught.
     - The fault's ``[[fault]]`` entry on model_gain_r1 (bench
       model_blocks).
   * - S11
     - high
     - The model bench repeats both transistor records in one thread, more
       than 30 minutes with a converged step.
     - The bench compares both ranges at gain code 000 with no search, and
       runs the two records beside the block runs, three ngspice runs at a
       time: 11.8 minutes of wall time and 33 CPU minutes (records 992 s,
       held runs 610 s, ramp runs 365 s, ``.noise`` 10 s; run model, 947,000
       Newton iterations). The model agrees within 3 dB in both ranges
       (-1.60 and -0.20 dB, run model2/final).
       With it CI would take about 300 CPU minutes, so it runs by
       ``make model`` and the model rows stay listed. CI runs the short
       entry (model_blocks, range 1, 552 CPU s) and its fault.
     - The README's timing table; ``make model``.

5. THD budget at typ
====================

The model bench (``make model``, run model2/final, extracted core, gain
code 000) gives the THD below with one term of the model made ideal at a
time. The model read -65.2 dB in range 1 and -55.8 dB in range 2, against
-63.6 and -55.6 dB on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term made ideal
     - Range 1
     - Range 2
   * - S1 sampling instant and on-resistance
     - -64.4 dB
     - -55.7 dB
   * - alpha(V)
     - -66.1 dB
     - -57.8 dB
   * - C(V) at X
     - -39.7 dB
     - -51.9 dB
   * - I(V) of the source
     - -30.4 dB
     - -33.9 dB
   * - Sensing chain
     - -30.4 dB
     - -44.7 dB

C(V), I(V) and the sensing chain's delay are read from the same ramp runs,
and their curvatures cancel in large part. Making one of them ideal alone
breaks that cancellation and makes THD worse, so only the S1 and alpha rows
rank causes. An ideal alpha gains 0.9 dB in range 1 and 2.0 dB in range 2,
and an ideal S1 changes neither range by more than 0.8 dB, so the THD that
is left comes from the ramp, the capacitance at X and the sensing chain
together. The coupling between the halves is not in the model (make
coupling reads about 0.5 ps, listed), and the time step is covered by the
halving run, which moved THD by 0.12 dB (section 2).

6. Third review
===============

The third review read the landed design after the core was drawn and the
model built, from its netlists, a clean-clone CI run and independent
records on the extracted core. The rows below hold what this release did
with each finding and the run that covers it. T3 to T6 and T9 are left for
later releases and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - The charging path moved the gain differently at each corner. Codes
       fitted G = Cs'/I - k with k near 200 ps/V on the extracted core, and
       the gain spread 1.54 to 1 against 1.29 to 1 for an ideal steered
       source, so gain_r1 and gain_r2 missed at fast_hot and at the 1.08 V
       crossings with bcs passives.
     - The path is a current-steering cell (``ip/csource.sp``): 18 units of
       3 um by 1.5 um at about 0.25 V of overdrive, a static cascode biased
       by VC, and a matched switch pair under it to X and to VSS, with each
       off branch taken to VSS through a cascode copy. VC comes from a leg
       of its own in each half, and the source legs take NMOS cascodes and
       a cascode copy over their diode, so the code-100 current holds
       within 1.3% over the corners (``ip/biasgen.sp``). The plan's
       cascodes switched at the gate between VC and VDD were tried first
       and pulled VC up by 0.3 V with their gate charge (failure notes,
       section 7), so the gates that switch are those of the pair, and they
       swing between the rails. The base is 11 units with steps of one.
     - gain_r1 and gain_r2 at the three corners (CI; the five crossings
       of ``make crossings`` were not run on this release, listed).
       ``make compare`` on the extracted core of 30ce8de read the real path
       at 0.998, 1.026 and 0.994 of an ideal source of the same code's
       current at typ, slow_cold and fast_hot (README, section 2.2), and on
       the schematic G times I stayed within 0.30% over codes 000, 011 and
       101 at typ (``make gains`` not run, listed). Old-path probe runs
       that hold VB and the off-branch nodes are in the failure notes,
       section 7.
   * - T2
     - high
     - offset_untrimmed was read at gain code 100 while the search picked
       000 at typ, where the ramp is slowest and the offset largest.
     - The offset deck reads each range at the code that the search picks
       at typ on the extracted core, and the code changes with RANGE
       (``benches/offset.sp``). Range 1 sits between 011 and 100 at typ
       (the search picked 011 in run conv3 and 100 in the CI run of
       214a3b9), so it is read at 011, the slower ramp, and range 2 at 100. Read at 010, the
       lowest code in use at any corner, the same samples gave -39.0 to
       41.4 ps in the clean-clone CI run of 503a286, which missed.
     - offset_untrimmed (30 samples at typ, CI).
   * - T3
     - medium
     - The latest output edge comes after PH2 falls, and no circuit
       guarantees an edge in every cycle.
     - Not built in this release. The exact ramp of T1 has no drain dump
       to lift X at its start, so the latest crossing at slow_cold comes
       closer to the fall of PH2 (failure notes, section 7). The forced
       edge, the over-range row and the margin at the searched code are
       still to come.
     - Listed (latest-edge, forced-edge).
   * - T4
     - medium
     - Cold start: the bias line takes about 100 cycles before the gain
       holds, and no bench shows it.
     - Not built in this release. The old XMC5 of biasgen, an off device on
       IBIAS, was removed, since the line already carries several pF of
       mirror gates.
     - Listed (startup-converter).
   * - T5
     - medium
     - Power sat 11% under its limit, with the pulse generator at 37%.
     - Not built in this release. The source legs were cut to six diode
       units and the VC legs to 5 uA, which keeps power_r1 and power_r2
       under 2.5 mW with the steering cell's larger current.
     - power_r1, power_r2 (CI); listed (power-aim).
   * - T6
     - high
     - CI needs about 196 minutes on a 2-core machine of the slower kind.
     - Not built in this release. The Newton iterations of CI are in the
       README's timing table.
     - Listed (ci-time).
   * - T7
     - low
     - The failure notes named a PH1B pull-up on S that no netlist holds,
       and the trim fault's comment called a met step missed.
     - The failure note says that the edge sharpener replaced that device,
       and the fault's comment says which row it is judged on.
     - Reading of ``doc/failures.rst`` and ``signoff/lazyslope.toml``.
   * - T8
     - medium
     - The typ range-1 record seemed to drift, with the mean of dt at
       -5.9 ps over the first 8 samples and -1.2 ps over the last 8, two
       cycles after the range ratio staircase.
     - The record now starts two cycles after the gain staircase, and the
       other range's staircase follows the record, with the sine stopped at
       a zero. On the schematic at typ THD went from -62.34 to -62.60 dB
       and bins 1 to 3 from -63.65 to -64.84 dBc (runs drift_before and
       drift_after). Most of the 8-sample means is the 193.75 MHz tone
       itself. With the tone fitted out each half drifts about 0.25 ps over
       the first 8 samples, which follows the change from staircase to
       sine, not the range switch.
     - thd_r1, thd_r2 and the printed low_bins_dbc (CI).
   * - T9
     - medium
     - Range-2 THD near -55 dB on an ideal steered source points to the
       sampling network.
     - Not in this release.
     - Listed (t9-sampling-floor).

7. Later findings
=================

The rows below hold faults found in the landed design after the third
review, each in at most 40 words.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - Range 2 lost conversions at ss, 1.08 V, -40 C, bcs: the ramp
       outlasted PH2.
     - Later PH2 end, faster sensing and output reset, 2 um Y reset
       (failure notes, section 8).
     - function_r2, crossing_margin rows (CI); ``make crossings``.
   * - L2
     - medium
     - The datasheet let a trim code be held over supply and temperature,
       claimed a spare gain code on each side everywhere, and gave a void
       range-2 THD figure.
     - Corrected from the project's own runs.
     - A reading of the datasheet and the README against ``make crossings``
       and ``make gains``.
