==================
lazyslope failures
==================

Each design failure met on the way is kept here with its cause and its fix.
Block benches named here were scratch decks, not kept in the project.

1. Charging path and sensing
============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Source units gave 87 uA at gain code 100 against 104 uA planned.
     - The enable and branch switches in the supply path dropped 40 mV, and
       the bias diode had no such drop.
     - The bias leg diode sits behind a replica of the branch switch.
   * - The ramp started with a 0.2 V jump when the source was enabled.
     - With the enable switch between the source drain and X, the drain
       charged to VDD between ramps and dumped into X.
     - The switch was moved to the supply side (next row).
   * - X fell by 0.08 V during the first 150 ps of the ramp.
     - With the enable switch on the supply side the units turned on at each
       ramp, and part of their channel charge (about 20 um2 of gate) came out
       of X.
     - The units run all the time and their current is steered between X
       and a dump path (``ip/csource.sp``).
   * - X was still at 0.1 V at the end of PH1.
     - The X reset switch (0.5 um) was too weak for 250 fF.
     - 2 um for X and 1 um for Y.
   * - The crossing at the sensing inverter came at X of about 0.71 V
       although its DC trip point was 0.49 V.
     - A 2 um by 1 um NMOS and a 2 um by 0.5 um PMOS slew the output too
       slowly on a 0.7 V/ns ramp, which squeezed the source's headroom.
     - 4 um by 0.5 um NMOS and 4 um by 0.25 um PMOS, which cross near 0.62 V
       at every corner.
   * - The source currents and bias legs were off by the finger count.
     - The kit's w is the total width of all ng fingers, and the first
       sizes took it per finger.
     - Every ng device was resized with w as the total.
   * - Gain code 100 gave 245 ps/V at typ against 320 ps/V, and code 000 was
       needed.
     - The series capacitance is lowered by the parasitics of A and Y and by
       the charge that S2 takes from C1.
     - The source unit current was cut from 6.25 to 5 uA.
   * - At gain code 100 the range-2 gain was 2.4 times the range-1 gain,
       so range 2 sat two codes above range 1.
     - The parasitics of A and Y and the charge that S2 draws act like about
       77 fF to ground beside C1, which favours the larger C2.
     - The switched section of the C2 bank was cut from 6 to 4 units.
   * - The gain at gain code 100 was 249, 301 and 377 ps/V at fast_hot, typ
       and slow_cold, beyond the reach of the coarse trim.
     - The NMOS mirror legs in the bias generator ran at 0.18 V of drain
       voltage at slow_cold (triode) and 0.54 V at fast_hot, against 0.36 V
       on the input diode.
     - Every mirror NMOS is 4 um long, and the coarse path has 10 base units
       and steps of 7.4% of the mid-code current (plus 26% and minus 26%).
   * - The ramp ran at 0.41 V/ns and the output rose after PH2 had fallen.
     - Cp had grown to about 170 fF with a 6 um2 sensing gate and a 50 fF MIM
       on X.
     - The MIM Cp was removed and the sensing inverter went back to the
       offset budget's 2 um2 and 1 um2.
   * - At slow_cold the outputs fell only at the end of the period.
     - The weak sensing PMOS pulled S up slowly after the X reset, and the
       trim reset follows S.
     - A PMOS driven by PH1B pulled S up at the start of PH1 for one
       release. The edge sharpener in ``ip/sense.sp`` then took its place,
       because its second stage restores S as soon as X is reset, and the
       PH1B device was removed.
   * - The same gain code measured 650.6 and 641.9 ps/V in two slots of one
       run.
     - The bias legs were still settling to their switching average after a
       3-cycle lead-in.
     - Every bench but startup waits 12 cycles after the operating point,
       and later the legs were made faster (next rows).
   * - The 4-unit switched C2 section gave a range ratio 8% high at every
       corner.
     - The 1.98 read at typ came from gains at two different searched codes,
       while the ratio at one code was 2.13.
     - A smaller section with a trim unit, and convert prints the ratio at
       one code.
   * - Turning an off branch off at its gate still gave -52.8 dB at code
       011 (range 1, typ).
     - The floating branch node was only part of THD's dependence on the
       code, and the rest follows the total current.
     - Steering every branch removed the floating part (about 8 dB). The
       rest is open (``make codes``).
   * - A quarter-unit base put typ halfway between two codes, at -5.6% and
       +4.8%.
     - The base had been sized from slot runs made with another base.
     - A half-unit base, derived again from runs at one base, checked by
       the three corner converts.
   * - The schematic's range ratio fell about 3% from 1.2 to 1.32 V.
     - Not found. A three times wider range switch moved only the range-1
       gain. On the extracted core the ratio moved 0.3% over the same
       supplies.
     - Open (listed with the range ratio).
   * - Every bench waited 12 cycles after the operating point, a third of
       the trim search's run.
     - The source legs had a time constant of about 22 ns (1 pF on about
       45 uS).
     - Each leg is 8 diode units at 45 uA with 0.5 pF, about 4 ns. Two
       slots at one code agreed within 0.12% after a 3-cycle lead-in, so
       the benches wait 4 cycles.
   * - Bias legs four times larger left the untrimmed 3 sigma at 35 ps.
     - Runs with one mismatch group at a time put the sensing chain first
       (7.5 ps rms), ahead of the source path (4.1 ps).
     - The sensing chain is the next to resize. The row is met (-37.2 to
       32.8 ps on the schematic).
   * - Second attempt at the extracted gain. A common-gate PMOS alone in
       the ramp path, with the coarse path re-centred (8 1/3 base units of
       0.88 um), met gain_r1 and gain_r2 at the three corners (324.3 and
       646.9 ps/V at typ, 327.6 and 649.7 at slow_cold, 320.6 and 647.2 at
       fast_hot, runs gain/conv2_*), but offset_untrimmed read -40.0 to
       46.6 ps at typ (run pre/offset).
     - The PMOS holds the source's drain at its own Vsg, 0.79 to 0.82 V at
       slow_cold, so the units see 0.26 to 0.29 V and leave saturation
       (design review R10). Their current then follows the PMOS's
       threshold mismatch. Probe runs put the loss of the original path on
       the drain's charge behind the transmission gate, whose resistance
       rises as X nears the crossing, so X's slope falls during the ramp.
     - Not kept. Keeping the cascode needs units with less overdrive, which
       changes the source row and its matching.
   * - Third attempt. The source's bias leg diode 1/15 wider (6.25% less
       current in every unit) gave 344.4 ps/V at code 000 and 295.2 ps/V at
       code 001 at typ in range 1, both outside the window (run
       pre/conv).
     - On the extracted core the gain falls by 14 to 16% from code 000 to
       001 at typ, more than the 10% window, because the drain's charge
       loss grows with the current. Range 2 at typ sits at 669.1 ps/V, 0.4%
       under its limit at code 000, so no shift of the current serves both
       typ and fast_hot.
     - Not kept. The gain rows stay listed after three attempts.

