# Yarlo 1.20 V, 10 mA LDO macro for IHP SG13G2

Yarlo is a low-dropout regulator hard macro that gives 1.20 V at up to 10 mA from an input of 1.8 V to 3.3 V, from -20 C to 85 C. It needs no external capacitor, because 100 pF of cap_cmim sits on the output, and it is built only from sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors, so it runs from the raw input. A 5-bit code on static pins sets the feedback divider's tap once in production, from a single reading of the output. After that trim the output stays within 2.5 % of 1.20 V over input and load at each of the five sign-off corners, which span -20 C to 85 C, for every part whose reading lies inside the trim window. Parts whose resistors sit at the opposite corner to their transistors can read outside it (see Limitations).

The reference is a nanoampere PMOS core in which the forward-biased source-bulk junction of the current-setting transistor M1 lowers its threshold. It ends in a stack of two diode-connected PMOS, with the reference at the tap, and a charge-injecting branch speeds its start. A unity-gain buffer and an Mf-Cf filter follow it, and a folded-cascode amplifier drives an hv PMOS pass device with Miller compensation. The reference core (yarlo_refcore) and the error amplifier (yarlo_ea) are drawn; the other blocks are still schematics.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 V to 3.3 V | raw input, supplies every block |
| vss | ground | 0 V | |
| vout | output | 1.20 V, 0 to 10 mA | regulated output, 100 pF on chip |
| trim0..trim4 | input | 0 or vin, static | divider tap code, trim4 the most significant bit; open pins read as code 16 (10000b) once vout is up |

## Operating conditions

| Quantity | Range |
|---|---|
| Input voltage | 1.8 V to 3.3 V |
| Temperature | -20 C to 85 C |
| Load current | 0 to 10 mA, DC |
| Trim pins | tied to vss or vin before power-up and held there |
| Load capacitance | none beyond the macro's own 100 pF. The phase margin is given with resistive loads, and capacitance added on vout lowers it |

With 100 pF added on vout, at 1.8 V and 10 uA, the phase margin falls to 49.6 deg at tt and to 40.8 deg (fast_hot) and 40.9 deg (slow_hot), under the 45 deg limit (scratch runs of the loop bench with the capacitor added, extracted core). The macro has no enable pin and no current limit. Do not drive vout from outside.

## Electrical characteristics

Every figure below comes from one whole `make check` run (a fresh clone of commit 40676e8) on the circuits of the fourth cut with the sequencer of the supply-step mend, unless its source says otherwise. In that run the reference core and the error amplifier are their extracted layouts (capacitance only), and the other blocks are schematics with estimated wire loads (source "extracted core"). "Model" marks a figure of the error model. The typical column is tt, 27 C, and the worst column is the worst over the five sign-off corners: tt (3.3 V, 27 C), slow_cold (ss, 1.8 V, -20 C, resistors and capacitors at their high corner), fast_hot (ff, 3.3 V, 85 C, resistors and capacitors at their low corner), fast_cold (ff, 3.3 V, -20 C, high corner) and slow_hot (ss, 1.8 V, 85 C, low corner). Rows marked stretch are estimates that gate nothing.

