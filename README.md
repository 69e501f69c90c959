# Yarlo

Yarlo is a trimmed 1.20 V, 10 mA low-dropout regulator hard macro for IHP SG13G2. It runs from a raw input of 1.8 V to 3.3 V, needs no external capacitor (100 pF of cap_cmim sits on the output), and is built only from sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors. Its reference is a nanoampere core in which the forward-biased bulk of the current-setting transistor M1 lowers its threshold. A 5-bit tap on the feedback divider is set once in production from a single reading of the output.

This is the second cut at transistor level, on schematics. Its reference is a PMOS body-effect core whose bias chain is sunk by hv NMOS devices from the bias generator, a buffered Mf-Cf filter whose pseudo-resistor is held by a replica, a bypass that a power-on delay opens, and an amplifier and pass device without a load sense path. What is still open is listed in `signoff/pending` and in the tables below.

## Block diagram

```text
 vin ──┬──────────────┬─────────────────┬─────────────────────┬──────────────┐
       │              │                 │                     │              │
 ┌─────┴─────┐ vcore ┌┴──────────────┐ vbuf ┌─────────────┐   │  ┌───────────┴─┐
 │ refcore   ├──────►│ refout        ├─────►│ bias        │   │  │ pass        │
 │ M1 bulk   │       │ buffer, Mf-Cf,│      │ OTA, R_B    │   │  │ hv PMOS,    │
 │ on vbody  │◄──┐   │ bypass, delay │      │ (rhigh)     │   │  │ Cc + Rz,    │
 └─────┬─────┘   │   └──┬─────────┬──┘      └──────┬──────┘   │  │ clamp       │
       │         │      │ vref    │ ready          │          │  └──┬───────┬──┘
       │         │ vbn  │         └────────────────┼──────────┼────►│       │ vout
       │         └──────┼──── vbp vbpc vbnc vbn ◄──┘          │     │gate   ├──► load
       │                │   ┌─────────────┐                   │     │       │
       │                └──►│ inn    ea   │ out               │     │       ├── 100 pF cap_cmim
       │                    │ folded  ────┼───────────────────┼─────┘       │
       │              fb ──►│ inp cascode │                   │             │
       │               ▲    └─────────────┘                   │             │
       │               │    ┌──────────────────────────┐      │             │
       │               └────┤ divider, rppd, 32 taps   │◄─────┼─────────────┘
       │                    │ trim0..trim4             │      │
 vss ──┴────────────────────┴──────────────────────────┴──────┴──
```

The pass stage inverts, so fb drives the amplifier's non-inverting input and vref its inverting input.

## Results

Figures are from the schematics (xschem netlists with the kit's default junction areas, explicit ones for the core's M1, and estimated wire loads in `spice/yarlo.spice`). They come from one whole `signoff run signoff/yarlo.toml` on these circuits and benches (1360 s on 8 cores, verdict SIGNOFF OPEN). The typical column is tt, 27 C, and the last column gives the other locked corners, slow_cold (ss, 1.8 V, -20 C) and fast_hot (ff, 3.3 V, 85 C). Nothing is extracted from a layout yet. A figure over several samples or conditions is the worst of them.

| Row | Limit | Typical (tt) | Other corners |
|---|---|---|---|
| regulation_tt, untrimmed error at code 16, tt | 2.5 % | 0.050 % (met) | (tt only) |
| regulation, untrimmed error at code 16 | 6 % | 0.050 % (met) | fast_hot 0.41 %, slow_cold 1.20 % |
| untrimmed_spread, sigma/mean over 30 samples | 1.5 % | 0.666 % (met) | (tt only) |
| trimmed_accuracy, error after trim, 30 samples | 2.5 % | 0.22 % (met) | fast_hot 0.67 %, slow_cold 0.57 % |
| dropout_accuracy, 1.8 V and 10 mA against the trimmed value | 1 % | 0.023 % (met) | fast_hot 0.033 %, slow_cold 0.024 % |
| phase_margin, 10 uA to 10 mA, 1.8 V and 3.3 V | 45 deg | 70.2 deg | fast_hot 62.8 deg; slow_cold 91.9 deg from 100 uA to 10 mA, no margin at 10 uA (negative DC loop gain) |
| bias_loop_pm | 45 deg | -126.4 deg | fast_hot -123.7 deg, slow_cold -127.1 deg (the loop gain leads by about 54 degrees at its crossing) |
| psrr_1k, 10 mA, 1.8 V and 3.3 V | 45 dB | 51.5 dB (met) | fast_hot 53.2 dB, slow_cold 46.4 dB |
| startup, 2 ms after a 10 us ramp to 3.3 V | 2 % | 0.058 % | fast_hot 0.039 %, slow_cold 12.6 % |
| startup_slow_ramp, 20 ms after a 1 ms ramp | 2 % | 0.039 % | fast_hot 0.018 %, slow_cold 5.53 % |
| quiescent, zero load, 3.3 V | 70 uA | 36.4 uA (met) | (tt only) |
| model_agreement | 0.5 % | not built | not built |
| noise, 10 Hz to 100 kHz (stretch, estimate from .noise) | 300 uVrms | 101.9 uVrms | fast_hot 98.3 uVrms, slow_cold 93.3 uVrms |
| load_step_undershoot, 0.1 to 5 mA in 1 us (stretch) | 300 mV | 241.7 mV | fast_hot 257.9 mV, slow_cold 236.4 mV |

