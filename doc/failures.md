# Design failures

Each entry is a failure met while the first cut of the regulator was designed on schematics, with its cause and the fix that was kept. Block figures come from the block benches named in each entry.

## Bias generator

**The OTA could not pull vbp low enough at 3.3 V.** The OTA drove the PMOS mirror gate directly, and its output cannot rise above its own tail node (about vref plus one Vsg), so I_B came out 2.7 times too high. The OTA now drives an NMOS follower whose source is the top of R_B, and vbp is the diode of that branch.

**The start-up device released too early.** A pull-down 16 times the unit size leaked more in weak inversion than the weak pull-up supplied at 1.8 V, so the generator sat at 85 nA. The release device is now a unit sink and the pull-up a chain of four 0.5 um by 40 um PMOS.

**A cap_cmim on the OTA output stopped the operating point from converging.** It was removed, and the follower gate now sets the dominant pole of the bias loop.

## Error amplifier and pass device

**A floating vref broke both loops.** The input pair's gate and well follow the tail, and the bias OTA's pair (with its well on its source) coupled into vref, which formed an inner positive loop with right-half-plane poles in the bias loop gain. The bias OTA now has a small pair with its well on vin, and vref must carry the reference's Cf (1 pF or more) on the node itself. With a bare 10 MOhm source on vref the loop had a negative margin at 1.8 V and oscillated in a transient.

**Impact ionisation cost 10 dB of amplifier gain.** The NMOS cascode sat at 2.5 V Vds with a 3.3 V input, and the gain fell to 62 dB. A second NMOS cascode with its gate on vin now takes that drop.

**The sense mirror left saturation.** MI1 and MI2 were in triode at the sink Vds, and MI5 was close to it at 1.8 V, so PSRR fell to 48.4 dB at ss, -20 C, 1.8 V with vref at 0.55 V. Widening the sense mirror and the input pair raised it to 57.7 dB.

**The output stage is short of headroom at fast_hot.** At light load the top of the folded cascode has only 0.37 V (vin minus gate), which held the gain to 50 dB. The top mirror Vsd was set to 0.21 V by RPC and the top devices were doubled in width, which gives 71.1 dB at ff, 85 C, 3.3 V and 10 uA, still 0.9 dB short of the 72 dB target. This miss stays open.

**A phase margin of about 450 degrees was printed at 10 mA.** The sense path forms a local positive loop, which puts a right-half-plane pole near 1 Hz into the loop gain measured at the amplifier input, and the unwrapped phase then sits 360 degrees high at the crossing. The closed loop is stable (10 uV peak to peak in a 10 mA transient at tt). The loop benches now wrap the phase to the distance from -180 degrees. For the same reason the sign of the loop gain that the loop bench prints at 10 Hz is -1 at 3.3 V from 100 uA up, although the closed loop regulates there.

**An ideal current load defeated the operating point.** With a bare current source on vout, the operating point failed at ss, -20 C, 1.8 V and 10 mA although a DC sweep reaches the same solution. The block bench loads vout with a resistor of 1.2 V divided by the load current.

## Feedback divider

**Pull devices with their gates on vin misbehaved in a fast ramp.** They needed 2 mm of channel to stay under 0.1 uA (four 500 um devices still gave 66 nA at ff, -20 C). In a 10 us vin ramp their channel charge (about 600 um2 of gate on a pin of about 50 fF) drove the stack nodes to 10 V and the open pins to -5 V and 3.4 V, and the code was wrong for 60 us to 70 us. The pull-downs now have their gates on vout (0.3 um by 100 um), and one more such device is mirrored into a PMOS pull-up for trim4. The pins settle in under 10 us.

**The divider ratio spread was over its share with 2 um units.** Units of 2 um by 5.68 um gave a code-16 ratio sigma of 0.063 % over 20 samples against a 0.05 % share. Units of 3 um by 8.64 um give 0.036 % to 0.041 %.

**The model read rppd 0.28 % high.** The xschem symbol's value adds 6 nm to w, and the model card adds its own 6 nm as well. The divider model now adds 12 nm and agrees with ngspice to 3e-8.

**A bench figure went missing without an error.** Lines printed with `print v(trim0)` do not match the `name = value` form that the bench reads, so the figure was simply absent. The bench now assigns each value with `let` first.

**A DC test current into fb started gmin stepping.** fb is a high-impedance node, so the bench now measures its source resistance with an AC test current at 1 Hz.

## Reference

**A zero-Vgs PMOS-only core runs on leakage.** A 10 um by 1 um hv PMOS at zero Vgs passes 1.2e-13 A at 27 C and 2.5e-15 A at -20 C, and nothing else in a PMOS-only network sets a current, so every branch current was leakage-limited. The first cut closes a self-biased body-effect loop with hv NMOS mirrors instead. M1 keeps its bulk on vbody, so its forward-biased source-bulk junction still lowers its threshold, but the core is no longer PMOS-only. This stays open.

**The published sizing drifts the other way.** With the published sizes (M1 30/5, M3 2/15, M4 150/2, two 5/5 diodes) vcore was 0.715 V, 0.676 V and 0.619 V at -20 C, 27 C and 85 C. That is a negative slope, not the +0.5 mV/K per diode that the hand analysis predicted, because the zero-Vgs currents are not ideal weak-inversion currents.

**The zero-Vgs left branch set vbody from leakage.** Gate-induced drain leakage of M4 and M1's drain-to-well leakage from vbody set Vsb (0.13 V at 1.8 V against 0.27 V at 3.3 V). The self-biased loop replaced that branch.

