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