| Parameter | Conditions | Limit | Typical | Worst (corner) | Source |
|---|---|---|---|---|---|
| Output error, untrimmed | code 16, 1.8 V and 3.3 V, 0 and 10 mA, tt | 2.5 % | 0.229 % | | extracted core |
| Output error, untrimmed | code 16, 1.8 V and 3.3 V, 0 and 10 mA | 6 % | 0.229 % | 5.86 % (fast_cold) | extracted core |
| Untrimmed spread, sigma/mean | 30 mismatch samples, 2.5 V, 5 mA, code 16, tt | 1.5 % | 0.849 % | | extracted core |
| Output error after trim | each of 30 samples, 1.8 V and 3.3 V, 0 and 10 mA | 2.5 % | 0.22 % | 1.44 % (fast_hot); 2 samples at fast_cold and 3 at slow_hot refused | extracted core |
| Output at 1.8 V and 10 mA against the output at 2.5 V and 5 mA | same corner and code, each corner | 1 % | 0.029 % | 0.043 % (slow_hot) | extracted core |
| Phase margin | 10 uA to 10 mA, 1.8 V and 3.3 V | 45 deg | 64.1 deg | 55.5 deg (fast_hot) | extracted core |
| Bias loop phase margin | 1 mA | 45 deg | 69.1 deg | 67.4 deg (fast_cold) | extracted core |
| PSRR at 1 kHz | 10 mA, 1.8 V and 3.3 V | 45 dB | 51.9 dB | 48.9 dB (fast_cold) | extracted core |
| Settling after a 10 us ramp to 3.3 V | 2 ms after the ramp, no load and 120 Ohm | 2 % | 0.118 % | 0.164 % (fast_cold) | extracted core |
| Settling after a 1 ms ramp to the supply | 20 ms after the start of the ramp, no load | 2 % | 0.061 % | 0.061 % (tt) | extracted core |
| Peak output, 10 us ramp (project row) | no load and 120 Ohm | 1.32 V | 1.261 V | 1.304 V (slow_hot, 120 Ohm) | extracted core |
| Peak output, 1 ms ramp (project row) | no load | 1.32 V | 1.262 V | 1.275 V (slow_hot) | extracted core |
| Settling after a load step (project row) | a tenth of 10 uA, 1 mA and 10 mA, into 1 mV | 100 us | 2.2 us | 2.5 us (slow_cold) | extracted core |
| Settling after a 10 ms ramp to 1.8 V (project row) | 2 ms after the ramp, 10 mA, against the settled output | 2.5 % | 0.013 % | 0.160 % (slow_hot) | extracted core |
| Settling after a supply dip (project row) | 3.3 V to 1.0 V for 100 us, 10 us edges, 10 mA, 2 ms after the return | 2.5 % | 0.101 % | 0.116 % (fast_hot) | extracted core |
| Tester reading after a 20 ms ramp (project row) | 27 C, 2.5 V, 5 mA, code 16, 10 ms after the ramp, against the settled output | 0.1 % | 0.021 % | 0.042 % (fast_hot) | extracted core |
| Output below half after a supply rise (project row) | 1.8 V to 3.3 V in 10 us and in 1 us, 10 mA, from regulation | 0 us | 0 us | 0 us | extracted core |
| Back within 2.5 % after that rise (project row) | from the start of the rise | 20 us | 10.2 us | 201.0 us (fast_cold), not met | extracted core |
| Quiescent current | zero load, 3.3 V, tt | 70 uA | 37.0 uA | | extracted core |
| Model against transistors | untrimmed output at code 16, each corner | 0.5 % | 0.037 % | 0.041 % (slow_cold) | model and extracted core |
| Output noise (stretch) | 10 Hz to 100 kHz, 10 mA, estimate from .noise | 300 uVrms | 84.2 uVrms | 102.9 uVrms (slow_hot) | extracted core |
| Undershoot (stretch) | 0.1 mA to 5 mA in 1 us | 300 mV | 234.9 mV | 260.7 mV (slow_hot) | extracted core |

The drawn blocks are also judged alone in their own configurations, from their extracted layouts: the amplifier's open-loop DC gain is 89.0 dB at tt and 76.3 dB at worst (slow_hot) against 72 dB, and the core's vcore lies between 0.4563 V (fast_cold) and 0.5075 V (slow_hot) against 0.45 V to 0.55 V. The amplifier occupies 13,663 um² and the core 6,363 um².

## Start-up

The output follows the input from power-up. While the bias generator starts, a clamp holds the pass gate at vin, and a supply detector keeps that clamp on until vin passes about 1.43 V (slow_cold), 1.24 V (tt and slow_hot), 1.21 V (fast_cold) or 1.01 V (fast_hot). Once the clamp has let go, the detector's threshold falls by 53 mV (slow_cold) to 90 mV (fast_hot), so the output's own current through the supply's resistance cannot turn the clamp on again. These thresholds come from 8 ms supply ramps without load (scratch runs of the macro, extracted core). The detector drives a node of its own (settled) that sits on 1 pF to vss, so it starts low. The clamp's control (ready) sits on 1 pF to vin and is pulled to vss through an inverter while settled is low, and once released it follows vin, so a supply step does not turn the clamp on.

The bypass across the reference filter stays closed until the output regulates. A detector compares the divider's feedback with the buffered reference. While the feedback lies more than 17 mV (slow_cold) to 27 mV (fast_hot) below it, about 4 % to 6 % of the output (DC sweeps of the detector's devices alone, with a mismatch sigma of 3.2 mV over 40 seeds at tt; scratch runs), or while the supply detector holds the clamp, a delay capacitor is held discharged. Once both let go, a current from the bias generator charges it, and the bypass opens 0.4 ms (fast_hot) to 1.4 ms (slow_cold) later (10 us ramps, scratch runs of the macro, extracted core), at an NMOS threshold that does not follow vin. A dip of the supply under the detector's threshold, or of the output out of the detector's band, discharges the capacitor and closes the bypass, so the filter never keeps a reference taken while the loop was not regulating.

