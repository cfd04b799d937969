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
     - A PMOS driven by PH1B pulls S up at the start of PH1.
   * - The same gain code measured 650.6 and 641.9 ps/V in two slots of one
       run.
     - The bias legs were still settling to their switching average after a
       3-cycle lead-in.
     - Every bench but startup waits 12 cycles after the operating point.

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

5. Rows still open
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Trim reach of -37.8 and +40.6 ps at fast_hot, and a 5.99 ps step at
       slow_cold, in the sign-off run.
     - The trim step still follows the MOS corner about 2.2 to 1, largely
       through the late trip of the first buffer stage at slow_cold.
     - Open, first attempt (listed in ``signoff/pending``).
   * - Untrimmed offset of -41.5 ps at mean minus 3 sigma (30 samples).
     - Not yet broken down by device. The minimum-size inverters that set the
       trim hold time are the first suspects.
     - Open, first attempt (listed in ``signoff/pending``).
   * - Range-2 THD moved 3.6 dB when the time step was halved at typ.
     - Edge times carry the 5 ps step's error, and the range-2 ramp is the
       slower one.
     - Open: the CI figure is the pessimistic one (listed in
       ``signoff/pending``).

