Design review
=============

The plan of the regulator was read before any circuit was drawn, by readers who had only the requirements and the plan. They worked concrete cases through it by hand from the kit's model cards and the published reference paper, and reported only faults that they could show with a failing case. A second reading of the plan, also by hand, added case S1. No circuit was simulated in either reading. Cases R17 to R30 came from a review of the first cut's circuits, which did simulate them, and of the plan revised after it. Cases R31 to R33 were met while closing the rows on the second and third cuts, and R34 to R39 while drawing the core and building the error model. Cases R40 to R53 came from a review of the drawn core, the model and the datasheet, which simulated the landed design beyond its rows (the reference with its resistors scaled, two corners with the passives against the transistors, slow ramps, supply steps, brown-outs and full-range load steps), and from a reading of the plan revised after it. R42 and R43 concern the sequencer and are mended. R44 to R46, R48 and R52 concern the sequencer and the transients and are not mended yet. The table keeps each case, its severity (blocker, major or minor), the fix in the plan or the reason for none, and the bench or run that covers it. A run named here as not yet run has no result behind it.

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
   * - R17
     - Zero-Vsg hv PMOS pass 0.08 fA per square at ss, -20 C, so a cascoded zero-Vsg core carries femtoamperes, its vbody settles in seconds, and vref crawled to 0.20 V in 20 ms of a 10 us ramp.
     - blocker
     - Every current-setting device runs at a lowered threshold. M1's bulk sits on vbody, and M4 has a gate drive from a bias chain (MB1, MB2) sunk by hv NMOS on vbn. The third cut scales the core down (M1's source 60 um², M4 2.98 um by 1.5 um), so the left branch carries 15 pA at ss, -20 C and vbody's time constant is 0.15 ms. The macro's start-up rows are met at every corner. On the block bench alone vcore is still 51 % and 18 % low 1.5 ms after a 10 us ramp at ss, -20 C, which stays listed.
     - ``make refcore-sweep`` (time constants and ramps); startup and startup_slow rows at every corner.
   * - R18
     - With M4's drain on vss and M1's on the stack, leakage and barrier lowering at 3 V of Vsd set the left branch, a -15 % and +10 % process shift.
     - blocker
     - PMOS cascodes MC1 and M4C on M1 and M4. Process shift at 27 C is +1.57 % (ss) and -0.76 % (ff).
     - ``make refcore-sweep``, process column.
   * - R19
     - The voltage per diode is close to PTAT, and the ratio W1L2/W2L1 alone does not compensate it.
     - blocker
     - Three CTAT candidates were tried side by side (``doc/failures.md``). The kept core makes M1's forward source-bulk current most of the left branch and uses one stack diode. Drift is -0.87 % and -0.83 % at tt, -0.31 % at ss and -20 C, +0.36 % at ff and 85 C.
     - ``make refcore-sweep``, drift column; trimmed_accuracy at slow_cold and fast_hot.
   * - R20
     - The first cut's NMOS mirror loop gave ±12 % process shift, a bistable cold state and several DC solutions, so every bench needed a power-up transient.
     - blocker
     - The NMOS mirror loop is gone. The kept core still forms a weak loop through the bias generator's vbn, because a loop-free PMOS-only core moved vcore by 63 mV/V to 89 mV/V (``doc/failures.md``). The benches still power the macro up: a second try at plain decks converged only with nodesets on 48 nodes, and at slow_cold only through dynamic gmin stepping. Both stay open and listed.
     - regulation at every corner; ``signoff/pending`` rows refcore_pmos_only and plain_decks.
   * - R21
     - Mf with its gate on vss spans 0.22 MOhm to 1 GOhm, so the filter pole lies at 100 Hz to 480 kHz and PSRR was 32.1 dB at tt.
     - blocker
     - Mf's gate is held one Vgs above the buffer output by an NMOS replica at I_B/500, and Cf is 3 pF. Mf conducts 6.8e-11 S to 1.13e-10 S, a pole of 3 Hz to 5 Hz, at the five points where the filter's own fixture converged (``doc/failures.md``).
     - psrr row (51.3 dB at tt, 47.0 dB at slow_cold); noise row.
   * - R22
     - The one-way kick drove vref to 0.71 V and vout to 2.05 V, and the start-up bench sampled only the last point.
     - blocker
     - The kick is replaced by a unity-gain buffer and a two-way bypass held by a power-on delay. A PMOS clamp holds the pass gate at vin until about 0.1 ms after the bias starts and while vin is below 1.41 V (ss, -20 C), through a capacitor on its control node. Both start-up benches print the peak, held by the project rows startup_overshoot and startup_slow_overshoot at 1.32 V, which are met at every corner.
     - startup and startup_slow benches at every corner.
   * - R23
     - The load sense path formed an inner positive loop, the loop gain changed sign between 10 uA and 1 mA, and the bench wrapped the phase modulo 360 degrees.
     - major
     - The sense path is removed from yarlo_ea and yarlo_pass. The loop bench sweeps from 1 Hz, takes the DC sign from a point at 1 uHz (below the dominant pole, which lies near 0.01 Hz at 10 uA), wraps the margin to ±180 degrees, and prints no margin for a negative or undecided DC gain or more than one crossing. A project bench load_steps times the settling after a load step at 10 uA, 1 mA and 10 mA.
     - loop and load_steps benches at every corner.
   * - R24
     - Only the start-up and iq benches checked that vout regulates, so a macro stuck low could show a good PSRR.
     - major
     - Every macro bench prints its figures only when its operating point lies within 6 % of 1.20 V.
     - ``benches/macro.py``, every bench.
   * - R25
     - The trim bench reached its corner points by continuation from 27 C and could report a state that the macro never reaches.
     - minor
     - Unchanged: the trim bench refuses a point that leaves the powered-up state, and the start-up rows at the same corner show the regulated state.
     - trim bench; startup rows.
   * - R26
     - A pole at 30 Hz lets Mf conduct 2.8e-10 S at most, so any leakage into vref of a few fA, or ngspice's gmin of 1e-12 S, sets vref instead of the core.
     - blocker
     - Mf's conductance is bounded (above). The speed-up's charge-injecting device is not built, the bypass switch is an NMOS with its gate at vss when open, the bias OTA reads the buffer output instead of vref, and the configuration sets gmin to 1e-15 S. vref sits within 65 uV of vbuf at those five points.
     - filter sweep recorded in ``doc/failures.md``; regulation at every corner.
   * - R27
     - A one-way speed-up locks in vcore's power-up overshoot.
     - blocker
     - Two-way bypass from the buffer, opened by the delay 1.2 ms to 1.9 ms after power-up with a 0.1 mV to 0.2 mV handover error. With the third cut's core the core has settled at handover at every corner. Since R42 the bypass opens 0.4 ms to 1.4 ms after the output regulates instead.
     - startup and startup_slow benches.
   * - R28
     - A flat 10 pA floor breaks the 0.3 ms rule at ss, -20 C.
     - blocker
     - Met for vbody (15 pA, 0.15 ms) and vcore (0.24 ms) at ss, -20 C on the block bench, whose vcore load is 30 fF.
     - ``make refcore-sweep``.
   * - R29
     - Sharing the sense current between the folding nodes leaves a random-sign inner loop gain of about 20 at 10 mA.
     - major
     - The sense path is removed. Over 30 mismatch samples at tt and 3.3 V the DC loop gain is positive on every sample at 1 mA and at 10 mA, with 91.8 to 92.5 degrees of margin (``make loop-mismatch`` on the schematics).
     - loop bench at every corner; ``make loop-mismatch`` outside CI.
   * - R30
     - With Mf's time constant near a second, a reading taken 1 % short of settled trims the part 0.9 % high.
     - major
     - Mf's time constant is about 40 ms and the bypass hands over within 0.2 mV. The tester waits 10 ms after power-up. At tt the output is then 0.043 % from its settled value (``make trim-wait`` on the schematics, a transient from zero at 2.5 V and 5 mA).
     - ``make trim-wait`` outside CI.
   * - R31
     - The loop benches combined voltage and current injection with the current ratio's sign reversed, so the bias loop seemed to lead by 54 degrees and read -126 degrees of margin.
     - major
     - The current into the return side is counted with its own sign. A one-pole test circuit with a known loop gain gave the same answer as the exact one with the mended sign. The bias loop's margin is 68.1 to 69.9 degrees.
     - loop and bias_loop benches at every corner.
   * - R32
     - The pass clamp's control node was coupled up with the supply through its pull-up's drain, so the clamp never held the gate, and the output reached 1.90 V in the 10 us ramp at tt.
     - blocker
     - A 1 pF capacitor holds the node low, the pull-up is a 1 um by 20 um device on vbp, and a supply detector keeps the clamp on below 1.41 V of vin at ss, -20 C. The peak is 1.27 V at tt and 1.31 V at worst (slow_cold, 1 ms ramp).
     - startup and startup_slow benches, rows startup_overshoot and startup_slow_overshoot.
   * - R33
     - With the resistors at the opposite corner to the transistors, the untrimmed output lands 7.14 % high (ss, bcs) and 6.96 % low (ff, wcs), outside the 6 % trim window, because the core's sinks follow I_B = vbuf/R_B.
     - blocker
     - Not mended: the core's sink current must stop following rhigh. Listed as crossing_passives.
     - ``make crossings``.
   * - R34
     - An error model fitted on the very transistors that it is compared with agrees by construction: a slip in the drawn core would move both sides, and model_agreement could never fail.
     - major
     - The model keeps its own table of the core's designed sizes, M1's junction included, fits single kit devices at those sizes, and takes only the bias, buffer and amplifier figures from the other blocks on an ideal vcore. The planted fault draws M1's source 1.71 um long instead of 5.71 um, and the row then fails (2.57 % at slow_cold, ``signoff sim`` on a patched copy).
     - model bench at every corner; fault ``tests/faults/r2_length.patch``, which replaced the M1 source fault on the fourth core, where a smaller M1 junction stops every power-up from settling (``doc/failures.md``). R2 drawn 140 um long instead of 125 um moves model_agreement to 0.75 % to 0.93 % at the five corners (``signoff sim`` on a patched copy).
   * - R35
     - A row whose deck uses a listed cell without a layout is judged on the schematic, so the drawn blocks' own rows cannot use the real bias generator.
     - minor
     - The amplifier's and the core's block benches copy the bias generator's output branches, with its own rhigh R_B and diodes and ideal 1:1 mirrors. I_B agrees with the bias generator's within 0.3 % and vcore within 0.2 mV at tt. Not mended: the copies must follow yarlo_bias by hand.
     - ``signoff run`` on ``signoff/yarlo_ea.toml`` and ``signoff/yarlo_refcore.toml``.
   * - R36
     - The extraction renames every device, so a bench that probes a device of a drawn block by its schematic name stops: the model bench gave no figure at any corner.
     - major
     - Benches probe only the drawn blocks' nets. M1's source-bulk current on the core's block bench is taken by its connections from ngspice's device listing.
     - model bench and refcore_block on the extracted core.
   * - R37
     - The estimated wire loads on the drawn blocks' nets are removed, so the routes from the drawn core to the schematic leaves carry only the blocks' own extracted wiring.
     - minor
     - Accepted until the other leaves are drawn. The largest load removed was 60 fF on the pass gate, against its Miller capacitor of several picofarads; vcore's 10 fF estimate compares with 6.7 fF of the core's own wiring.
     - every macro row on the extracted core.
   * - R38
     - The kit's maximal rule deck has no LU.b rule (it has LU.a), so N+ far from a substrate tie would pass DRC, and the wide-metal spacings must be measured by a check of the project's own.
     - major
     - ``layout/rules.py`` measures LU.b and the wide-metal spacings on every layout in ``make check``. Its tests run on generated layouts with a violation of each rule, runs at the limit, both orders of two violations and unreadable files.
     - ``make rules``; ``tests/test_rules.py``.
   * - R39
     - The error model predicts that fast parts miss 2.5 % after trim at -20 C: the model drifts -2.7 % there from 27 C, and the locked corners judge ff only at 85 C.
     - major
     - Mended on the fourth cut. fast_cold (ff, -20 C) is now a locked corner, the fast part falls by 1.38 % from 27 C to -20 C (``make datasheet-temps``, extracted core), and its read samples stay within 1.25 % after trim; ``make model-spread`` puts no part beyond 2.5 %.
     - ``make model-spread`` outside CI; ``make crossings`` (ff_cold_high).
   * - R40
     - The reference followed rhigh. MB1 ran near strong inversion on I_B = vbuf/R_B, so vcore moved about 10 % per e-fold of I_B, and the untrimmed output was 8.71 % low at fast_cold (ff, wcs, -20 C) and 7.73 % high at slow_hot (ss, bcs, 85 C), outside the trim window.
     - blocker
     - Partly mended. Three drives were compared on the block bench (a PMOS-set current, a ratio of two rhigh resistors, MB1 in weak inversion; ``doc/failures.md``), and a mix of the last two was kept: MB1 16 um by 8 um near weak inversion and 0.09 V across R2, a ratio of rhigh. With every rhigh scaled by 0.75 and 1.25 vcore now moves +1.45 % and -1.03 % at tt (against +3.37 % and -2.27 %), still over the ±1 % budget, and 3 of 30 samples at fast_cold and at slow_hot read outside the trim window. Listed as reference_budgets and under trimmed_accuracy.
     - Resistor-corner column of ``make refcore-sweep``; regulation, trimmed_accuracy and model_agreement at five corners.
   * - R41
     - The diode stack and the charge-injecting speed-up branch were not built, and vcore was 51 % low 1.5 ms after a 10 us ramp at ss and -20 C on the block bench.
     - major
     - Mended. D1 is the lower diode of a two-diode stack (D2, 1.4 um by 1.65 um, over it), vcore is the tap, and the stack is drawn interdigitated between dummies. CS couples the ramp onto MS2, which injects into the stack's top until MS1, gated by vcore, discharges its gate. Off, the branch passes under 2.4 fA into vtop at every point against 34 fA.
     - Settle columns with and without the branch in ``make refcore-sweep``; startup rows at five corners; ``signoff/yarlo_refcore.toml``.
   * - R42
     - A 10 ms supply ramp left vref high. The bypass opened on an RC delay from power-up whose inverter threshold followed vin, before the clamp let go, and the loop's start coupled charge onto the floating vref. The output 2 ms after a 10 ms ramp to 1.8 V at 10 mA was 13.4 % (tt) to 13.5 % (slow_cold) high, a dip to 1.0 V left slow_cold 34.2 % high, and a part read 10 ms after a 20 ms tester ramp was up to 10.7 % off (fast_cold), so it was mis-trimmed or refused.
     - blocker
     - Mended. A regulation detector (fb against vbuf) and the supply detector both hold the delay capacitor at vss, and the delay inverter trips at an NMOS threshold with a pull-up from vbp, not at a share of vin. The bypass opens 0.4 ms to 1.4 ms after the output is within about 4 % to 6 % of its value and closes again on a dip. The supply detector has 53 mV to 90 mV of hysteresis once settled is up, so the clamp does not chatter with the supply's resistance. A slow ramp that keeps the output just inside the detector's band still leaves vref up to 1.67 mV high (0.33 %, 100 ms ramps, scratch runs).
     - Project rows startup_10ms, supply_dip and trim_slow_ramp at five corners; startup and startup_slow_ramp.
   * - R43
     - A rise from 1.8 V to 3.3 V in 10 us turned the clamp on and the output off.
     - blocker
     - Mended. ready sits on 1 pF to vin, held low only while settled is.
     - Row supply_step_off.
   * - R47
     - The error model scaled each PMOS law by W/L from its designed size, and missed by 0.6 % a core with M4 twice as long.
     - major
     - Mended. Each law has length and width terms (squares from W - dW and L - dL, threshold and slope factor in 1/L and 1/L², threshold in 1/W, barrier lowering in 1/L²), fitted at four sizes of each device. At 15 resized cores of the fourth cut the model follows the transistors within 0.184 % at tt, ss and ff (0.089 % on the third cut).
     - ``make model-heldout``; model bench at five corners.
   * - R49
     - M1's forward-biased source is the emitter of a vertical PNP, and the MOS model's junction current goes wholly into vbody.
     - minor
     - Not mended, and the sensitivity is known. With the kit's pnpMPA (60 um² of emitter) in parallel with M1's source junction, vcore moves -2.64 % (tt), -2.94 % (ss) and -2.43 % (ff) at 27 C and -1.69 % at ff and -20 C (scratch deck on the fourth core with D1 3.3 um long, outside CI). The block bench prints M1's source, bulk and substrate currents; the substrate figure is the well's leakage alone.
     - ``make refcore-sweep`` (M1's currents); one scratch run with the PNP, recorded here.
   * - R50
     - Two wide diodes of 0.25 V each are too slow at ss and -20 C whatever their current, because a diode's own C/g depends only on its V_SG.
     - major
     - Mended. vcore is the tap of a two-diode stack, with each diode near 0.45 V of V_SG (D2 0.449 V and D1 0.483 V at tt); vcore's time constant at ss and -20 C is 0.258 ms and vtop's 0.071 ms with the drawn wells.
     - Time-constant columns of ``make refcore-sweep``.
   * - R51
     - A drive made wholly as a ratio of rhigh resistors is proportional to vcore and closes a positive loop through vbuf of gain 0.14 to 0.63.
     - major
     - Mended. Only 0.09 V of M4's drive is a ratio (R2 against R_B), and the loop gain through vbuf is 0.10 at tt, ss and ff; R2 alone 1 % long moves vcore by +0.07 %.
     - Loop-gain and ratio columns of ``make refcore-sweep``.
   * - R53
     - Five corners would raise the whole run from about 145 to about 240 CPU minutes, past CI's 120 minutes on two cores.
     - major
     - Mended. The power-ups write their ramp point by point and step coarsely after it, a still moving output is given a longer settling time with the same ramp, and the start-up and load-step benches hold short steps only where the output moves. No row lost samples or corners. The whole ``make signoff`` at five corners took 145 CPU minutes (1152 s on 8 cores), and ``.ci/run`` prints the CPU time of ``make check``.
     - Every CI run.