2. Sampling switches
====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bootstrap capacitor gave only 0.75 V of gate drive at typ.
     - About 40 fF of gate load against a 100 fF capacitor.
     - 200 fF bootstrap capacitor.
   * - The top plate bled into VDD at turn-on.
     - The charger opened only after the gate rose, while the top plate had
       already risen above VDD.
     - A series device gated by ON opens the charge path at the ON edge.
   * - Stress check at fast_hot: 1.63 V on the charger and the gate pull-up
       of the first switch design.
     - The top plate reaches VDD plus the input while the gate is still low.
     - A start pulse pulls the pull-up's gate low for one inverter delay,
       so the gate rises before the bottom plate is lifted. The stress check
       then read 1.56 V at most.
   * - S2 took about 18 fC from the floating C1 at the largest input.
     - The gate and the bottom plate of the bootstrap were charged from the
       input side.
     - The gate is precharged from VDD through the discharge cascode, and the
       bottom plate is lifted only after the start pulse (12 fC).

3. Phases, trim and buffer
==========================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - PH1 fell 161 ps after the clock and the gaps were 290 ps at typ.
     - A cross-coupled NOR pair with a pass-gate phase splitter, whose
       stacked PMOS output also drove the splitter.
     - One NAND or NOR for each phase line, fed back from the loaded lines
       through one inverter each (``ip/pulsegen.sp``).
   * - Non-overlap gaps of 54 to 77 ps, then 135 to 149 ps.
     - Feedback straight from the outputs, then through two inverters.
     - One inverter in each feedback path, sized to centre the gaps.
   * - The trim node never reset in its bench.
     - A weak bench driver could not pull S back up within the reset window.
     - A stronger driver in the block bench.
   * - Trim delay of 580 ps with only 100 uA of starved current.
     - With the gating switch on the supply side the starving PMOS source
       swung each cycle and kicked VT by 60 to 100 mV.
     - Starving PMOS source fixed at VDD and a local decap on VT.
   * - Trim step 6.3 ps at slow_cold and 1.6 ps at fast_hot.
     - The starving PMOS sits in triode while idle, and 40 to 55 fC of its
       channel charge was dumped onto the trim node when the switch closed,
       more than the ramp charge of the whole bank.
     - The trim node reset is released about 150 ps after S falls, so the
       charge drains to VSS first. The step then spans 3.0 to 6.2 ps over the
       corners (block bench).
   * - With S sharpened to a 45 to 75 ps fall, the trim step still spread
       from 2.2 to 5.0 ps over the corners (block bench).
     - The buffer's NMOS-skewed first stage tripped near the NMOS threshold,
       high at ss together with the wcs MIM, and at slow_cold the starver
       left saturation with 0.23 V of headroom.
     - The buffer's first stage has a strong PMOS and trips a little above
       VDD/2, and the trim leg diode is 4 um by 1 um for less overdrive.
   * - With a sharp S the trim node jumped to 0.2 V within 18 ps at
       fast_hot, and the 150 ps reset hold no longer absorbed it.
     - The idle starver sat in triode and released 40 to 60 fC when it
       turned on.
     - The starved current is steered, to VSS between conversions and into
       the trim node at the edge, so the starver never leaves saturation
       and the hold chain is gone.
   * - The MSB step came out 25% above the others in trim_range.
     - The bench changed the code while the trim node was still high, so a
       newly opened unit's plate was pushed below ground at reset.
     - The code changes after the trim node has reset, and the bank
       switches are minimum width. The MSB step is now 3 to 6% above the
       mean.
   * - Plate-reset switches, one a bit, made the steps alternate between
       4.8 and 9.1 ps.
     - Each switch added the same junction to every bit, whatever its
       weight, which broke the binary ratio.
     - The plate-reset switches were dropped.
   * - Steering 250 uA in each trim raised the typ power from 1.63 to
       2.24 mW (scratch run).
     - The current flows all period in both trims, and one minimum MIM a
       unit needs about 250 uA for a 4 ps step.
     - Each unit is two minimum MIMs in series, run at 180 uA (2.05 mW in
       the same scratch run).
   * - On the extracted core the largest trim step at slow_cold read
       5.13 ps, the MSB step 11% above the mean of 4.60 ps (clean-clone run
       of commit ebced50).
     - trim_range changes the code about 90 ps after S rises, and the 3 um
       trim node reset had only brought Y down to 0.36 V by then. The units
       that open at 01111 to 10000 had never been switched, so their plates
       were pushed below ground at the next reset and loaded Y more.
     - The reset is 8 um in two fingers, which holds Y near 0.1 V at the
       code change. The step read 4.82 ps at slow_cold (run trim2/fin_sc),
       and the output edges moved 19 to 27 ps later.
   * - A plate reset in every trim unit removed the MSB excess but cut every
       step by 18%, and the reach at fast_hot_low fell to -37.6 and 41.2 ps
       (scratch runs trim2/v2_sc and v2_fhl).
     - Each reset switch adds its junction to its unit.
     - Not kept. A 12 um reset (4.81 ps) was no better than 8 um, and a
       buffer first stage at half size gave 5.03 ps.

