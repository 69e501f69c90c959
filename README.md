# Yarlo

Yarlo is a trimmed 1.20 V, 10 mA low-dropout regulator hard macro for IHP SG13G2. It runs from a raw input of 1.8 V to 3.3 V, needs no external capacitor (100 pF of cap_cmim sits on the output), and is built only from sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors. Its reference is a nanoampere core in which the forward-biased bulk of the current-setting transistor M1 lowers its threshold. A 5-bit tap on the feedback divider is set once in production from a single reading of the output.

This is the first cut at transistor level. It regulates at the typical corner, and its open items are listed in `signoff/pending` and in the table below. In this cut the reference's loop is closed by hv NMOS mirrors, so the core is not yet the PMOS-only core that the specification asks for.

## Block diagram

```text
 vin ──┬──────────────┬──────────────┬────────────────────┬──────────────┐
       │              │              │                    │              │
 ┌─────┴─────┐ vcore ┌┴───────────┐ vref ┌─────────────┐  │  ┌───────────┴─┐
 │ refcore   ├──────►│ refout     ├──┬──►│ bias        │  │  │ pass        │
 │ M1 bulk   │       │ Mf-Cf,     │  │   │ OTA, R_B    │  │  │ hv PMOS,    │
 │ on vbody  │       │ speed-up   │  │   │ (rhigh)     │  │  │ Cc + Rz     │
 └─────┬─────┘       └────────────┘  │   └──────┬──────┘  │  └──┬───────┬──┘
       │                             │  vbp vbpc vbnc vbn │ gate│       │ vout
       │                             │   ┌──────▼──────┐  │     │       ├──► load
       │                             └──►│ inn    ea   │ out    │       │
       │                                 │ folded  ────┼────────┘       ├── 100 pF cap_cmim
       │                           fb ──►│ inp cascode │◄── isense      │
       │                            ▲    └─────────────┘                │
       │                            │    ┌──────────────────────────┐   │
       │                            └────┤ divider, rppd, 32 taps   │◄──┘
       │                                 │ trim0..trim4             │
 vss ──┴─────────────────────────────────┴──────────────────────────┴──
```

The pass stage inverts, so fb drives the amplifier's non-inverting input and vref its inverting input.

## Results

