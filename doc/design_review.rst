Design review
=============

The plan of the regulator was read before any circuit was drawn, by readers who had only the requirements and the plan. They worked concrete cases through it by hand from the kit's model cards and the published reference paper, and reported only faults that they could show with a failing case. A second reading of the plan, also by hand, added case S1. No circuit was simulated in either reading. The table keeps each case, its severity (blocker, major or minor), the fix in the plan or the reason for none, and the bench or run that covers it. A run named here as not yet run has no result behind it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A stack of three or four hv diodes at 10 nA to 50 nA sits at 1.0 V to 2.0 V, above the amplifier's input range at 1.8 V, ss, -20 C, so nothing regulates at low supply.
     - blocker
     - Two diodes, or vref from the lower part of a taller stack, with vref between 0.45 V and 0.55 V at every corner.
     - ``make refcore-sweep`` (nine process and temperature points); amplifier tail Vsd at 1.8 V, ss, -20 C in ``benches/loop_block.py``.
   * - R2
     - With M1 and M4 at zero Vgs the body term is convex in the source-bulk voltage, so each diode drifts by about +0.49 mV/K, +22 % at 85 C against a 1 % share.
     - blocker
     - A gate drive on M1 whose slope cancels the body and ratio terms, drift within ±0.9 % at tt, ss and ff.
     - ``make refcore-sweep``.
   * - R3
     - Barrier lowering in M1 and M4 moves vref by about 6 % from 1.8 V to 3.3 V, and a 60 dB amplifier adds up to 0.3 %.
     - blocker
     - Cascodes or long channels on M1 and M4 (0.25 mV/V at vref), amplifier gain of at least 72 dB, tester point at 2.5 V.
     - ``make refcore-sweep`` line column; regulation bench at 1.8 V and 3.3 V.
   * - R4
     - At slow_cold M1's drain capacitance couples vin into a node of 2 GOhm to 2.7 GOhm, so vin reaches vout at -35 dB to -44 dB at 1 kHz.
     - blocker
     - Core current of at least 0.3 nA at slow_cold, cascode on M1, reference share of -64 dB at vref.
     - ``make refcore-sweep`` rejection column; psrr bench at slow_cold on both supplies.
   * - R5
     - The start-up rule left out Cf and the stack's resistance, so at slow_cold the time constant is 1.6 ms to 6 ms and the 2 ms start-up row fails.
     - blocker
     - (C_node + Cf) R_out under 0.3 ms at slow_cold, with the 0.3 nA current floor.
     - startup bench at slow_cold; settling column of ``make refcore-sweep``.
   * - R6
     - On a 1 ms ramp the speed-up branch never fires, and at 50 pA the core charges Cf in 10 ms, 22 % low at the 2 ms mark.
     - blocker
     - Current floor of 0.3 nA, MS2 may be gated from the level of vref, the slow-ramp row judges 20 ms after the ramp starts.
     - startup_slow bench at every corner.
   * - R7
     - A 1 MHz unity gain leaves 27 to 35 degrees at light load, and the rhigh spread moves the unity gain by -22 % and +42 %.
     - major
     - Unity gain of 0.33 MHz to 0.38 MHz at tt, designed at fast_hot and 10 uA, Rz zero near the output pole, divider at 20 uA, load-proportional amplifier bias.
     - loop bench at every corner, 10 uA to 10 mA, both supplies.
   * - R8
     - Segments of 0.2 % of the string give 0.48 % steps, so half a step exceeds its 0.2 % share.
     - minor
     - Steps of 1/620 of the string from whole units, 0.21 % quantisation share.
     - ``tests/test_trim.py`` at both window ends; ``benches/divider_block.py`` over all 32 codes against the step table.
   * - R9
     - A fixed ratio of 2.40 with vref anywhere from 0.45 V to 0.55 V puts the untrimmed output 6 % off.
     - minor
     - The code-16 ratio is set from the simulated vref at tt.
     - regulation bench at tt (row regulation_tt).
   * - R10
     - vref on the non-inverting input with the inverting pass stage is positive feedback and latches the output near vin.
     - minor
     - fb on inp, vref on inn.
     - loop bench prints the sign of the loop gain at 10 Hz.
   * - R11
     - A reading at the corner's temperature would let the trim absorb the drift, so trimmed_accuracy would pass falsely.
     - minor
     - The reading is taken at 27 C and the trim bench prints its temperature.
     - trim bench log (``reading_temp_c``) at every corner.
   * - R12
     - The error shares added to exactly 2.5 % with no reserve, and a 3.3 V tester point put every line error on one side.
     - minor
     - Tester point at 2.5 V and 5 mA, reserve of ±0.42 %.
     - trim bench.
   * - R13
     - An input pair with its bulk on vin accepts only about 0.47 V at 1.8 V, ss, -20 C, below vref.
     - minor
     - Input pair in its own n-well on its common source.
     - ``benches/loop_block.py`` at ss, -20 C, 1.8 V.
   * - R14
     - At nanoampere currents M1's forward source-bulk current may be 10^-7 of the branch, so the model's diode term may not matter.
     - minor
     - The core bench prints that current beside M3's at every point, and the model keeps the term.
     - ``make refcore-sweep``; the model bench is not built yet.
   * - R15
     - About 190 ngspice runs take 40 to 90 CPU minutes, within 30 minutes on 8 cores only while the trim runs stay operating points.
     - minor
     - Trim runs are operating points in one session per sample, and planted faults aim at short benches.
     - CI prints the duration of the sign-off run.
   * - R16
     - The core's white noise integrates to about (k+1) q n VT/(2C), so the noise row needs Cf of about 1.5 pF.
     - minor
     - Cf of at least 1 pF, 1.5 pF where start-up allows.
     - noise bench.
   * - S1
     - The start-up rows compare the output with its "final value". If that is the end of the same transient, a macro whose bias generator never leaves its zero state sits at the same wrong voltage at 2 ms and at the end, so the rows pass, and the quiescent row (a maximum only) passes a dead macro too.
     - major
     - The final value of both start-up benches is the regulated operating point at the same corner, supply and load, and no figure is printed unless that point lies within 6 % of 1.20 V (the regulation row). The quiescent bench prints no figure unless the output regulates at the end of its transient. A missing figure fails its row.
     - startup, startup_slow and iq benches (``benches/macro.py``). In the first whole sign-off run the fast_hot operating point sat 7.06 % off 1.20 V, and both start-up benches printed no figure there, so the rows stay open instead of passing on a wrong final value.