4. Testbenches
==============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first THD record spanned 638 ps, twice the output span.
     - The sine source took the peak-to-peak differential span as the
       amplitude of each input.
     - The stimulus takes the differential peak amplitude, half of it on
       each input.
   * - The trim search ran every code to 11111 and left about 100 ps.
     - The staircase of the gain search held its last level (45% of full
       scale) through the trim trials, which need zero input.
     - The stimulus returns to zero input after each gain search.
   * - One mismatch sample at slow_cold stopped at the operating point
       (gmin and source stepping both failed).
     - The bottom plates of the trim and C2 banks float when their switches
       are open, so the operating point had no DC path for them.
     - A 1 Tohm shunt on every node (``rshunt`` in the sign-off options and
       the stress check).
   * - At 500 MS/s the range-2 record stopped at a cycle with no output edge.
     - At the smallest input the range-2 edge comes after the 2 ns period
       ends, as the ramp and the trim hold take about 1.9 ns.
     - Open (the stretch row is listed in ``signoff/pending``).
   * - Halving the 5 ps step moved range-2 THD by 3.6 dB.
     - Output edges landed on the 5 ps step grid, an error of 0.23 ps rms
       that fell in the fifth and seventh harmonics. A tighter truncation
       tolerance (trtol = 1) and cubic crossing interpolation each moved
       THD by under 1.5 dB.
     - THD records run at a 2.5 ps step, which moved THD by 0.2 dB against
       1.25 ps (fixed-code record, range 2, typ).
   * - The coupling sweep read 0.95 ps, and 0.57 ps with every net between
       the halves cut in a scratch copy.
     - The bias legs were still settling after the lead-in, and the
       one-way sweep read their drift (0.056 ps a cycle) as coupling.
     - The sweep goes up and back down and averages both visits of a level.
       The copy with every net cut then read 0.10 ps.
   * - With the drawn core in the benches, bootstrap_settle gave no value at
       any corner (clean-clone CI run of commit ebced50).
     - The start-up bench saved the bootstrap plates by their schematic
       names (``xs1.cbt``), and the flat extraction names them ``xs1_cbt``.
     - The bench takes the names of the simulated netlist, tested in
       ``tests/test_decks.py``. It then read 3, 4 and 3 cycles.
   * - Running the convert search slots at a free step and the record in a
       second transient moved gain by 0.135% and THD by 0.56 dB at typ
       (scratch run citime/new1).
     - A slow drift over the record depends on the lead-in's history and
       leaks into the harmonic bins.
     - Not kept. The search slots run at a free step inside the one
       transient (``nostepsizelimit`` between trials), which moved the
       printed figures by under 0.002 ps/V and 0.002 dB.
   * - Staircases at 10 ps moved the gain by 0.7%, and at 5 ps with reltol
       1e-3 by 0.32%. A record stepped freely outside part of each cycle
       read -48.5 dB against -62.6 dB (scratch runs citime/t1 and win1).
     - Output edges need the record step wherever they can fall.
     - Not kept. The gain slot, the range-ratio slot and the record keep
       2.5 ps.
   * - A record stepped freely over each track phase, from 0.62 to 0.92 of
       the period, read -50.8 dB against -62.2 dB (convert_r1, typ, run
       lead/rec1). Free from 0.62 to 0.80 of the period it read -62.17 dB,
       but saved only 6% of the Newton iterations (run lead/rec2).
     - The held value is set in the 0.2 ns before the sampling edge, and
       the bounded part of each cycle is where the iterations go.
     - Not kept.
   * - Free steps in the trim search's gain slots saved 1.5% of its Newton
       iterations (run lead/ts_free), 4.7% with the two-level trials on
       fa4d1a7's circuits (scratch runs, five mismatch samples at typ), where
       they also moved the pick from code 011 to 100 in four samples of
       range 1 and three of range 2; free steps in both start-up runs
       saved 12% but moved a bootstrap reading by 1.6 mV at fast_hot (run
       lead/su_free).
     - Truncation already sets the step in both.
     - Not kept. The search trials take two levels instead (section 4 of
       the design review table, S4).
   * - The trim search at reltol 1e-3, or split into two transients, moved
       the residuals by 0.2 to 0.3 ps, and the offset deck at a 10 ps step
       by up to 0.22 ps (scratch runs citime/new1, new3, var).
     - Truncation already sets the trim search's step (6.6 ps on average),
       so only the tolerances are left to loosen.
     - Not kept. The offset deck and trim_range keep their step over the
       read cycles only.