After a 10 us input ramp to 3.3 V the output passes half its value between 83 us (slow_hot) and 236 us (fast_cold) with 120 Ohm of load and lies within 0.164 % of its final value 2 ms after the ramp at every corner (whole run, extracted core), and the bypass opens 0.52 ms (fast_hot) to 1.64 ms (slow_cold) after the ramp (scratch reruns of the whole run's start-up decks at 120 Ohm, extracted core). The start-up curve below is from the previous cut's run. 2 ms after a 10 ms ramp to 1.8 V at 10 mA it lies within 0.160 % of its settled value, and 2 ms after the input returns from a dip to 1.0 V for 100 us (10 us edges, 10 mA) within 0.116 % (project rows startup_10ms and supply_dip, every corner, whole run, extracted core).

A rise of the input from 1.8 V to 3.3 V in 10 us or in 1 us at 10 mA leaves the output above half its value throughout (project row supply_step_off, every corner, whole run, extracted core). The output rises with the edge, to 1.250 V in the 10 us rise and 1.726 V in the 1 us rise at tt, and is back within 2.5 % 10.1 us to 10.2 us after the start of the rise at tt, fast_hot and slow_hot (the row's bench in the whole run, extracted core). At the cold corners the rise lifts vcore by 49 mV (slow_cold) and 30 mV (fast_cold) (scratch reruns of the row's decks). The feedback then lies below vbuf by more than the regulation detector's margin, the detector closes the bypass, and vref follows vcore while it recovers, so the output stays more than 2.5 % high for 86 us (slow_cold) and 201 us (fast_cold) against the 20 us of project row supply_step_settle (whole run, extracted core), which is listed in `signoff/pending`. A fall from 3.3 V to 1.8 V in 1 us dips the output to between 0.27 V (fast_cold) and 0.79 V (slow_hot) for less than 1 us, and a fall in 10 us by 3.8 % to 6.9 % (scratch runs of the same bench with the edges reversed, extracted core).

On ramps slower than the rows' the bypass can open while vin still climbs out of dropout with the output just inside the detector's band. 2 ms after a 100 ms ramp to 1.8 V at 120 Ohm, vref sits 1.31 mV (fast_hot) and 1.67 mV (slow_hot) above the buffer's output, 0.27 % and 0.33 % of the output (scratch runs, extracted core). The peak output during the 10 us and 1 ms start-ups is held to 1.32 V by project rows. A 10 us ramp to 1.8 V at slow_cold with 120 Ohm is not covered by a row and peaks at 1.335 V (scratch run, extracted core), and a supply that falls slowly through the detector's threshold stops the simulator at slow_hot, so that case has no figure there. Both are listed in `signoff/pending`.

## Trim procedure

Trim each part once, at the tester point:

1. Tie the trim pins to code 16 (or leave them open), apply 2.5 V to vin at 27 C, and load vout with 5 mA.
2. Ramp vin from zero to 2.5 V within 20 ms, then wait 10 ms after the ramp ends. The reference filter settles slowly, and 10 ms leaves the reading within 0.060 % of the settled output at tt after a 100 us ramp (`make trim-wait`, schematics) and within 0.041 % at every corner after a 20 ms ramp (project row trim_slow_ramp, extracted core). The trim bench has not been run with a slower ramp.
3. Read vout in volts, to 0.1 mV or better.
4. Run `python3 -m yarlo.trim READING`. It prints the code whose predicted output lies nearest 1.20 V.
5. Tie the trim pins to that code.

A reading that is missing, not a plain number in volts, or outside 1.130 V to 1.274 V is refused with a non-zero exit and no code, because the part then lies outside the trim window. In that step table each step moves the output by 0.37 % to 0.41 %, and the window runs from -5.9 % (code 0) to +6.2 % (code 31) of the output at code 16 (model). The step table `yarlo/steps.csv` comes from the error model's divider and is written by `python3 -m yarlo.model --vref 0.4861 --write-steps`.

## Error budget

The error model (`yarlo/model.py`) solves the reference core from device laws fitted in ngspice at each corner and agrees with the transistors to within 0.049 % over tt, ss and ff, -20 C to 85 C and 1.8 V to 3.3 V (`make model-spread`, extracted core). It adds the mismatch spreads, measured over 30 samples at tt, 27 C and 2.5 V, and the reading noise, and trims 2000 seeded parts with the procedure above. The ss and ff corners count as three sigma of process spread in that run, which is the model's assumption, and the passives follow the transistors' side.

| Term | One sigma | Source |
|---|---|---|
| Reference (vcore) | 0.304 % | 30 mismatch samples, schematic netlists |
| Amplifier offset | 0.819 mV at the feedback input | same samples |
| Divider gain | 0.041 % | same samples |
| Reading noise | 84.5 uVrms | noise bench at tt, 2.5 V, extracted core |

| | Predicted by the model | Measured on transistors |
|---|---|---|
| Untrimmed spread, sigma/mean at tt | about 0.35 % from these terms | 0.849 % over 30 samples (extracted core) |
| Error after trim at 27 C, worst | 0.238 % | 0.22 % at tt (30 samples, whole run) |
| Error after trim at 85 C, worst | 1.183 % | 1.44 % at fast_hot (30 samples) |
| Error after trim at -20 C, worst | 1.530 %, no part beyond 2.5 % | 1.29 % at fast_cold (28 read samples), 0.49 % at slow_cold |

The model's terms leave out the mismatch of the buffer between vcore and vbuf, and its mismatch run draws other samples than the whole run. Either may explain why it predicts less untrimmed spread than the transistors show; neither has been checked. It also leaves out the passives on the other side of the transistors, where the whole run refuses 2 of 30 samples at fast_cold and 3 of 30 at slow_hot at the trim window.

## Curves

The curves were drawn from the whole run of the previous cut (a fresh clone of commit 844397e), before the sequencer was mended, and have not been redrawn since. They come from that run, except the output against temperature, which comes from `make datasheet-temps` (the regulation bench at 2.5 V and 5 mA, at -20 C, 0 C, 27 C, 55 C and 85 C on each corner's process and passives, extracted core). `make plots` draws them with `doc/plots.py`.

The untrimmed output at code 16 against temperature. The trim at 27 C removes each part's offset, so the curve's shape is what the trimmed part keeps. From 27 C the fast part with bcs passives falls by 1.38 % at -20 C and rises by 1.17 % at 85 C, and the slow part with wcs passives falls by 0.90 % at 85 C.

![Output against temperature](output_temperature.png)

Supply rejection at 10 mA. The dashed line is the 45 dB limit at 1 kHz.

![PSRR](psrr.png)

Loop gain and phase of the regulation loop at tt and 3.3 V, at the lightest and heaviest load.

![Loop gain](loop.png)

Start-up with a 10 us input ramp to 3.3 V and 120 Ohm of load. The clamp holds the pass gate until the bias generator has started, and the output rises once the reference is up.

![Start-up](startup.png)

The untrimmed error at the tester point over 30 mismatch samples at tt, and the worst error of each sample after trim at each corner.

![Histograms](histograms.png)

## Layout

The reference core (138.8 um by 45.8 um, 6,363 um²) and the error amplifier (144 um by 95 um, 13,663 um²), as measured by signoff's LVS in the same whole run, are drawn with the kit's PCells by `layout/yarlo_refcore.py` and `layout/yarlo_ea.py`. Both pass the kit's DRC, match their schematics in LVS, and pass the project's own check of substrate-tie distance and wide-metal spacing (`layout/rules.py`). The core's M1 has its source drawn 5.71 um long, which sets its source-bulk junction (60 um²). The diode stack is one row of dummy, D1's first finger, D2, D1's second finger and dummy, each in its own well. The amplifier's input pair is drawn in common centroid (dummy, M1, M2, M2, M1, dummy) in its own well.

![yarlo_refcore](yarlo_refcore_layout.png)

![yarlo_ea](yarlo_ea_layout.png)


## Limitations

These points are open and listed in `signoff/pending`:

- Where the resistors sit at the opposite corner to the transistors, the reference's process shift at 27 C is -4.6 % (ff with wcs resistors) and +5.4 % (ss with bcs), and with mismatch some parts read outside the trim window and cannot be trimmed: 2 of 30 samples at fast_cold and 3 of 30 at slow_hot in the whole run.
- The reference moves by up to 1.56 % when every rhigh resistor moves by 25 %, and drifts by up to -1.32 % (ff, -20 C) from 27 C, against budgets of 1 % and 0.9 %.
- A 10 us ramp to 1.8 V at slow_cold with 120 Ohm peaks at 1.335 V, over the 1.32 V that the start-up rows hold (scratch run, extracted core).
- After a rise of the input from 1.8 V to 3.3 V in 10 us the output stays more than 2.5 % high for 86 us at slow_cold and 201 us at fast_cold (whole run, extracted core), because the reference core follows the step and the bypass passes it to vref. Supply edges of 1.5 V in 1 us move the output by up to 0.69 V up (whole run) and 0.86 V down (scratch runs with the edge reversed), both at fast_cold on the extracted core.
- A supply that falls slowly through the detector's threshold stops the simulator at slow_hot, so its behaviour there is not known.
- The reference's bias chain is sunk from the bias generator, so the reference is not loop-free (loop gain 0.105 through the buffer).
- The settling of the reference depends on M1's junction area: a junction a third or half its drawn size did not settle within 25 ms in simulation.
