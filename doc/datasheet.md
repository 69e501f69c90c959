# Yarlo 1.20 V, 10 mA LDO macro for IHP SG13G2

Yarlo is a low-dropout regulator hard macro that gives 1.20 V at up to 10 mA from an input of 1.8 V to 3.3 V, from -20 C to 85 C. It needs no external capacitor, because 100 pF of cap_cmim sits on the output, and it is built only from sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors, so it runs from the raw input. A 5-bit code on static pins sets the feedback divider's tap once in production, from a single reading of the output. After that trim the output stays within 2.5 % of 1.20 V over input, load and temperature.

The reference is a nanoampere PMOS core in which the forward-biased source-bulk junction of the current-setting transistor M1 lowers its threshold. A unity-gain buffer and an Mf-Cf filter follow it, and a folded-cascode amplifier drives an hv PMOS pass device with Miller compensation. The reference core (yarlo_refcore) and the error amplifier (yarlo_ea) are drawn; the other blocks are still schematics.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 V to 3.3 V | raw input, supplies every block |
| vss | ground | 0 V | |
| vout | output | 1.20 V, 0 to 10 mA | regulated output, 100 pF on chip |
| trim0..trim4 | input | 0 or vin, static | divider tap code, trim4 the most significant bit; open pins read as code 16 (10000b) |

## Operating conditions

| Quantity | Range |
|---|---|
| Input voltage | 1.8 V to 3.3 V |
| Temperature | -20 C to 85 C |
| Load current | 0 to 10 mA, DC |
| Trim pins | tied to vss or vin before power-up and held there |
| Load capacitance | none needed; the benches load vout with resistors and current steps only |

The macro has no enable pin and no current limit. Do not drive vout from outside.

@@ELECTRICAL@@

## Start-up

The output follows the input from power-up. While the bias generator starts, a clamp holds the pass gate at vin, and a supply detector keeps that clamp on until vin passes about 1.41 V (ss, -20 C), 1.23 V (tt) or 1.0 V (ff, 85 C). A delay then opens the bypass across the reference filter, and the output settles within 2 % in about a millisecond for a 10 us input ramp. The peak output during start-up is held to 1.32 V by a project row. A 100 us ramp to 1.8 V at slow_cold with a 120 Ohm load is not covered by a row and peaks at 1.381 V (schematics, before the core was drawn).

## Trim procedure

Trim each part once, at the tester point:

1. Tie the trim pins to code 16 (or leave them open), apply 2.5 V to vin at 27 C, and load vout with 5 mA.
2. Wait 10 ms after power-up. The reference filter settles slowly, and 10 ms leaves the reading within 0.043 % of the settled output at tt (`make trim-wait`, schematics).
3. Read vout in volts, to 0.1 mV or better.
4. Run `python3 -m yarlo.trim READING`. It prints the code whose predicted output lies nearest 1.20 V.
5. Tie the trim pins to that code.

A reading that is missing, not a plain number in volts, or outside 1.130 V to 1.274 V is refused with a non-zero exit and no code, because the part then lies outside the trim window. Each step moves the output by 0.37 % to 0.41 %, and the window runs from -5.9 % (code 0) to +6.2 % (code 31) of the output at code 16. The step table `yarlo/steps.csv` comes from the error model's divider and is written by `python3 -m yarlo.model --vref 0.4569 --write-steps`.

@@BUDGET@@

@@CURVES@@

## Limitations

These points are open and listed in `signoff/pending`:

- Where the resistors sit at the opposite corner to the transistors, the untrimmed output can lie outside the trim window (7.14 % high at ss with bcs resistors, 6.96 % low at ff with wcs, schematics, `make crossings`), and such a part cannot be trimmed.
- The error model predicts that fast parts can miss 2.5 % after trim at -20 C, a point that the sign-off corners do not judge.
- A 100 us ramp to 1.8 V at slow_cold with 120 Ohm peaks at 1.381 V.
- The reference's bias chain is sunk from the bias generator, so the reference is not loop-free, and the charge-injecting speed-up branch is not built.