5. Layout
=========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS refused the schematics of the core.
     - The estimated wire loads (``cparasitic``) count as ideal elements,
       which cannot be drawn.
     - The drawn blocks lost their wire loads, since the extraction
       replaces them.
   * - DRC NBL.a flagged every n-well tap.
     - A 0.78 um ntap1 draws too narrow a buried n-layer.
     - 1 um ntap1 taps, inside a widened Metal1 rail.
   * - DRC pSD.b flagged neighbouring PMOS devices.
     - Each PCell's p+ implant left a 0.29 um gap against a 0.31 um rule.
     - One p+ implant is drawn over each PMOS group.
   * - DRC NBL.b flagged taps of two rows facing each other.
     - The taps of the upper row sat 0.74 um from those of the lower row.
     - The source-unit row has no taps, and its well joins the next row's.
   * - A reordered layout shorted the enable net to X, after an earlier
       version had passed LVS.
     - The script's net-spacing check did not report shapes that overlap.
     - Overlapping shapes of two nets now stop the script too.
   * - TopMetal1 came within 0.6 um of the MIM plates (MIM.e).
     - A 2.6 um gap between the MIM rows was too tight for the TopMetal1
       bridges.
     - A 2.9 um gap.
   * - The 2.26 um C2 trim unit failed the TopMetal1 minimum width (TM1.a).
     - Its PCell draws a top plate narrower than 1.64 um.
     - The top-plate finger covers the whole plate.
   * - The first extracted core converted 6 of 18 levels at slow_cold, with
       S up to 0.45 ns later than on the schematic.
     - About 13 fF of wiring on each minimum-size enable net (enb, en,
       ph2l), 15 fF on S and 21 fF on X.
     - The X devices, the enable gates and the sensing chain sit in one
       cluster, so their nets cross 4 lanes instead of 10. The worst
       slow_cold edge moved from 1.60 to 1.405 ns (18 of 18 conversions).

   * - Turning a switched C2 unit into a dummy inside the Y sheet would have
       left a 25 fF capacitor from Y to VSS and an extra device in LVS.
     - The Y sheet is drawn as one rectangle over the whole C2 block.
     - The sheet has a notch under any dummy inside the block, which puts
       that dummy's bottom plate on VSS.
   * - Widening the enable gates with more fingers made Metal3 lanes clash
       (S with ph2l, the sensing node with X).
     - Wider devices shift every pin to their right.
     - Each widened device is one taller finger, up to the height of the
       steering switch, so no pin moves.
   * - The extracted core's range-1 gain at typ, code 010, read 213 ps/V
       against 326 on the schematic, and fast_hot read alike.
     - The wiring of the source's drain and branch nets, with their mutual
       coupling, is the cause: with it removed from the extracted netlist
       the gain read 320 ps/V. With every other group of wiring removed and
       the source's kept, it read 226 ps/V at code 100, against 304 ps/V
       with the source's removed too.
     - Open. Spacing the branch lanes and widening the enable path
       recovered 247 ps/V (first attempt). The next two are in section 1.

