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

**A phase margin of about 450 degrees was printed at 10 mA.** The sense path forms a local positive loop, which puts a right-half-plane pole near 1 Hz into the loop gain measured at the amplifier input, and the unwrapped phase then sits 360 degrees high at the crossing. The closed loop is stable (10 uV peak to peak in a 10 mA transient at tt). The loop benches now wrap the phase to the distance from -180 degrees.

**An ideal current load defeated the operating point.** With a bare current source on vout, the operating point failed at ss, -20 C, 1.8 V and 10 mA although a DC sweep reaches the same solution. The block bench loads vout with a resistor of 1.2 V divided by the load current.

## Feedback divider

**Pull devices with their gates on vin misbehaved in a fast ramp.** They needed 2 mm of channel to stay under 0.1 uA (four 500 um devices still gave 66 nA at ff, -20 C). In a 10 us vin ramp their channel charge (about 600 um2 of gate on a pin of about 50 fF) drove the stack nodes to 10 V and the open pins to -5 V and 3.4 V, and the code was wrong for 60 us to 70 us. The pull-downs now have their gates on vout (0.3 um by 100 um), and one more such device is mirrored into a PMOS pull-up for trim4. The pins settle in under 10 us.

**The divider ratio spread was over its share with 2 um units.** Units of 2 um by 5.68 um gave a code-16 ratio sigma of 0.063 % over 20 samples against a 0.05 % share. Units of 3 um by 8.64 um give 0.036 % to 0.041 %.

**The model read rppd 0.28 % high.** The xschem symbol's value adds 6 nm to w, and the model card adds its own 6 nm as well. The divider model now adds 12 nm and agrees with ngspice to 3e-8.

**A bench figure went missing without an error.** Lines printed with `print v(trim0)` do not match the `name = value` form that the bench reads, so the figure was simply absent. The bench now assigns each value with `let` first.

**A DC test current into fb started gmin stepping.** fb is a high-impedance node, so the bench now measures its source resistance with an AC test current at 1 Hz.