Figures are from the schematics (xschem netlists with junction areas from the kit's defaults or, for M1 and M5, explicit ones, and estimated wire loads in `spice/yarlo.spice`). Both columns come from one whole `signoff run signoff/yarlo.toml` on these circuits (1428 s on 8 cores). The typical column is tt, 27 C, and the last column gives the other locked corners, slow_cold (ss, 1.8 V, -20 C) and fast_hot (ff, 3.3 V, 85 C). Nothing is extracted from a layout yet.

| Row | Limit | Typical (tt) | Other corners |
|---|---|---|---|
| regulation_tt, untrimmed error at code 16, tt | 2.5 % | 0.044 % | (tt only) |
| regulation, untrimmed error at code 16 | 6 % | 0.044 % | fast_hot 7.07 %; slow_cold gives no figure, the reference does not start |
| untrimmed_spread, sigma/mean over 30 samples | 1.5 % | 1.83 % | (tt only) |
| trimmed_accuracy, error after trim, 30 samples | 2.5 % | 0.35 % | fast_hot gives no code (reading 1.34 V, outside the window); slow_cold no figure |
| dropout_accuracy, 1.8 V and 10 mA against the trimmed value | 1 % | 0.002 % | fast_hot no code; slow_cold no figure |
| phase_margin, 10 uA to 10 mA, 1.8 V and 3.3 V | 45 deg | 69.8 deg | fast_hot 58.0 deg; slow_cold no figure |
| bias_loop_pm | 45 deg | 59.5 deg | fast_hot 59.5 deg; slow_cold no figure |
| psrr_1k, 10 mA, 1.8 V and 3.3 V | 45 dB | 32.1 dB | fast_hot 58.4 dB; slow_cold no figure |
| startup, 2 ms after a 10 us ramp to 3.3 V | 2 % | 0.0 % | fast_hot and slow_cold give no figure (operating point off regulation, or no start) |
| startup_slow_ramp, 20 ms after a 1 ms ramp | 2 % | 0.0 % | as for startup |
| quiescent, zero load, 3.3 V | 70 uA | 37.1 uA | (tt only) |
| model_agreement | 0.5 % | not built | not built |
| noise, 10 Hz to 100 kHz (stretch, estimate from .noise) | 300 uVrms | 572 uVrms | fast_hot 312 uVrms |
| load_step_undershoot, 0.1 to 5 mA in 1 us (stretch) | 300 mV | 239 mV | fast_hot 251 mV |

The error model, the layouts of yarlo_refcore and yarlo_ea, the planted faults and the datasheet are not built yet.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 V to 3.3 V | raw input, supplies every block |
| vss | ground | 0 V | |
| vout | output | 1.20 V, 0 to 10 mA | regulated output, 100 pF on chip |
| trim0..trim4 | input | 0 or vin, static | divider tap code; open pins read as code 16 (10000b) once vout is up |

A higher code gives a higher output. Each step is 0.37 % to 0.41 % of the output, and the window runs from -5.9 % (code 0) to +6.2 % (code 31) of the output at code 16.

## Using it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with its shared library, xschem, Python 3 with pytest, and `signoff`, the sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```sh
make          # netlists the leaves and prints the typical results, bench by bench (about 12 minutes)
make check    # what CI runs: the Python tests, then signoff run on every configuration in signoff/
```

A whole `signoff run` takes about 24 minutes on 8 cores. The block benches run outside CI:

| Target | Bench | What it prints |
|---|---|---|
| `make refcore-sweep` | `benches/refcore_sweep.py` | the reference at tt, ss and ff, each at -20 C, 27 C and 85 C |
| `make loop-block` | `benches/loop_block.py` | bias, amplifier and pass device with an ideal 0.5 V reference |
| `make divider-block` | `benches/divider_block.py` | all 32 codes against the step table, pin pulls and leakage |

## Trim

The production reading is taken at code 16, 27 C, 2.5 V input and 5 mA load. `python3 -m yarlo.trim READING` prints the code whose predicted output lies nearest 1.20 V, from the step table `yarlo/steps.csv`. A missing, garbled or out-of-window reading (outside 1.130 V to 1.274 V, judged to 1 mV) is refused with a non-zero exit and no code. The step table is generated from the divider model by `python3 -m yarlo.divider --vref 0.5020 --write`, which also types out `xschem/yarlo_divider.sch`. The value 0.5020 V is the simulated vref at tt (the refcore sweep below), so the untrimmed output sits at 1.20 V at tt.

## How the benches reach an operating point

The macro has several stable DC states, and ngspice's Newton iteration from zero lands in any of them, or fails and falls back to a short transient that leaves vref far from its value. Every macro bench therefore ramps the supply, lets the macro settle for 3 ms, keeps every node voltage as a nodeset, and runs its operating point from there (`yarlo/bench.py`). A bench refuses a result whose operating point falls back to a transient, or that leaves the powered-up state. The start-up benches compare the output 2 ms (or 20 ms) after a ramp from zero with that regulated operating point, and print no figure when the operating point itself is more than 6 % from 1.20 V. The quiescent bench prints no figure unless the output regulates. DC loads are resistors of 1.2 V divided by the load current, because an ideal current sink drives vout negative while the loop is not regulating.

## Reference block

The reference was run alone, with yarlo_refout and the two amplifier gates as its load, by `make refcore-sweep` on these schematics. Currents are in nA, voltages in V, and the line figure is the change of vref from 1.8 V to 3.3 V. The ss and -20 C row is not a valid operating point: the core has not started after 25 ms and collapses to its zero-current state.

| Point | vref | Vsg each diode | vin - vbody | Right branch | M4 | M1 source-bulk | M3 | Line (mV/V) | vin to vref at 1 kHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C, 3.3 V | 0.4755 | 0.238 | 0.251 | 0.052 | 0.105 | 3.4e-7 | 0.105 | -0.09 | -61.5 |
| tt, 27 C, 3.3 V | 0.5020 | 0.251 | 0.267 | 2.23 | 4.48 | 1.2e-4 | 4.50 | -0.11 | -40.7 |
| tt, 85 C, 3.3 V | 0.5110 | 0.256 | 0.282 | 54.8 | 128 | 0.065 | 128 | -0.09 | -63.4 |
| ss, -20 C, 1.8 V | (0.738) | | 0.011 | 0.000 | 0.005 | 3.5e-10 | 0.000 | 173 | -62.2 |
| ss, 27 C, 1.8 V | 0.4401 | 0.220 | 0.236 | 0.252 | 0.504 | 5.4e-5 | 0.504 | -0.13 | -50.5 |
| ss, 85 C, 1.8 V | 0.4683 | 0.234 | 0.256 | 11.0 | 22.9 | 0.032 | 22.8 | -0.14 | -51.3 |
| ff, -20 C, 3.3 V | 0.5449 | 0.273 | 0.286 | 0.86 | 1.73 | 8.2e-7 | 1.73 | -78.7 | -38.9 |
| ff, 27 C, 3.3 V | 0.5633 | 0.282 | 0.300 | 20.9 | 44.6 | 2.8e-4 | 44.7 | -0.08 | -57.5 |
| ff, 85 C, 3.3 V | 0.5374 | 0.269 | 0.310 | 239 | 760 | 0.14 | 761 | -0.05 | -69.1 |

Against the reference budgets of the design, this first cut meets vref at tt, the line figure at every valid point except ff and -20 C (where the 1.8 V operating point jumps to a second loop state), and the leakage at 85 C (0.23 % into vbody). It misses the drift (-5.3 % and +1.8 % at tt, +6.4 % at ss and 85 C, -3.3 % and -4.6 % at ff), the process shift (-12.3 % at ss, +12.2 % at ff), vref at ss and ff at 27 C (0.440 V and 0.563 V), the current floor and spread (no start at ss and -20 C, 107 times tt at ff and 85 C), the 1 kHz rejection at every point but ff and 85 C, and the settling from a 10 us ramp at tt and -20 C (+19.7 % at 1.5 ms) and at ss. M1's forward source-bulk current stays 3.7 to 5.5 decades under M3's current at every valid point.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, and the scripts that type out the generated ones |
| `spice/yarlo.spice` | hand-written top level with the output capacitor and wire loads |
| `benches/` | macro benches for signoff and the block benches |
| `yarlo/` | trim procedure, divider model, step table, simulation helpers |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, with their own inputs in `tests/cases/` |
| `doc/` | design review and design failures |