6. Model
========

The runs below are under build/model of the model's development, at typ on
the extracted core. Runs 2 to 5 and 7 re-processed saved waves with the
bench's own functions.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every block run was wrong in the first run: A rose to 1.19 V in PH2
       and the ``.noise`` deck aborted (run1).
     - The probe ports of the block copy were named yp and yn, the names of
       the TDC load's outputs in the harness, and the noise source had no
       AC value.
     - Probe ports carry their own prefix, and the source takes ``ac 1``.
   * - A forced ramp on X gave the sensing chain a delay that rose with
       slope (264 to 442 ps from 0.22 to 0.52 V/ns), and the model read
       -31.0 dB in range 1 (run3).
     - The first stage already trips at 0.41 V at DC, so a ramp forced past
       it does not load X as the source does.
     - The chain's delay is read in operation from the source-on staircase,
       against a reference level of 0.40 V just under that trip point.
   * - The held run kept about 15% of the previous X (model -41.7 dB in
       range 1, run4).
     - With the source off, the source's drain kept the last X.
     - X is clamped to 0.56 V at the end of each PH2 of the held run.
   * - The chain taken against slope gave a DNL of 8.6 LSB and -36.7 dB
       (run5).
     - The curve was ill-conditioned at the largest inputs.
     - The chain is taken against the time from release to the reference
       level.
   * - Edge times of the transistor record drifted 3 ps over the first 16
       samples, and a rising staircase gave the halves 1 ps of different
       curvature (run6, model -42.5 and -46.9 dB).
     - The bias legs were still settling after a 6-cycle lead-in, and each
       level of a rising staircase followed a lower one.
     - A 24-cycle lead-in at free steps before the record, and staircases
       that go out from the middle, alternating above and below.
   * - The held run's levels were out of time order, so the Ceq test
       cycles were not at their intended inputs (run7, -48.2 and
       -53.1 dB).
     - The levels were listed by value, not by time.
     - Levels in time order (final run: -60.0 and -54.2 dB against
       -63.6 and -55.6 dB on the transistors).
   * - Cubic interpolation of the block curves read -58.6 dB in range 1
       (run8).
     - Not found.
     - Not kept.
   * - The model read -60.0 dB in range 1 against -63.6 dB on the
       transistors (+3.6 dB), with HD4 and HD5 of dt at -72.6 and -67.9 dB
       against -91.8 and -95.2 dB (run model).
     - Each staircase level above the middle followed a level one step
       short of its mirror image, and the held run remembers about 0.3% of
       the previous input, so the held curve had a step between its halves
       that a record never sees. The model's ramp time also left out the
       tail of the charge sharing (0.5 to 1.9 mV at Vref), and the chain's
       delay was joined by straight lines.
     - The memory term of each staircase is fitted and removed, the ramp
       time starts from the held value plus the sharing tail, and the
       chain is a cubic spline: -65.2 dB against -63.6 dB (-1.6 dB) and
       -55.8 against -55.6 dB in range 2 (run model2/final).
   * - The model's planted fault, the C2 section on its Y side, moved
       range-2 THD at typ by 0.5 dB only (runs fault/c2y and
       fault/conv_r2_typ).
     - At typ the range switch keeps its gate drive as Y rises. It opens
       only at slow_cold, where THD falls to -44.0 dB.
     - The fault is judged on the model's range-1 gain, which the
       swapped bank raises by about 23% at typ (design review, S10).