**The loop latched at high current.** It sat at 100 uA to 200 uA with vgate at 0 V, because M5 loses its body boost in strong inversion. About 50 kOhm of rppd at the source of M8 removes that state.

**The loop is bistable when cold.** At tt and -20 C there are stable states at 0.455 V and 0.31 V. A stronger kick (MST1 at L 4 um, MST2 at 1 um by 2 um) reaches the good state after 25 ms, but the risk stays open, and the line figure at ff and -20 C shows it.

**Line sensitivity was 28 mV/V without cascodes.** The loop amplifies the Vds dependence of M6 and the NMOS leakage, about 0.18 V of vcore for each e-fold of the loop ratio. Self-biased cascodes (M9 from vgate, M7C on vn) bring it to -0.11 mV/V at tt.

**Equal channel lengths gave a PTAT drift** of +10 % at 85 C, since the body voltage difference is then n VT ln K. M6 now has L of 0.5 um against 5 um for M5 and M1.

**Wide cascodes coupled vin into vcore.** With 64 um cascodes the rejection at 1 kHz was -31 dB, from their drain-well capacitance. 4 um cascodes give -40.7 dB at tt. The 1 pF bypass capacitors gave no measurable gain. The figure still misses -64 dB.

**The first start-up circuit released too early.** With cascodes the zero-current state is stable at 27 C. A kick on vcasp that vcore released failed, because the supply ramp coupled vcore up and released it early. The kick now goes into vcasn and is released by vn.

**The slow and cold corner does not start.** At ss, -20 C and 1.8 V the core carries picoamperes and has not settled after 25 ms, and its operating point collapses to the zero-current state. This stays open.

## Macro operating point

**Newton iteration could not find the macro's operating point.** With all six leaves connected, the operating point failed in direct iteration, in both gmin stepping methods and in source stepping, and ngspice then fell back to a 10 us transient that left vref at 0.27 V. Each block alone converged, and so did the macro without the Mf-Cf filter, but adding a capacitor to the gigaohm vref node, or a nodeset, changed which corners failed. A long transient operating point (`optran`) stopped on a too small timestep at some corners. Every macro bench now powers the macro up with a real supply ramp, keeps every node voltage of the settled state as a nodeset, and runs its operating point from there. A result that falls back to a transient, or that leaves the powered-up state by more than 2 mV, is refused.