The project adds three rows of its own in `signoff/yarlo.toml`:

| Row | Limit | Typical (tt) | Other corners |
|---|---|---|---|
| startup_overshoot, peak output in the 10 us start-up | 1.32 V | 1.898 V at no load, 1.294 V at 120 Ohm | fast_hot 1.721 V, slow_cold 1.903 V |
| startup_slow_overshoot, peak output in the 1 ms start-up | 1.32 V | 1.202 V | fast_hot 1.213 V, slow_cold 1.407 V |
| load_step_settle, settling into 1 mV after a load step at 10 uA, 1 mA and 10 mA | 100 us | 2.4 us (met) | fast_hot 2.1 us, slow_cold 2.7 us |

The error model, the layouts of yarlo_refcore and yarlo_ea, the planted faults, the corner crossings and the datasheet are not built yet.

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
make          # netlists the leaves and prints the typical results, bench by bench
make check    # what CI runs: the Python tests, then signoff run on every configuration in signoff/
```

A whole `signoff run` took 23 minutes on 8 cores. The block benches run outside CI:

| Target | Bench | What it prints |
|---|---|---|
| `make refcore-sweep` | `benches/refcore_sweep.py` | the reference at tt, ss and ff, each at -20 C, 27 C and 85 C |
| `make loop-block` | `benches/loop_block.py` | bias, amplifier and pass device with an ideal reference (not run on the second cut) |
| `make divider-block` | `benches/divider_block.py` | all 32 codes against the step table, pin pulls and leakage |

## Trim

The production reading is taken at code 16, 27 C, 2.5 V input and 5 mA load. `python3 -m yarlo.trim READING` prints the code whose predicted output lies nearest 1.20 V, from the step table `yarlo/steps.csv`. A missing, garbled or out-of-window reading (outside 1.130 V to 1.274 V, judged to 1 mV) is refused with a non-zero exit and no code. The step table is generated from the divider model by `python3 -m yarlo.divider --vref 0.4617 --write`, which also types out `xschem/yarlo_divider.sch`. The value 0.4617 V is vref at tt, derived from the output of the regulation bench at code 16 at tt, so the untrimmed output sits near 1.20 V at tt.

## How the benches reach an operating point

Every macro bench is a command bench in `benches/macro.py` (the trim bench in `benches/trim.py`) that drives one ngspice session through `benches/bench.py`. It ramps the supply, lets the macro settle, keeps every node voltage as a nodeset, and runs its operating point from there. The first attempts settle for 3 ms. When ngspice stops on a too small timestep in the first microseconds of the ramp, later attempts change the integration method, the ramp (10 us, 100 us or 1 ms) or the largest step, and when the output still moves at the end, the last attempts settle for 12 ms and 25 ms. The start-up benches likewise retry their transient from zero with the other method and a shorter step. At slow_cold the cold reference still creeps through Mf after 25 ms, so that state is kept as the nodesets and the operating point must then lie within 6 % of 1.20 V. A result whose operating point falls back to a transient one is refused.

Plain ngspice decks that find their operating point from a few nodesets were tried and are not built: at slow_cold the amplifier and pass device alone failed Newton, gmin and source stepping from exact nodesets (`doc/failures.md`).

Every macro bench prints its figures only when its operating point lies within 6 % of 1.20 V. The start-up benches compare the output 2 ms (or 20 ms) after a ramp from zero with the regulated operating point, and also print the peak output. DC loads are resistors of 1.2 V divided by the load current, because an ideal current sink drives vout negative while the loop is not regulating. The configuration sets gmin to 1e-15 S, under the filter's conductance of about 1e-10 S.

## Reference block

The reference core was run with the bias generator that sinks its bias chain (the filter has no DC path, so vcore equals vref at DC) by `make refcore-sweep` on these schematics. Currents are in nA, voltages in V. The line figure is the change of vcore from 1.8 V to 3.3 V.

| Point | vcore | vin - vbody | Left branch | Right branch | M1 source-bulk | M3 | I_B (uA) | Line (mV/V) | vin to vcore at 1 kHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C, 1.8 V | 0.4556 | 0.4408 | 0.01 | 0.02063 | 0.009193 | 0.0008105 | 0.817 | 0.133 | -21.8 |
| tt, -20 C, 3.3 V | 0.4558 | 0.4411 | 0.01011 | 0.02076 | 0.009301 | 0.000817 | 0.817 | 0.133 | -23.4 |
| tt, 27 C, 1.8 V | 0.4595 | 0.3956 | 0.282 | 0.3298 | 0.2784 | 0.003605 | 0.916 | 0.152 | -32.8 |
| tt, 27 C, 3.3 V | 0.4598 | 0.3959 | 0.2852 | 0.3316 | 0.2816 | 0.003632 | 0.917 | 0.152 | -34.6 |
| tt, 85 C, 1.8 V | 0.4557 | 0.3268 | 5.738 | 3.539 | 5.747 | 0.01256 | 1.039 | 0.170 | -56.9 |
| tt, 85 C, 3.3 V | 0.4560 | 0.3271 | 5.796 | 3.557 | 5.806 | 0.01264 | 1.040 | 0.170 | -58.6 |
| ss, -20 C, 1.8 V | 0.4654 | 0.4348 | 0.007227 | 0.006488 | 0.007064 | 0.000166 | 0.668 | 0.125 | -20.6 |
| ss, -20 C, 3.3 V | 0.4655 | 0.4351 | 0.007301 | 0.006525 | 0.00714 | 0.0001672 | 0.668 | 0.125 | -22.1 |
| ss, 27 C, 1.8 V | 0.4668 | 0.3872 | 0.2029 | 0.1183 | 0.2019 | 0.000928 | 0.745 | 0.146 | -32.0 |
| ss, 27 C, 3.3 V | 0.4670 | 0.3874 | 0.205 | 0.119 | 0.2041 | 0.0009343 | 0.745 | 0.146 | -33.7 |
| ss, 85 C, 1.8 V | 0.4594 | 0.3168 | 4.15 | 1.45 | 4.168 | 0.004095 | 0.838 | 0.165 | -57.6 |
| ss, 85 C, 3.3 V | 0.4597 | 0.3171 | 4.191 | 1.457 | 4.209 | 0.00412 | 0.839 | 0.165 | -59.3 |
| ff, -20 C, 1.8 V | 0.4476 | 0.4493 | 0.01769 | 0.07099 | 0.01333 | 0.004356 | 1.070 | 0.146 | -23.9 |
| ff, -20 C, 3.3 V | 0.4478 | 0.4496 | 0.0179 | 0.07147 | 0.01351 | 0.004396 | 1.070 | 0.146 | -25.5 |
| ff, 27 C, 1.8 V | 0.4561 | 0.4089 | 0.4796 | 1.026 | 0.4635 | 0.01613 | 1.212 | 0.163 | -36.2 |
| ff, 27 C, 3.3 V | 0.4563 | 0.4093 | 0.4856 | 1.032 | 0.4693 | 0.01627 | 1.213 | 0.163 | -38.0 |
| ff, 85 C, 1.8 V | 0.4577 | 0.3420 | 9.385 | 9.498 | 9.364 | 0.04336 | 1.390 | 0.181 | -59.0 |
| ff, 85 C, 3.3 V | 0.4579 | 0.3423 | 9.485 | 9.547 | 9.464 | 0.04366 | 1.392 | 0.181 | -60.6 |

Three candidates for the core were designed side by side, and their summary is in `doc/failures.md`. The kept core meets the drift budget at every budgeted point (-0.87 % and -0.83 % at tt, -0.30 % at ss and -20 C, +0.36 % at ff and 85 C), the process shift (+1.57 % at ss, -0.76 % at ff), the mismatch (sigma/mean 0.50 % over 30 samples at tt, 27 C, with the bias generator's own mismatch), the line figure (0.18 mV/V at worst), the current at ff and 85 C (358 nA without I_B) and the leakage into vbody (0.53 % at worst). It misses the vcore floor at ff and -20 C (0.4476 V against 0.45 V), the 0.3 ms time constant of vbody at ss and -20 C (2.4 ms, since the left branch carries 7 pA there), and the settling 1.5 ms after a 10 us ramp at ss and -20 C (-69 % at 1.8 V, -60 % at 3.3 V) and at tt and -20 C (-38 %). After the 10 us ramp vcore overshoots by up to 7.5 % (ff, 85 C). The rejection from vin to vcore at 1 kHz is -21 dB to -61 dB, before the filter. The core's sinks take their current from the bias generator, and the bias generator takes its reference from the core, so the core is not loop-free.

The core's schematic:

![yarlo_refcore](doc/refcore.png)

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, and the script that types out the divider |
| `spice/yarlo.spice` | hand-written top level with the output capacitor and wire loads |
| `benches/` | macro benches for signoff, their simulation helpers, and the block benches |
| `yarlo/` | trim procedure, divider model and step table |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, with their own inputs in `tests/cases/` |
| `doc/` | design review, design failures and the core's schematic |