7. Steering cell
================

The rows below come from scratch decks of the core bench (one half, a
9-level staircase in each range, gain read from the fall of S) on the
schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The transmission-gate path lost a gain term that did not shrink with
       the current: k = 96.5 ps/V at typ on the schematic of the previous
       release (codes 000 and 001 gave 414.1 and 369.7 ps/V, runs k_base).
     - VB held by 100 pF gave k = 100.6 ps/V (runs k_vb), and the off-branch
       nodes held by 100 pF left both gains unchanged (runs k_branch), so
       neither carries k. The common drain cannot be held without removing
       the source itself: 100 pF on it gave 54 ps/V, a resistive ramp
       (runs k_drain). The term is in the ramp path, between the drain and
       X.
     - The path became a steering cell with a static cascode (next rows).
       Codes 000 and 100 then read 403.5 and 309.5 ps/V at typ, G I of
       5245 and 5262 (ps/V times units), so k is gone.
   * - Steering cascodes switched at the gate between VC and VDD, as first
       planned, pulled VC from 0.32 to 0.62 V within 22 cycles, and the
       units fell into triode.
     - Each turn-on pours the gate charge into VC, 29.5 fC for a 20 um by
       0.3 um cascode, two edges a cycle, about 24 uA against a 30 uA leg.
       A leg that takes it needs a diode at high overdrive, whose
       time constant on 2.6 pF came to about 40 ns.
     - The cascode's gate is static on VC, and a matched pair of switches
       under it steers the current to X or to VSS with rail-to-rail gates.
   * - With the switch pair driven by ENB and its inverse, the common drain
       jumped 42 mV and VB 2.7 mV at every crossing.
     - At the stop XMSX opened before XMSD closed, so the cascode lost its
       drain.
     - XMSX takes ENB through two stages, and S turns XMSD on through a
       NAND one stage earlier, so both switches overlap at each change.
       The drain then moves 9 mV and VB 0.1 mV at typ.
   * - VC sat at 0.40 V at typ instead of 0.24 V.
     - The VC legs' mirror fingers were 1 um long against the 4 um input
       diode, and gave 5 uA at typ and 2.6 uA at slow_cold instead of 10 uA.
     - 4 um fingers, as in every other leg.
   * - At one code the gain spread 1.47 to 1 (364.7 ps/V at slow_cold,
       247.6 ps/V at fast_hot), beyond the coarse path's reach with a code
       to spare.
     - The source current itself rose 9% from slow_cold to fast_hot: the
       NMOS mirror legs sit at VB (0.45 to 0.79 V) against 0.26 to 0.39 V
       on the input diode.
     - The source legs take an NMOS cascode biased by a second diode on the
       input, and the leg diode sits under a copy of the steering cascode.
       The code-100 current then reads 77.0, 76.5 and 77.5 uA at typ,
       slow_cold and fast_hot (DC runs of biasgen), and the gain spread
       falls to 1.31 to 1. The base was cut to 11 units with 1-unit steps,
       a reach of 1.42 to 1 between codes 001 and 110.

   * - On the extracted core the operating point of the core bench failed at
       slow_cold (timestep too small after gmin and source stepping).
     - Not found. The schematic converged, and so did the extraction
       without its wiring capacitance only after the shunt was lowered.
     - The shunt on every node went from 1 Tohm to 1 Gohm. The core's gains
       at typ read the same with either (295.9 and 559.7 ps/V).
   * - core_function read 4 of 18 at slow_cold on the first drawing of the
       steering cell: S fell up to 67 ps after PH2 in range 2.
     - The exact current leaves X at its true step. The previous path's
       drain dump gave X about 75 mV more at the start (0.236 against
       0.161 V at 0.5 ns in the lowest range-2 cycle), which was worth about
       280 ps at slow_cold.
     - Kept: the sense chain's second and third stages at twice their width
       (+47 ps) and a 4 um X reset, and the core bench reads at code 110,
       the code that the search picks at slow_cold (+35 ps left there in
       range 2). Tried and not kept: a weaker sensing PMOS (+32 ps, but a DC
       trip point of 0.30 V at fast_hot, too close to the largest step), a
       turn-on dummy three times as wide as a pedestal (its junctions on X
       cost as much as it gave, and the gains fell 6%), and the end of PH2
       on a delayed clock. With 136 ps of delay the clean-clone CI run of
       30ce8de counted no conversion at slow_cold, because the outputs fell
       at the very end of the shorter period that PH1 was left, and
       trim_step rose to 5.13 ps there.
   * - A 4.5 um trim unit broke rule M5.b in the MIM array.
     - The larger plate left Metal5 notches against the C2 sheet.
     - Two 3.07 um trim units, one in the place of the dummy that sat
       inside the C2 block.
   * - convert_r2 stopped at slow_cold in its first search trial, with no
       output edge at code 100 (run conv1 and the CI run of 30ce8de).
     - At code 100 the range-2 ramp at slow_cold does not reach the
       sensing threshold within PH2 at the lowest level of the trial.
     - A trial without an edge counts as too slow, so the search goes on to
       more current (``lazyslope/search.py``).
   * - power_r2 read 2.496 mW at typ against 2.5 (run conv2).
     - The steering cell's larger current, its VC legs and the wider sense
       stages.
     - Source leg diodes of six units instead of eight and VC legs of 5 uA:
       2.419 and 2.430 mW (run conv3).