**The power-up transient stopped on a too small timestep.** In the first tens of microseconds of a ramp, at a few hundred millivolts of supply, ngspice stopped with a timestep of 1e-17 s at vin or vbody. The node that failed moved with small changes anywhere in the circuit (the width of the divider's tap switches, a bleed resistor on the supply). Holding the maximum step at 0.5 us lets the ramp through. The bench tries a 100 us ramp first, then a 10 us ramp, and reports each attempt that fails.

**A PWL supply with a DC value did not start from zero.** ngspice takes a source's DC value for the initial operating point of a transient, so a supply written as `dc 3.3 pwl(0 0 10u 3.3)` began the start-up transient at 3.3 V. The start-up benches now load the circuit with a DC value of 0 for the transient, and take the final value from a separate operating point.

**An ideal current load defeated the operating point** whenever the loop was not yet regulating, since it drives vout negative. Every DC bench loads vout with a resistor of 1.2 V divided by the load current.

## Reference, second cut

The first cut's loop through hv NMOS mirrors was replaced. Three candidates for a PMOS core with cascodes on M1 and M4 were designed side by side, each on its own copy of the reference block bench (nine process and temperature points at 1.8 V and 3.3 V, 30 fixed-seed mismatch samples, 10 us ramps). Only the kept candidate's bench is committed, as `benches/refcore_sweep.py`. The figures below are from those runs on schematics.

| Candidate | vcore, all points (V) | Worst budgeted drift | Process shift at 27 C | Mismatch sigma/mean | Line (mV/V) | vcore 1.5 ms after a 10 us ramp at ss, -20 C |
|---|---|---|---|---|---|---|
| First cut, NMOS mirror loop (`make refcore-sweep` on the first cut) | 0.440 to 0.563 | -5.3 % | -12.3 %, +12.2 % | not run | -0.13 to -78.7 | no start |
| M1's junction dominant, PMOS sinks with gates on vss | 0.412 to 0.550 | -1.30 % | +1.50 %, -1.41 % | 0.31 % | 73 to 78 | -91 % |
| p+ to n-well junction beside M3, PMOS sinks | 0.393 to 0.533 | -6.10 % | -1.24 %, +0.81 % | 0.72 % | 63 to 89 | -66 % (1.8 V) |
| Narrow against wide threshold (the long against short difference spread ±27 %), PMOS-only | about 0.36 at tt | +11.7 % | -4.56 %, +4.25 % | 1.22 % | 4 to 107 | no operating point |
| M1's junction dominant, hv NMOS sinks on vbn (kept, `make refcore-sweep` on the committed schematics) | 0.448 to 0.467 | -0.87 % | +1.57 %, -0.76 % | 0.50 % | 0.13 to 0.18 | -69 % (1.8 V), -60 % (3.3 V) |

**A loop-free PMOS-only core cannot hold its left branch against the supply.** M4 drains vbody, so any gate or bulk node that strengthens it must sit below vbody and follow vin, and that node needs a sink of its own with the same property. The chain ends either in a zero-Vsg device, which carries femtoamperes at ss and -20 C, or in a device driven from vss, whose current changes 2.5 to 17 times between 1.8 V and 3.3 V. The junction candidates with PMOS sinks therefore moved vcore by 63 mV/V to 89 mV/V, and the channel candidate, with its sinks cascoded, by 4 mV/V to 107 mV/V.

**The long against short channel threshold difference moves with process.** Between diodes of 10 um and 0.5 um length it is 34.9 mV (ss), 47.4 mV (tt) and 60.4 mV (ff) at 27 C, a spread of ±27 %, so cancelling a PTAT slope with it costs about ±13 % of process shift (measured +10 % to +17 %). A narrow against wide difference at 5 um length moves far less over the kit's corners (36.4 mV to 37.0 mV), but narrow fingers raised the mismatch to 1.22 %. The kept core sinks its bias chain with hv NMOS devices on vbn from the bias generator, which carries vref/R_B and does not follow the supply. The core is still PMOS above vss, but it is no longer loop-free: vcore sets I_B and I_B sets the core's sinks. That loop is weak, because vcore moves only logarithmically with the sink current.

**Widening the bias diode traded cold start-up for drift.** With MB1 in strong inversion, the 34 % rise of I_B from -20 C to 85 C (rhigh) added about 90 mV of drive to M4 when hot, and the drift was -3.4 % and +2.0 % at tt. MB1 of 8 um by 32.5 um works in weak inversion and meets the drift, but the left branch then carries only 7 pA at ss and -20 C. vbody's time constant there is 2.4 ms against 0.3 ms, and vcore is 60 % to 69 % low 1.5 ms after a 10 us ramp (38 % at tt and -20 C). It reaches its operating point after about 20 ms. This stays open.

**The core's loop through the bias generator fooled the bias loop bench.** Opened at the OTA's feedback input, the bias loop gain was -15.6 at DC, because the loop og, MF, vbn, core, buffer and MA stayed closed and is positive. The bias loop is now opened between the OTA output og and the follower gate, which every loop of the bias passes through. There the DC gain is +29 dB. The phase then seemed to lead to +54 degrees at the 4.3 MHz crossing, which was the bench's own error (see Benches).

## Reference, third cut

The second cut's core settled in about 20 ms at ss and -20 C. The third cut scales it down, as one design, on `make refcore-sweep` (schematics). M1's source area went from 750 um² to 60 um² and its width from 44.08 um to 10.5 um, M4 from 2.98 um by 18.42 um to 2.98 um by 1.5 um, D1 from 2 um to 2.8 um wide, and MC1's bulk moved from n1 to vin. vbody's time constant at ss and -20 C fell from 2.46 ms to 0.15 ms (left branch 15 pA), and the 10 us ramp at tt and -20 C now settles (-0.01 % at 1.5 ms, from -38 %). Drift stays within ±0.9 % at the budgeted points (-0.79 % and -0.85 % at tt, +0.13 % at ss and -20 C, +0.74 % at ff and 85 C), the process shift is +1.88 % and -1.13 %, mismatch 0.56 %, line 0.23 mV/V. The vcore floor at ff and -20 C fell to 0.4375 V, and on the block bench alone vcore is still 51 % (1.8 V) and 18 % (3.3 V) low 1.5 ms after a 10 us ramp at ss and -20 C.

**Shrinking M1's source alone did not speed vbody up.** With less junction area, vin - vbody rose and M4's drive fell, so the left branch dropped to 2 pA to 5 pA and the time constant stayed at 1.5 ms to 2.0 ms, while drift at tt and -20 C went to -3.7 %. The junction's own time constant, C_j·n·VT/J, is about 2.3 ms at ss and -20 C for any area, and only a higher current density shortens it.

**A stronger M4 alone made the core PTAT.** Shorter M4 (4.6 um to 1.15 um) with a small source raised the left branch to 23 pA, but vcore rose to 0.54 V with +3.8 % drift at tt and 85 C and +8 % at ff and 85 C. Scaling the source area, M4 and M1 together keeps vcore and its slope, because each ratio moves vcore by n·VT·ln(ratio) and they cancel to first order. A wider D1 removed the PTAT slope left over.

**MC1 turned off in a fast ramp.** MC1's well sat on n1 and lagged vin, so n1 stayed below vg and MC1 passed 1e-19 A while vcore sat at 0.13 V. With its bulk on vin, n1 follows the supply.

**Narrow variants lost their operating point.** Several variants, and tt at 85 C on some, ended in NaN from the first Newton step. The block bench now tries up to five guesses for vin - vbody and still refuses a transient operating point.

**In the macro the core starts faster than on the block bench.** The buffer's input and the cascode's charge lift vcore above its final value when the bias starts, and D1 pulls it down quickly from there. In the macro the 10 us ramp at slow_cold settles to 0.0016 % at 2 ms.

## Reference, fourth cut

The third cut's sinks carried I_B = vbuf/R_B, and MB1 ran near strong inversion, so M4's drive followed the rhigh corner: the untrimmed output was 8.71 % low at fast_cold and 7.73 % high at slow_hot (regulation bench, schematics). Three drives were designed side by side, each on its own copy of the reference block bench (`make refcore-sweep`, schematics); only the kept one is committed.

| Candidate | vcore, all points (V) | rhigh ×0.75 / ×1.25 | Ratio +1 % | Loop gain through vbuf | Worst drift to 85 C | Crossed process shift | Floor at ss, -20 C | Line (mV/V) |
|---|---|---|---|---|---|---|---|---|
| Third cut, MB1 near strong inversion on I_B | 0.4375 to 0.4641 | +3.37 % / -2.27 % | R_B alone -0.107 % | 0.097 | -1.73 % (ss) | +7.92 %, -6.47 % | vcore 0.24 ms, vbody 0.15 ms | 0.23 |
| (a) a replica of M1, ×20, into an NMOS diode that gates the sinks | 0.254 to 0.322 | no rhigh | none | none | not reached | not reached | left branch 1.3 fA to 5 fA | about 11 |
| (b) MB1 replaced by R2 (1330 um of rhigh), drive vbuf·R2/R_B | no closed-loop operating point | 0 by construction | not reached | 0.66 | not reached | not reached | not reached | not reached |
| (c) MB1 100 um by 1.5 um, in weak inversion | 0.300 to 0.359 | +1.12 % / -0.87 % | R_B alone -0.039 % | 0.037 | -9.0 % | +5.5 %, -6.2 % | vbody 35 ms (66 fA) | 4.23 |
| (b) and (c): MB1 16 um by 8 um with 0.09 V across R2, M4 54 um wide (kept, D1 3.3 um long) | 0.4395 to 0.4730 | +1.61 % / -1.13 % | R2 +0.07 % | 0.104 | -2.60 % (ss) | +5.65 %, -4.90 % | vcore 0.19 ms, vbody 0.24 ms | 0.241 |

**A PMOS-set current starved.** The self-biased zero-Vsg chain of candidate (a) settled at femtoamperes, and the bench found no operating point at ff, -20 C, 1.8 V.

**A drive proportional to vcore closed a positive loop of gain 0.66.** Candidate (b) moved vcore to 0.466 V when its reference was driven at 0.455 V, and no closed-loop operating point was found at tt, at -20 C or 27 C, from five guesses. The kept drive takes only 0.09 V from R2, which gives 0.10.

**MB1 in weak inversion starved vbody.** With MB1's Vsg in weak inversion, M4's Vsg (MB1's less vin - vbody) sat 0.4 V to 0.5 V under threshold, and vbody carried femtoamperes, four decades under its floor. The kept MB1 runs near weak inversion (about 50 mV per e-fold of I_B), with R2 in series and a wide M4.

**The weaker MB1 made the core CTAT when hot.** The drive lost rhigh's temperature coefficient, which the third cut had used as PTAT, and the drift to 85 C was -2.02 % (tt) and -2.60 % (ss). D1 is now 6 um long instead of 3.3 um, whose n·VT·ln of the density adds the PTAT share, and the drift is -0.23 % (tt), -1.00 % (ss) and +1.09 % (ff) at 85 C and -0.62 %, -0.24 % and -1.32 % at -20 C. The curvature differs between ss and ff, so no length brings all six within ±0.9 %: 7.4 um gave -1.65 % and +1.87 % at ff, and 3.3 um -2.48 % at ss. The line figure rose from 0.235 mV/V to 0.261 mV/V with it.

**M3 took the left branch when fast and cold.** At ff and -20 C M3 carried 30 pA of 48 pA, and the drift there was -2.7 %. M3 is now 135 um long, which gives -0.23 % (D1 3.3 um long).

**M4 left saturation.** A wide M4 over the 2 um M4C had 0.09 V of Vsd. M4C is 8 um wide, which gives M4 at least 0.17 V.

**Newton failed from a good power-up's nodesets at fast_cold, 0 mA, 3.3 V.** The third cut converged there. The macro benches power up again from the next attempt when the operating point fails.

**The crossed process shift overflows the trim window.** The kept core still moves by +1.45 % and -1.03 % (tt) with every rhigh scaled by 0.75 and 1.25, because MB1's Vsg still moves by about 50 mV per e-fold of I_B. At 27 C the output lies 5.4 % above tt at ss with bcs passives and 4.6 % below at ff with wcs, and with mismatch 3 of 30 samples at fast_cold and 3 of 30 at slow_hot read outside the trim window (1.1228 V to 1.2795 V against 1.130 V to 1.274 V; `signoff sim` trim on the schematics). The divider is typed out for a vref 0.24 % above tt's, which centres both corners in the window. This stays open.

**A smaller M1 junction stopped every power-up from settling.** The planted fault that drew M1's source 1.71 um long (18 um² instead of 60 um²) was caught by model_agreement on the third cut, but on the fourth core the macro's output still moved by 0.6 mV to 17.8 mV at the end of 4 ms, 12 ms and 25 ms power-ups at every corner, also with the source 3.21 um long (34 um²), so the model bench gave no figure. The cause was not found and is listed (junction_margin). The planted model fault now draws R2 140 um long instead of 125 um, which leaves the macro regulating and moves model_agreement to 0.75 % to 0.93 % (`signoff sim` model at five corners on a patched copy).

## Filter and start-up

**Mf with its gate on vss spanned four decades.** The second cut holds Mf's gate one Vgs above the buffer output with an NMOS replica carrying I_B/500. With Mf at 1 um by 200 um and the replica current from a 1 um by 250 um PMOS on vbp, its conductance is 6.8e-11 S to 1.13e-10 S, and vref sits within 65 uV of vbuf, at the five of nine points where the filter's own fixture (the filter and the bias generator with an ideal 0.46 V vcore) converged (tt at 85 C, ss at -20 C and 85 C, ff at 27 C and 85 C). At the other four its operating point ended in a failed transient operating point. With Cf of 3 pF the pole lies at 3 Hz to 5 Hz. A first version with a chain of 20 PMOS units for Mf and 10 PMOS for the replica current had no headroom (vgf at 0.04 V above ground) and made the operating point end in NaN.

**The bias OTA coupled vin into vref through its bulk.** With MA's well on vin, vin reached vref at -57 dB at 1 kHz through about 5 fF. MA and MFB now sit in their own well on their common source, and the coupling is -116 dB with an ideal core.

**The operating point failed whenever the bias read vref.** With vref, a 1e-10 S node, driving the bias OTA, whose current sets the replica and so Mf itself, Newton iteration ended in NaN at most corners. The bias now reads vbuf, the buffer's low-impedance copy of vcore, and the macro's operating point converged at tt and fast_hot from five nodesets.

**A charge-injecting speed-up branch stopped the operating point converging.** A capacitor from vin into a node reset by a weak NMOS with its gate on vin left that node undetermined at DC. With a stronger reset it injected nothing in a 10 us ramp. The buffer and the bypass now do the speed-up, and the charge-injecting branch is not built.

**The bypass left vref 5 mV low when it opened at 1.8 V.** The delay inverter's pull-up was weak, so the switch opened over 0.5 ms while the core still moved. The inverter now has its gates on the delay node, draws no current once the delay has run out, and the handover error is 0.1 mV to 0.2 mV. A pull-up with its gate on vss had drawn 23 uA.

**The output rose with vin in a fast ramp.** The pass gate starts at vss, and vout reached 1.86 V at 13 us. A PMOS clamp was added to hold the gate at vin until the bias had started, but the peak stayed at 1.29 V to 1.90 V, and it was first read as vref following vcore's own overshoot.

**The pass clamp never closed.** The clamp's control node, ready, had only the clamp's small gate to vss and the 8 um wide drain of its pull-up to vin, so the junction coupled it up with the supply, to about two thirds of vin within the first microsecond, and the clamp stayed off. The 1.90 V peak came at 7 us, while vref was still 0.03 V: the amplifier cannot slew the pass gate and its Miller capacitor with a 0.33 V/us supply ramp, so the gate lagged vin and the pass device charged the output. The pull-up is now 1 um by 20 um (about I_B/40), the pull-down is removed, and a 1 pF capacitor holds ready low. The clamp lets go about 0.13 ms after the bias starts, once the ramp is over. In `signoff sim signoff/yarlo.toml startup` (schematics) the peak is 1.237 V at no load and 1.250 V at 120 Ohm at tt, and 1.202 V and 1.224 V at fast_hot.

**The output followed a high vref in the slow ramp at slow_cold.** When the bias starts, at about 0.9 V of vin, the buffer's input gate and the cascode's charge lift vcore to 0.59 V to 0.65 V. It falls back over about 0.3 ms, and vref follows through the buffer and the bypass. The clamp had already let go, so vout tracked vin in dropout up to 1.39 V to 1.41 V. Two changes bring it to 1.308 V. The buffer's input pair is 4 um by 4 um instead of 20 um by 4 um, so it lifts vcore less. A supply detector (a PMOS diode over an NMOS sink on vbn, then an NMOS inverter) holds ready low while vin is below Vsg + Vt, 1.41 V at ss and -20 C, 1.23 V at tt and 1.0 V at ff and 85 C in 1 ms ramps of the macro, so the clamp lets go only once vcore has come back. The detector alone gave 1.339 V.

## Sequencer

The figures of the first two entries come from `signoff sim` of the rows startup_10ms, supply_dip and trim_slow_ramp on the previous sequencer (extracted core and amplifier, other leaves schematic), and the others from `signoff sim` and scratch runs of the macro on the same netlists, outside CI.

**The bypass opened before the loop ran on a slow ramp.** The delay capacitor charged from vin from power-up on, and the delay inverter's threshold followed vin, so on a 10 ms ramp to 1.8 V the bypass opened at 1.075 V of vin (tt, a scratch run), 0.9 ms before the supply detector let the clamp go at 1.23 V. The amplifier then started with vref floating on Cf, and its input coupled charge onto it, which left vref 64.9 mV above vbuf 2 ms after the ramp and which Mf bleeds away over tens of milliseconds. 2 ms after a 10 ms ramp to 1.8 V at 10 mA the output was 13.4 % (tt), 13.5 % (slow_cold), 4.68 % (fast_hot) and 3.62 % (slow_hot) above its settled value, and the fast_cold run stopped on a too small timestep at 6.71 ms. Read 10 ms after a 20 ms tester ramp, the output was 5.42 % (tt), 8.75 % (slow_cold), 2.33 % (fast_hot), 10.66 % (fast_cold) and 1.23 % (slow_hot) off its settled value, so the trim picked a wrong code or refused a good part. The delay now starts only once resets on measured conditions let it go (the next entries), and the inverter's pull-up (DL) is I_B/40 from vbp, so it trips at DN's threshold (0.45 V at fast_hot to 0.63 V at slow_cold) and not at a share of vin. That weak pull-up opens the switch slowly, which left vref 5 mV low in an earlier cut (Filter and start-up), but the switch now opens after the core has settled: 3 ms after a 10 us power-up vref lies 0.18 mV (slow_hot) to 0.63 mV (fast_cold) below vbuf.

**A dip left vref high, because the delay had no reset.** After a dip from 3.3 V to 1.0 V for 100 us, the delay capacitor stayed charged and the bypass stayed open while the loop started again from dropout. 2 ms after the return the output was 34.2 % high at slow_cold. DR now discharges the delay capacitor while the supply detector holds ready low.

**Drawing the delay current from ready broke the model's blocks deck.** In a first mend the delay current came from ready instead of vin. A power-up ends with the delay capacitor still charging (1.38 V against 3.29 V on ready at fast_cold), and from those nodesets the blocks deck of the model bench found no operating point at fast_cold, at any of its five vcore values. With DC back on vin it converges, and the resets below alone decide when the delay starts.

**Starting the delay from ready still opened the bypass in dropout.** The supply detector lets the clamp go at 1.0 V (fast_hot) to 1.43 V (slow_cold), below the dropout edge at 10 mA, and at fast_hot the 0.5 ms delay ran out with vin at 1.13 V and vout at 0.94 V. When the output came into regulation the amplifier's input pair moved from one side to balance, and its tail coupled 8.8 mV onto the floating vref. 2 ms after the 10 ms ramp the output was 1.83 % high at fast_hot and 1.12 % at slow_hot, and a 30 ms ramp left fast_hot 1.9 % high. A regulation detector now compares fb with vbuf (RA and RB, 4 um and 6 um wide, on a tail of I_B/8), and DR2 holds the delay capacitor at vss while fb lies more than 17 mV (slow_cold) to 27 mV (fast_hot) below vbuf, so the delay starts once the output is within about 4 % to 6 % of its value. On 100 ms ramps to 1.8 V at 120 Ohm vref still ends 1.31 mV (fast_hot) and 1.67 mV (slow_hot) above vbuf 2 ms after the ramp, because the bypass can open just inside that band while vin climbs out of dropout.

**The clamp chattered on a slow ramp.** On 100 ms ramps to 1.8 V at 120 Ohm, once the clamp let go at fast_hot and slow_hot, the output drew 8 mA through the supply's 1 Ohm, vin fell 8 mV back under the detector's trip, uu rose and pulled ready down again, and ngspice stopped at 56.0 ms and 69.0 ms. UN2, three times UN's width in series with UHS on ready, now lowers the detector's threshold once ready is up, by 53 mV (slow_cold) to 90 mV (fast_hot) in 8 ms ramps without load, and both runs finish. A supply that falls slowly through the threshold still stops ngspice when ready falls, at tt and slow_hot, and did so with the previous sequencer too. That case is listed in `signoff/pending` (slow_supply_fall).

**A supply rise switched the output off.** ready sat on CR (1 pF) to vss with a pull-up of I_B/40 from vbp, so it followed vin at about 24 mV/us at tt. When vin rose from 1.8 V to 3.3 V in 10 us at 10 mA, vin - ready reached 1.27 V at tt (a scratch probe of the row's deck), the clamp (MST in yarlo_pass) pulled the pass gate to vin, and the output stayed below half its value for 30.6 us (tt), 38.6 us (slow_cold), 20.3 us (fast_hot), 51.6 us (fast_cold) and 15.6 us (slow_hot), the worse of a 10 us and a 1 us rise (`signoff sim` of supply_step on the previous netlist). No bench had stepped the supply from a regulated state. Returning CR to vin alone kept the clamp off through the rise, but at power-up ready then rose with vin, and at slow_hot, where the supply detector never trips in a 10 us ramp, the clamp stayed off and the output peaked at 1.98 V without load (startup_overshoot). The detector's node (now settled) keeps CR to vss, and an inverter (NP, NN) from it drives HN, which holds ready at vss until settled is up. ready sits on CH (1 pF) to vin with a pull-up of I_B/40 (HP), so the clamp still lets go slowly and a supply step moves ready with vin. Both rises now keep the output above half at every corner, and the peak in the 10 us start-up is 1.304 V (slow_hot). With the later release a 10 us ramp to 1.8 V at slow_cold peaks at 1.335 V (was 1.405 V), and the slow supply fall finishes at tt but still stops at slow_hot (scratch runs).

## Crossings

**The untrimmed output leaves the trim window when the resistors cross the transistors.** In `make crossings` the output at code 16 is 7.14 % high at ss with bcs passives (-20 C, 1.8 V) and 6.96 % low at ff with wcs passives (85 C, 3.3 V). The core's sinks carry I_B = vbuf/R_B, so R_B's corner moves M4's drive, and vcore moves by +5.0 % and -6.8 % against the same transistors with the locked passives. The third cut's shorter M4 made this larger (the second cut gave about 6.04 % and 5.98 %). It is not mended and is listed.

**The cold crossings took minutes per run before the third cut.** With the second cut's core every macro run at ff with bcs at -20 C and at ss with bcs went through all seven power-up attempts (190 s to 390 s per run, 37.6 min for the table on two cores). With the third cut the table took 223 s on six cores.

## Benches

**The loop benches had the current-injection ratio's sign reversed.** The voltage and current injections are combined as T = (Tv·Ti - 1)/(Tv + Ti + 2), which needs Ti as the current into the return side over the current into the forward side. The bench took its negative. At the amplifier input, whose forward side draws almost no current, Ti is so large that its sign hardly matters, but at the bias loop's break, where the follower's gate is about four times the capacitance of the OTA output, the wrong sign made the loop gain lead and gave -126 degrees. A one-pole test circuit with a known loop gain showed the error, and with the sign mended the bias loop's margin is 68 to 70 degrees at the three corners then locked (a scratch copy of the bench, same operating points). Holding the OTA's input or its tail on an ideal source had not changed the figure, and no circuit was changed for it.

**The loop bench read a healthy loop's DC sign as negative.** It took the sign from the real part of the loop gain at 1 Hz. At slow_cold and 10 uA the DC loop gain is 143 dB with its dominant pole near 0.01 Hz, so at 1 Hz the phase is already -90.3 degrees and the real part is slightly negative. The sign is now taken from a single point at 1 uHz, where the phase is -0.002 degrees, and the bench gives no sign and no margin when the phase there is more than 10 degrees from 0 or 180. At slow_cold, 10 uA and 1.8 V the margin is now 76.7 degrees.

**Plain decks needed a nodeset on nearly every node (second attempt).** A deck for the regulation row and one for psrr (a scratch configuration, schematics of the second cut) found the operating point at all 12 regulation points and all 6 psrr points with no transient operating point, within 0.012 percentage points of the command bench. They needed nodesets on 48 nodes outside the divider, as functions of the supply and the load. With nodesets on vcore, vref, vbuf, vbp, gate and vout only, Newton, gmin and source stepping failed at tt and 1.8 V. At tt and fast_hot Newton converged directly, and at slow_cold only dynamic gmin stepping found the state, which starts every node from zero. Options (gminsteps, noopiter, itl1 up to 10000, gminfactor, pivrel, pivtol) did not help with few nodesets, and about 1,430 of the 1,741 unknowns are internal nodes of the MOS models, which take no nodeset. The decks were not adopted, because the core and the filter changed after they were made, and 48 typed nodesets is not a few.

**Plain decks could not find the macro's operating point at every corner (first attempt).** A deck with nodesets on vcore, vref, vbp, gate and vout converged at tt and fast_hot, but at slow_cold the amplifier and pass device alone, with an ideal reference and an ideal divider, failed in Newton, gmin and source stepping from exact nodesets, and fell back to a transient operating point. Options (gmin, gminfactor, reltol, abstol, itl1, KLU, rshunt) did not change it. The macro benches stay command benches that power the macro up, and the plain decks are not built.

**Power-ups stalled in their first microseconds at slow_cold.** In the first whole run, 9 of about 190 runs stopped on a too small timestep between 2 us and 50 us into the supply ramp, in every attempt of the power-up (100 us and 10 us ramps, gear and trap, 0.5 us steps). A 1 ms ramp and a 0.1 us step were added as further attempts, and the start-up benches retry with the other method and a fifth of the step. The regulation and startup benches at slow_cold then gave every figure.

**The cold reference was still creeping after 25 ms.** At slow_cold the core settles in about 20 ms, after the bypass has opened, and vref then follows through Mf with its time constant of about 40 ms. No power-up settled to 0.5 mV. The last attempt's state is kept as the nodesets, and its operating point must then lie within 6 % of 1.20 V instead of within 2 mV of that state.
 With the third cut's core no power-up needed that fallback, in the whole run or in the crossings run, so it was removed again, and a power-up that still moves after 25 ms now gives no figure.

**Power-ups set the CI time.** Every macro run powered the macro up in a transient held at 0.5 us steps for 3 ms (about 6,000 points, 25 s per run), and a cold output still moving by 0.69 mV at 3 ms at slow_cold and 3.3 V went through every other ramp before the long attempts (80 s per run). The ramp is now written point by point, which holds the step short through it and for 300 us after it, and the step then grows to 10 us. An output that still moves is given a longer settling time with the same ramp. At slow_cold a loop run fell from 67 s to 22 s and a psrr run from 54 s to 23 s, with the same figures within 0.02 mV of output (`signoff sim` on one corner). The start-up benches step through their first 0.5 ms (10 us ramp) and 1.5 ms (1 ms ramp) in the same way, and the load-step bench holds 50 ns steps for 20 us after its edge.

## Diode stack and speed-up branch

D1 became the lower diode of a two-diode stack, with vcore at the tap and vtop at the top, and a charge-injecting branch (CS, MS2, MS1) was added on vtop. The figures are from `make refcore-sweep` and `signoff sim` on the schematics, with the drawn wells counted.

**An upper diode of D1's size made vcore too slow.** Its gate load put vcore's time constant at ss and -20 C at 0.303 ms. D2 is drawn at the density that D1 then had (2.8 um by 3.3 um) with a quarter of its area (1.4 um by 1.65 um), which gives 0.293 ms. D1 was later lengthened to 6 um and D2 kept.

**The first cut-off tripped below vtop's final value.** A single NMOS with its gate on vtop tripped at 0.65 V at ss and -20 C, because an hv NMOS already passes 1 nA at 0.53 V of Vgs. vtop stalled there, and vcore was 0.22 V at 1.5 ms. A diode-connected NMOS under it raised the trip, and that pair was then replaced (below).

**A trip above the final value overshot in the 1 ms ramp.** CS's coupling current must flow through the cut-off device, which held vtop at the trip for the whole ramp, and vcore overshot by 9.5 %. CS went from 100 fF to 54 fF.

**The fall of MS2's gate coupled into the core.** Through the vtop-gated cut-off's gate-drain capacitance it left vcore 1 mV to 2.4 mV low for milliseconds, and at slow_cold the macro's power-up ended 5.6 mV low on vout, so the startup bench gave no figure. The cut-off is now one NMOS gated by vcore (MS1).

**MS2's gate floated at DC.** The stack's cut-off carried no current, so vin reached vcore through CS and the rejection at 1 kHz fell from -26.9 dB to -20.7 dB. MS1 on vcore holds the gate at vss at every point (0.000 V at all 18 operating points), which gives -27.0 dB.

**The block bench's 1 ms ramp stopped on a too small timestep** at 0.45 ms, in a well diode, for some sizes. The bench retries that ramp with largest steps of 1 us and 0.5 us.

**A wider MS2 (4 um by 1 um) landed vcore worse at 1.8 V.** The cause was not found, and MS2 stays at 0.6 um by 1 um.

## Layout rules script

**The wide-metal check first found no violation at all.** KLayout's separation check between a metal layer and its own wide part shields each edge with the coincident edge of the wide part, so two 0.4 um lines 0.2 um apart passed. Shielding is now off in that check, and the generated cases in tests/cases/rules (a violation of each rule, a notch in one shape, runs exactly at the limit, both orders of two violations) hold it.

## Layouts

**The amplifier's input-pair well failed DRC.** The net1 well enclosed its ring of well ties by 0.4 um, and inside the thick-oxide marker the kit asks for 0.62 um (NW.e1, 8 errors). The margin is now 0.7 um. The planted layout fault `tests/faults/pair_well_margin.patch` returns one side to 0.4 um.

**The substrate-tie ring of the amplifier broke pSD spacing.** At the ring's joints a 0.3 um gap in Activ left the pSD of neighbouring strips 0.24 um apart, against 0.31 um (pSD.b, 12 errors). A pSD bridge now closes each joint.

**The core's well ties broke the buried-layer rules.** ntap1 draws its own nBuLay, and the kit's deck derives a buried layer 1 um inside every well wider than about 3 um, so a tie near a well edge gave NBL.a to NBL.d errors. A tie at a well edge now has 1.24 um of well around it, or stays 1.5 um clear of the derived layer.

**MB1 and MB2 lay more than 20 um from a well tie at one end (LU.a).** Each now has a tie at both ends.

**A strip of substrate ties reached vss only through the substrate.** LVS found vss open. MSKB's source metal now runs down to the bottom rail.

**A dummy tied wholly to vss took the substrate's junction.** In the extraction it got a source area of 113.5 um² and 468 um of perimeter. The dummies beside D1 are tied wholly to vcore instead.

**D1 drawn as two 1.4 um fingers read vcore 0.68 % low.** The narrow fingers shift the threshold, which left fast_hot 0.8 mV above the 0.45 V floor. D1 is one 2.8 um finger between two tied-off dummies of the same size, and the extracted vcore lies within 0.1 mV of the schematic's.

**The drawn core lost 2.4 dB of supply rejection at slow_cold.** In the first whole run on the extracted core, psrr_1k read 44.56 dB at slow_cold and 1.8 V (47.0 dB on the schematics). vcore's Metal2 track ran 0.6 um beside vbody's for 13 um, which coupled 0.97 fF from a node that follows vin into vcore, and through the buffer and the bias generator into the amplifier's bias. Runs with only one block extracted gave 46.5 dB (amplifier) and 44.7 dB (core). The vcore track now runs 1.6 um clear of vbody (0.37 fF), and the row reads 46.2 dB (`signoff sim`, slow_cold, 1.8 V).

**A via pad 0.01 um short of its Metal2 track opened vcore.** The pad is now aligned to the track (M2.b, M2.d).

**Block benches could not list the bias generator.** A row whose deck uses a listed cell without a layout is not judged on the extracted netlist. The amplifier's and the core's block benches therefore copy the bias generator's output branches (its rhigh R_B and its own diodes) with ideal 1:1 mirrors, and those copies must follow yarlo_bias.

## Error model

**The blocks' deck found no operating point from zero.** It holds yarlo_bias, yarlo_refout, yarlo_ea, yarlo_pass and yarlo_divider on an ideal vcore, and Newton, gmin and source stepping and the transient operating point all failed, as in the plain decks. It now starts from the node voltages of the macro's own power-up, renamed onto the blocks.

**One slope factor per device left the model 0.24 % off at tt.** M1's body-effect slope changes with the forward bias, so a slope fitted over two decades gave M1 5 % too much current. Each law is now fitted again within half a decade of its own operating current, with its threshold held, which gave 0.0014 %.

**The junction fit was 3.7 % low at slow_cold.** It averaged the slopes of the two junction geometries but kept each geometry's own intercept. The geometries now share one slope and keep an intercept each.

**MC1's fit failed at fast_hot.** A 1.5 pA drain-junction leakage floors the sweep at 85 C. Points within 30 times of the sweep's minimum are dropped in the first fit only, since doing so in the refit broke MB2, whose lowest points are channel current.

**A guess of M4's drain above vbody crashed the solve at fast_hot.** nd4 is now solved by bracketed Newton between vss and vbody.

**The refit window was too wide at fast_hot (0.31 %).** Half a decade of reach and 0.15 decade of weighting gave 0.022 %.

**vcore was 0.4 mV high at slow_cold.** ngspice's default abstol of 1 pA left the 8 pA D1 sweep 0.7 % off, while an operating point at the same voltages was exact. The model's decks use abstol of 1 fA.

**The model bench stopped on the drawn core.** It printed the core's branch currents from device probes such as M1's ids, and the extraction renames the devices. It now prints only the core's nets beside the model's.

**A law scaled by W/L from one size missed resized cores.** With each PMOS law fitted at its designed size alone, the model lay 1.28 % off the transistors with M4 at 0.75 um and 0.60 % off with M4 at 3 um (`make model-heldout`, tt). The threshold and slope factor change with L. Each law now has length and width terms, fitted at four sizes of each device.

**First-order 1/L terms alone were not enough.** They left M1's current 2.5 % off at its designed size and M4C's 1.3 % off. Terms in 1/L² for the threshold and slope factor bring every device within 0.2 % at its operating current at every fitted size.

**The blocks' deck failed at one value of vcore at fast_cold.** Its operating point failed at vcore 0.415589 V and converged at 0.4151 V and 0.4158 V. The bench retries 0.2 mV and 0.5 mV either side and takes the buffer's offset at the vcore that it used.