8. End of the ramp
==================

The rows below come from scratch runs of the core bench on the extracted
core (one half, nine-level staircases at a fixed gain code), from block
runs of the pulse generator and the sensing chain, and from the runs
named in a row.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Range 2 lost output edges at ss, 1.08 V, -40 C with bcs passives,
       where the search picks code 010. S fell up to 240 ps after PH2
       fell, 151 ps after it in the core bench.
     - The fall of PH2 stops the source. The sensing chain brought S down
       with X at 0.68 V on the ramp at slow_cold, 0.26 V above its DC trip
       point, and the reset from PH1 to the falling output took 750 ps, so
       PH2 could not simply run longer.
     - The sensing inverter keeps its gate areas at 0.25 um of length, the
       output pull-down is 1 um (the output falls 460 ps after PH1 rises
       at slow_cold), and PH2 ends on a delayed clock, 300 ps later at
       slow_cold. S then falls 178 ps before PH2 at that crossing in the
       core bench, and 112 ps before it in the whole converter (make
       crossings).
   * - In the crossing run of the previous circuits (crossings_base), the
       range-2 search at slow_cold_bcs found no edge at codes 010 and 011
       and ended at code 100 with 558 ps/V.
     - Each search trial paused at 0.8 of the period, before the latest
       output edges at slow corners (0.83 to 0.87 of the period).
     - Trials pause at 0.96 of the period, after the latest edge and after
       the trim node has reset.
   * - trim_step at slow_cold read 5.13 ps against 5 in the clean-clone CI
       run of 214a3b9, where the previous release read 4.82 ps.
     - trim_range changed its bits at 0.84 of the period, and at slow_cold
       S rose at 0.83 of the period on the extracted core, so the trim node
       was still high and a newly opened unit kept its plate below ground.
     - Each bit changes at the clock edge that starts its cycle. The step
       reads 4.81 ps at slow_cold (scratch run).
   * - With a 2 um output pull-down, which made the reset at slow_cold
       390 ps, the smallest output pulse at fast_hot read 298.8 ps against
       the plan's 300 ps, where the previous circuits read 313.4 ps (power
       bench at code 010).
     - The output fell 176 ps after PH1 rose at fast_hot, while the latest
       edge came only 123 ps before PH1 rose.
     - A 1 um pull-down: 325.1 ps at fast_hot, and at slow_cold the output
       still falls 139 ps before the period ends (scratch power runs).
   * - A delay chain of three 0.5 um stages ended PH2 at 2.22 ns at
       slow_cold, and the outputs fell after the period had ended.
     - Long-channel stages at slow_cold.
     - Two short stages, 300 ps at slow_cold.
   * - The first gate for the late end of PH2 raised PH2B 42 to 63 ps
       before PH2 fell and took 55 uW more at typ (block runs).
     - The stacked PMOS that ends PH2 was slower than the stacked NMOS that
       ends PH2B, and the new gates added about 70 fF of switched load.
     - The untimed fall of PH2 and rise of PH2B are driven at half
       strength. They now come within 10 ps of each other, and the pulse
       generator takes 12 uW more than before.
   * - A sensing PMOS of 3 um by 0.33 um, tried for less crowbar current
       while X waits at its final level, slowed the reset by 90 ps at
       slow_cold.
     - Its pull-up on sx is about half as strong as 4 um by 0.25 um.
     - Not kept.
   * - convert_r2 at typ passed the stop of its last search trial in the
       clean-clone CI run of 214a3b9, and the rest of its transient ran at free steps.
     - ngspice did not trigger ``stop when time = 3.95e-08``.
     - The driver checks every pause against its stop, and a missed stop
       now fails the run (``lazyslope/ngspice.py``).
   * - Range 2 at code 000 loses output edges at typ, slow_cold and
       fast_hot (make gains), and in the core bench at fast_hot_wcs and
       typ_wcs_high, although S falls 17 to 163 ps before PH2 at the fast
       corners.
     - The trim and the buffer take about 250 ps after S in that core
       bench (360 to 450 ps at the searched codes in the whole converter),
       and the trim node is reset soon after PH1 rises, 64 ps after PH2
       falls at fast_hot. The late clock follows the MOS corner and adds only
       140 ps there.
     - Open (the forced edge is not built). The search does not settle on
       code 000 in range 2, and the gain-code table names the codes that
       lose edges.
   * - gain_r2 at the slow_hot crossing read 605.3 ps/V against 608 at
       code 110 (make crossings on b7639d0). The circuits before the late
       end of PH2 picked 101 there and read 652.8 ps/V (scratch run).
     - A sample read dt 6 ps beyond its settled value after a full-scale
       step at slow_hot (scratch bench on the extracted core, code 110),
       so the two-level trials, which step across full scale, read high.
       PH1 lasts only 0.76 ns there, and the 1 um Y reset left about
       2.6 mV of the last sample on Y when PH1 fell, which C2 carried to X
       as 1.6 mV at the start of the ramp. The bias lines and the held
       value on C1 did not move with the last sample. An earlier reading
       of model_blocks had placed the memory in the ramp or the sensing
       inverter; it lies in the reset of Y.
     - XMRY at 2 um: 0.2 ps after a full-scale step at slow_hot and
       -0.4 ps at slow_cold (same bench). make crossings on fa4d1a7: range
       2 picks 101 at slow_hot and reads 646.9 ps/V, and every row of the
       crossing run but the typ-only power rows holds at the seven
       crossings. X and Y start about 7 mV lower (schematic, slow_hot),
       from the larger kick of PH1's fall.

9. Rows still open
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The range ratio at one code spans 1.986 to 2.032 on the extracted
       core (clean-clone CI run of fa4d1a7).
     - Not found. The spread over the corners is larger than a C2 trim can
       centre within 1%.
     - Open (listed).
