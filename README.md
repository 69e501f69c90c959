# Yarlo

Yarlo is a trimmed 1.20 V, 10 mA low-dropout regulator hard macro for IHP SG13G2. It runs from a raw input of 1.8 V to 3.3 V, needs no external capacitor (100 pF of cap_cmim sits on the output), and is built only from sg13_hv devices, rppd and rhigh resistors and cap_cmim capacitors. Its reference is a nanoampere core in which the forward-biased bulk of the current-setting transistor M1 lowers its threshold. A 5-bit tap on the feedback divider is set once in production from a single reading of the output.

The reference core (yarlo_refcore) and the error amplifier (yarlo_ea) are drawn, one short KLayout script each, and every bench simulates them from their extracted layouts. The other leaves are still schematics. The reference is a PMOS body-effect core that ends in a stack of two diode-connected PMOS, drawn interdigitated between dummies, with vcore at its tap and a charge-injecting speed-up branch on its top. M4's drive comes from a bias diode near weak inversion and a ratio of rhigh resistors, so that the resistor corner moves vcore by about 1.5 % instead of 5 %. A buffered Mf-Cf filter whose pseudo-resistor is held by a replica follows, with a bypass that opens on a delay once a regulation detector sees the output in regulation, and a pass-gate clamp held by a supply detector with hysteresis, whose control follows vin once released. A dip of the supply, or an output out of regulation, resets the delay and closes the bypass again. A Python error model predicts the untrimmed output from device laws in W and L fitted in ngspice, and gives the trim procedure its step table. Every locked row is met at five corners except trimmed_accuracy, where 2 of 30 samples at fast_cold and 3 of 30 at slow_hot read outside the trim window, so the macro's whole sign-off run does not end in SIGNOFF PASS. What is still open is listed in `signoff/pending` and below. The [datasheet](doc/datasheet.md) is written for users of the macro.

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

The pass stage inverts, so fb drives the amplifier's non-inverting input and vref its inverting input. The sequencer in refout also reads fb, against vbuf, to tell when the output regulates.

## Results

Figures come from `.ci/run` on a fresh clone of commit 40676e8 (`make check`: the tests, the rules script and `signoff run` on each configuration in `signoff/`; 1423 s and 180.3 CPU minutes on 8 cores, with nothing else running). The macro's run ended in SIGNOFF OPEN: 18 of 20 rows passed, trimmed_accuracy gave no figure for 5 of its 150 samples, supply_step_settle missed at slow_cold and fast_cold, both are listed in `signoff/pending`, and both planted circuit faults were caught. In the run yarlo_refcore and yarlo_ea are their extracted layouts (capacitance only) and the other leaves are xschem schematics with estimated wire loads in `spice/yarlo.spice`; signoff labels such a run "on the schematic" because not every leaf is drawn. The model_agreement row compares the error model with that netlist. The corners are tt (3.3 V, 27 C), slow_cold (ss, 1.8 V, -20 C, wcs passives), fast_hot (ff, 3.3 V, 85 C, bcs), fast_cold (ff, 3.3 V, -20 C, wcs) and slow_hot (ss, 1.8 V, 85 C, bcs). A figure over several samples or conditions is the worst of them.

| Row | Limit | tt | slow_cold | fast_hot | fast_cold | slow_hot |
|---|---|---|---|---|---|---|
| regulation_tt, untrimmed error at code 16, tt | 2.5 % | 0.229 % (met) | | | | |
| regulation, untrimmed error at code 16 | 6 % | 0.229 % | 2.24 % | 1.34 % | 5.86 % | 5.03 % (met) |
| untrimmed_spread, sigma/mean over 30 samples | 1.5 % | 0.849 % (met) | | | | |
| trimmed_accuracy, error after trim, 30 samples | 2.5 % | 0.22 % | 0.49 % | 1.44 % | 1.29 %, 2 samples refused | 0.45 %, 3 samples refused (unmet) |
| dropout_accuracy, 1.8 V and 10 mA against the output at 2.5 V and 5 mA at the same corner and code | 1 % | 0.029 % | 0.026 % | 0.042 % | 0.026 % | 0.043 % (met) |
| phase_margin, 10 uA to 10 mA, 1.8 V and 3.3 V | 45 deg | 64.1 deg | 70.9 deg | 55.5 deg | 70.2 deg | 55.7 deg (met) |
| bias_loop_pm | 45 deg | 69.1 deg | 68.8 deg | 70.6 deg | 67.4 deg | 72.4 deg (met) |
| psrr_1k, 10 mA, 1.8 V and 3.3 V | 45 dB | 51.9 dB | 49.8 dB | 53.6 dB | 48.9 dB | 52.6 dB (met) |
| startup, 2 ms after a 10 us ramp to 3.3 V | 2 % | 0.118 % | 0.121 % | 0.105 % | 0.164 % | 0.113 % (met) |
| startup_slow_ramp, 20 ms after a 1 ms ramp | 2 % | 0.061 % | 0.042 % | 0.044 % | 0.010 % | 0.019 % (met) |
| quiescent, zero load, 3.3 V | 70 uA | 37.0 uA (met) | | | | |
| model_agreement, the error model against the transistors at code 16 | 0.5 % | 0.037 % | 0.041 % | 0.031 % | 0.027 % | 0.015 % (met) |
| noise, 10 Hz to 100 kHz (stretch, estimate from .noise) | 300 uVrms | 84.2 uVrms | 76.3 uVrms | 95.1 uVrms | 70.8 uVrms | 102.9 uVrms |
| load_step_undershoot, 0.1 to 5 mA in 1 us (stretch) | 300 mV | 234.9 mV | 228.6 mV | 250.9 mV | 224.9 mV | 260.7 mV |

The samples that trimmed_accuracy refuses read outside the trim window at 27 C (1.1251 V and 1.1284 V at fast_cold; 1.2801 V, 1.2830 V and 1.2881 V at slow_hot, against 1.130 V to 1.274 V), because the crossed corners' process shift of the reference (-4.6 % and +5.4 %) and the mismatch (0.85 % sigma) together exceed the window. The 145 samples that were read stay within 1.44 %. The mismatch draws follow the order of the devices in the netlist, so the samples of this run are other parts than those of the previous sequencer's run (7 of 150 refused, 0.913 % sigma), because the sequencer gained devices.

The project adds eight rows of its own in `signoff/yarlo.toml`. startup_10ms, supply_dip and trim_slow_ramp hold the output through a slow supply ramp, a supply dip and a slow tester ramp, each against the same part's settled operating point, and the supply_step rows judge a rise of the input from 1.8 V to 3.3 V from regulation at 10 mA, the worse of a 10 us and a 1 us edge:

| Row | Limit | tt | slow_cold | fast_hot | fast_cold | slow_hot |
|---|---|---|---|---|---|---|
| startup_overshoot, peak output in the 10 us start-up, no load and 120 Ohm | 1.32 V | 1.261 V | 1.275 V | 1.222 V | 1.130 V | 1.304 V (met) |
| startup_slow_overshoot, peak output in the 1 ms start-up | 1.32 V | 1.262 V | 1.255 V | 1.193 V | 1.155 V | 1.275 V (met) |
| load_step_settle, settling into 1 mV after a load step at 10 uA, 1 mA and 10 mA | 100 us | 2.2 us | 2.5 us | 2.0 us | 2.5 us | 2.0 us (met) |
| startup_10ms, 2 ms after a 10 ms ramp from zero to 1.8 V, 10 mA | 2.5 % | 0.013 % | 0.152 % | 0.159 % | 0.155 % | 0.160 % (met) |
| supply_dip, 2 ms after a dip from 3.3 V to 1.0 V for 100 us with 10 us edges, 10 mA, from the settled state and 3 ms after a 10 us power-up | 2.5 % | 0.101 % | 0.100 % | 0.116 % | 0.094 % | 0.096 % (met) |
| trim_slow_ramp, tester reading at 27 C, 2.5 V, 5 mA, code 16, 10 ms after a 20 ms ramp | 0.1 % | 0.021 % | 0.025 % | 0.042 % | 0.026 % | 0.013 % (met) |
| supply_step_off, time with the output below half its value | 0 us | 0 us | 0 us | 0 us | 0 us | 0 us (met) |
| supply_step_settle, time from the start of the rise until the output stays within 2.5 % | 20 us | 10.2 us | 86.0 us | 10.1 us | 201.0 us | 10.1 us (unmet) |

On the first sequencer startup_10ms, supply_dip and trim_slow_ramp failed: startup_10ms read 13.4 % (tt), 13.5 % (slow_cold), 4.68 % (fast_hot) and 3.62 % (slow_hot) and stopped on a too small timestep at fast_cold, supply_dip read 34.2 % at slow_cold, and trim_slow_ramp read 5.42 %, 8.75 %, 2.33 %, 10.66 % and 1.23 % (`signoff sim` of the rows on that design, extracted core; `doc/failures.md`, Sequencer). On the sequencer before the supply-step mend, supply_step_off read 30.6 us (tt), 38.6 us (slow_cold), 20.3 us (fast_hot), 51.6 us (fast_cold) and 15.6 us (slow_hot), because the pass clamp turned on in the rise (`signoff sim` of the row on that netlist, extracted core). supply_step_settle stays listed: at the cold corners the rise lifts vcore by 49 mV (slow_cold) and 30 mV (fast_cold), the regulation detector then closes the filter's bypass, and vref follows vcore while it recovers (scratch reruns of the row's decks from the run above, extracted core).

Each drawn block has a configuration of its own, of kind analog, in which signoff runs the kit's DRC, LVS (Magic and netgen) and capacitance extraction and judges one row on the extracted block at the same five corners. Both ended in SIGNOFF PASS in the same run:

| Block | Row | Limit | tt | slow_cold | fast_hot | fast_cold | slow_hot | Area | Extracted wiring |
|---|---|---|---|---|---|---|---|---|---|
| yarlo_ea (`signoff/yarlo_ea.toml`) | ea_gain, open-loop DC gain with out at its 5 mA level | 72 dB | 89.0 dB | 86.6 dB | 86.5 dB | 88.4 dB | 76.3 dB | 13,663 um² | 807 fF |
| yarlo_refcore (`signoff/yarlo_refcore.toml`) | vcore_window, vcore with its sinks at vcore/R_B | 0.45 V to 0.55 V | 0.4832 V | 0.4948 V | 0.4772 V | 0.4563 V | 0.5075 V | 6,363 um² | 200 fF |

Their block benches cannot list the bias generator, because a row whose deck uses a cell without a layout is not judged on the extracted netlist. They copy its output branches instead, with its own rhigh R_B and diodes and ideal 1:1 mirrors, and those copies must follow `xschem/yarlo_bias.sch`.

`make check` also runs the project's own rules script, `layout/rules.py`, on both layouts. It measures what the kit's deck that signoff runs does not: every part of an N+ area outside a well within 20 um of a contacted substrate tie (LU.b), and the wide-metal spacings (0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, each over a run above 1 um; 0.6 um where width and run pass 10 um; 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um). In `make rules` on the final layouts both pass, with the farthest N+ point 1.6 um (yarlo_ea) and 8.5 um (yarlo_refcore, at MS2) from a tie. Its tests run on small layouts in `tests/cases/rules/`, typed out by `tests/cases/rules/generate.py`.

Three faults are planted, each a patch that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/filter_cap_on_vin.patch` | Cf returned to vin instead of vss | psrr_1k |
| `tests/faults/r2_length.patch` | R2 drawn 140 um long instead of 125 um, so its share of M4's drive grows by 12 % | model_agreement (the model keeps the designed R2) |
| `tests/faults/pair_well_margin.patch` | the input pair's well 0.4 um around its tie instead of 0.7 um | DRC of `signoff/yarlo_ea.toml` |

## Crossings

`make crossings` runs each block's shortest bench once at seven combinations that the locked corners do not cover, outside CI: the reference core's fixture (schematics), the divider block bench, and the macro benches for regulation, loop, psrr, bias loop and the 10 us start-up at no load, with the drawn core and amplifier taken from the last whole `make signoff` (extracted, capacitance only). The table below is from one run on the fourth cut (70 runs in 578 s on 4 cores). The start-up bench ramps to 3.3 V in every case.

| Case | vcore (V) | vcore from 27 C | Left branch (nA) | vin - vbody (V) | Divider bench | Regulation, 0 mA | Regulation, 10 mA | Phase margin, 10 uA | Phase margin, 10 mA | PSRR, 1 kHz, 10 mA | Bias loop | Start-up settling | Start-up peak |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low (ss, wcs, 85 C, 1.8 V) | 0.4907 | -1.01 % | 10.84 | 0.4242 | PASS, -0.00029 step, open code 16 | 1.55 % (met) | 1.55 % (met) | 65.9 deg (met) | 91.2 deg (met) | 49.6 dB (met) | 72.0 deg (met) | 0.003 % (met) | 1.235 V (met) |
| ff_cold_high (ff, bcs, -20 C, 3.3 V) | 0.4656 | -1.32 % | 0.0355 | 0.5237 | PASS, -0.00028 step, open code 16 | 3.75 % (met) | 3.75 % (met) | 62.4 deg (met) | 91.1 deg (met) | 50.7 dB (met) | 66.9 deg (met) | 0.077 % (met) | 1.155 V (met) |
| ff_hot_low (ff, bcs, 85 C, 1.8 V) | 0.4765 | +1.07 % | 15.74 | 0.4356 | PASS, -0.00029 step, open code 16 | 1.33 % (met) | 1.34 % (met) | 56.1 deg (met) | 88.0 deg (met) | 53.6 dB (met) | 70.9 deg (met) | 0.067 % (met) | 1.202 V (met) |
| ss_bcs (ss, bcs, -20 C, 1.8 V) | 0.5052 | -0.63 % | 0.04716 | 0.5338 | PASS, -0.00028 step, open code 16 | 4.46 % (met) | 4.46 % (met) | 61.5 deg (met) | 89.2 deg (met) | 50.3 dB (met) | 68.2 deg (met) | 0.077 % (met) | 1.392 V (missed) |
| ff_wcs (ff, wcs, 85 C, 3.3 V) | 0.4615 | +0.22 % | 9.02 | 0.4183 | PASS, -0.00029 step, open code 16 | 4.52 % (met) | 4.53 % (met) | 66.3 deg (met) | 92.8 deg (met) | 50.4 dB (met) | 70.2 deg (met) | 0.003 % (met) | 1.157 V (met) |
| ss_bcs_high (ss, bcs, -20 C, 3.3 V) | 0.5055 | -0.63 % | 0.04791 | 0.5342 | PASS, -0.00028 step, open code 16 | 4.52 % (met) | 4.52 % (met) | 63.6 deg (met) | 91.7 deg (met) | 51.9 dB (met) | 67.3 deg (met) | 0.077 % (met) | 1.392 V (missed) |
| ff_wcs_low (ff, wcs, 85 C, 1.8 V) | 0.4611 | +0.20 % | 8.894 | 0.4179 | PASS, -0.00029 step, open code 16 | 4.60 % (met) | 4.61 % (met) | 65.4 deg (met) | 91.5 deg (met) | 49.8 dB (met) | 71.7 deg (met) | 0.003 % (met) | 1.157 V (met) |

Every figure is met except the start-up peak at ss with bcs passives and -20 C: 1.392 V against the 1.32 V of the project's startup_overshoot row, with no load and a 10 us ramp to 3.3 V (the 1.8 V and 3.3 V cases run the same start-up). It is listed in `signoff/pending` (crossing_passives). The third cut missed the regulation window in the two passive crossings (7.14 % and 6.96 %); the fourth cut gives 4.46 % and 4.53 %.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 V to 3.3 V | raw input, supplies every block |
| vss | ground | 0 V | |
| vout | output | 1.20 V, 0 to 10 mA | regulated output, 100 pF on chip |
| trim0..trim4 | input | 0 or vin, static | divider tap code; open pins read as code 16 (10000b) once vout is up |

A higher code gives a higher output. In the step table made by the error model's divider (`yarlo/steps.csv`), each step is 0.37 % to 0.41 % of the output, and the window runs from -5.9 % (code 0) to +6.2 % (code 31) of the output at code 16.

## Using it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with its shared library, xschem, KLayout with its Python module, Magic and netgen (which the sign-off runs for LVS and extraction), Python 3 with pytest and NumPy (matplotlib for the datasheet plots), and `signoff`, the sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```sh
make          # netlists the leaves and prints the typical results, bench by bench
make check    # what CI runs: the Python tests, the layout rules, then signoff run on every configuration in signoff/
```

A whole `make check` at the five corners took 1423 s and 180.3 CPU minutes on 8 cores with nothing else running (`.ci/run` on a fresh clone of 40676e8, the run above; 1386 s for the macro's configuration, 16 s and 7 s for the two drawn blocks'). That is within the 200 CPU minutes that keep CI within 120 minutes on 2 cores, but later runs of the same benches and netlists took 193.7 and 213.6 CPU minutes (79c215b, 735e53d, identical figures), so the budget is not held and stays listed in `signoff/pending` (cpu_budget). `.ci/run` prints the CPU time. These runs are outside CI:

| Target | Bench | What it prints |
|---|---|---|
| `make refcore-sweep` | `benches/refcore_sweep.py` | the reference at tt, ss and ff, each at -20 C, 27 C and 85 C, with the resistor corner, the resistor ratio and the loop gain through vbuf |
| `make loop-block` | `benches/loop_block.py` | bias, amplifier and pass device with an ideal reference (not run since the second cut) |
| `make divider-block` | `benches/divider_block.py` | all 32 codes against the step table, pin pulls and leakage |
| `make crossings` | `benches/crossings.py` | the shortest benches at five corner crossings (table above) |
| `make loop-mismatch` | `benches/loop_mismatch.toml` | the loop's DC sign and margin over 30 mismatch samples at 1 mA and 10 mA, tt, 3.3 V |
| `make trim-wait` | `benches/trim_wait.toml` | the tester's reading 10 ms after a 100 us power-up ramp against the settled output, tt |
| `make startup-cold` | `signoff/yarlo.toml` | the 10 us start-up at tt and -20 C |
| `make model-spread` | `benches/model_spread.py` | the error model against the transistors at 27 points, and its error after trim |
| `make model-heldout` | `benches/model_heldout.py` | the error model against the core at sizings it was not fitted on |
| `make datasheet-temps` | `signoff/yarlo.toml` | the untrimmed output from -20 C to 85 C at the five corners, for the datasheet |
| `make plots` | `doc/plots.py` | the datasheet's plots from the last whole run and the temperature sweep |

## Trim

The production reading is taken at code 16, 27 C, 2.5 V input and 5 mA load. `python3 -m yarlo.trim READING` prints the code whose predicted output lies nearest 1.20 V, from the step table `yarlo/steps.csv`. A missing, garbled or out-of-window reading (outside 1.130 V to 1.274 V, judged to 1 mV) is refused with a non-zero exit and no code. The step table is generated from the error model's divider by `python3 -m yarlo.model --vref 0.4861 --write-steps`. `python3 -m yarlo.divider --vref 0.4861 --write` types out `xschem/yarlo_divider.sch` from the same divider design and then runs that command. The value 0.4861 V lies 0.24 % above vref at tt (0.4850 V, derived from the regulation bench's output at code 16, tt, 2.5 V and 5 mA on the schematics), so the untrimmed output sits 0.22 % below 1.20 V at tt. That centres the 27 C readings of the crossed corners in the trim window: ff with wcs passives reads 4.6 % below tt and ss with bcs passives 5.4 % above it (`make refcore-sweep`).

The tester ramps vin from zero to 2.5 V within 20 ms and waits 10 ms after the end of the ramp before the reading. In `make trim-wait` (a 100 us ramp from zero at tt, 2.5 V and 5 mA, schematics) the output is then 0.060 % from its settled value, against the 0.1 % that the trim allows. After a 20 ms ramp it lies within 0.041 % at every corner (the trim_slow_ramp row, extracted core), and the trim bench has not been run with a slower ramp. The bypass of the reference filter opens only once the output regulates, so a ramp of up to 20 ms does not leave the reading high.

## Error model

`yarlo/model.py` predicts the untrimmed output at code 16 from a few device laws fitted at the corner. Every PMOS of the core follows an EKV law referred to its bulk, I = S I_spec [F((V_P - V_S)/U_T) - F((V_P - V_D)/U_T)] with F(x) = ln²(1 + e^(x/2)) and V_P = (V_G - V_T0 + σ V_SD)/n, and M1's source junction is an ideal diode scaled by its area and perimeter. The terms of each law depend on the drawn width W and length L:

| Term | Law in W and L |
|---|---|
| Squares | S = (W - ΔW)/(L - ΔL) |
| Threshold | V_T0 = V_T0,0 + η_L/L + η_L2/L² + η_W/W |
| Slope factor | n = n_0 + ν/L + ν_2/L² |
| Threshold lowering | σ = σ_0 + σ_L/L² (M4, M1 and MC1 only) |

The model solves:

| Step | Equation |
|---|---|
| Bias chain | I_B = g_B (vcore + V_buf), I_MB1 = (k_1 + k_2) I_B, I_MB2 = k_2 I_B |
| Gates | vg = vin - V_SG,MB1(I_MB1) - I_MB1 R_2, with I_MB1 R_2 = (k_1 + k_2)(vcore + V_buf) R_2/R_B from the drawn lengths; vgc = vg - V_SG,MB2(I_MB2) |
| Left branch | I_M3(vin - vbody) + I_j,M1(vin - vbody) = I_M4(vbody - vg), solved for vbody by Newton-Raphson, with nd4 where I_M4 = I_M4C |
| Right branch | I_M1(V_SG = 0, vin - vbody) = I_MC1 with MC1's drain on vtop, solved for n1 |
| Core and output | vcore = V_SG,D1(I_M1), vtop = vcore + V_SG,D2(I_M1), vref = vcore + V_buf, vout = (vref + V_os) G_16 |

The bias chain closes through vcore, so the set is iterated until vcore moves by less than 0.1 nV. The model keeps its own table of the core's designed sizes (`DESIGN`), M1's junction included, so a slip in the drawn core moves the transistors and leaves the model where it is. The output stack is a list of diode-connected PMOS from vss up (`OUTPUT_STACK`), each with its bulk on its source and carrying the right branch, with vcore taken at the tap `VCORE_TAP`, and the bias chain is the one function `bias_chain`.

The model bench (`benches/model.py`) fits each PMOS law from DC sweeps of single kit devices at four sizes: the designed one, half and twice its length, and half its width. Where half the length would fall under 0.5 um (MB2, M4C and MC1), 1.5 times the length is swept instead, and where half the width would leave a finger under 0.3 um (M3), twice the width is swept. A first fit over the whole sweeps gives every term. Each law is then fitted again within half a decade of its operating current, with V_T0,0, ΔL and ΔW held, because a short stretch of weak inversion cannot tell them from I_spec and the threshold's geometry terms. The junction comes from M1's bulk current at its drawn junction and at twice its source area, and g_B, k_1, k_2, V_buf and V_os from one deck of the bias generator, the filter, the amplifier, the pass device and the divider on an ideal vcore. G_16 comes from the divider model. The bench then simulates the whole macro at code 16, the corner's supply and 5 mA, and prints model_agreement (table above). Where the output lies outside the 6 % regulation window, it prints no figure and fails, and gives the model's output beside the transistors' only as a comment. Each run takes 42 s to 57 s, of which the 33 device sweeps take about 12 s.

At core sizings that it was not fitted on (`make model-heldout`, the fourth cut's core with the bias generator on vcore, 27 C, 3.3 V; the resized cores are schematic netlists), the model follows the transistors within 0.184 % at tt, ss (wcs passives) and ff (bcs passives). The errors of vcore, in %:

| Sizing | tt | ss | ff |
|---|---|---|---|
| as drawn | 0.058 | 0.059 | 0.050 |
| M4 0.75 um long | 0.047 | 0.055 | 0.045 |
| M4 3 um long | 0.058 | 0.059 | 0.050 |
| M3 90 um long | 0.058 | 0.059 | 0.050 |
| M3 180 um long | 0.058 | 0.059 | 0.050 |
| M1 0.8 um long | 0.061 | 0.060 | 0.067 |
| M1 1.6 um long | 0.066 | 0.071 | 0.056 |
| MB1 4 um long | 0.055 | 0.056 | 0.049 |
| MB1 16 um long | 0.060 | 0.069 | 0.054 |
| D1 4 um long | 0.053 | 0.055 | 0.047 |
| D1 9 um long | 0.053 | 0.061 | 0.052 |
| M1 8 um wide | 0.084 | 0.084 | 0.077 |
| M1 13 um wide | 0.016 | 0.025 | 0.013 |
| D1 2.4 um wide | 0.016 | 0.023 | 0.013 |
| D1 4 um wide | 0.184 | 0.182 | 0.183 |

On the third cut, the same bench with each law fitted at its designed size alone and scaled by W/L (`--single-size`) missed by 1.277 % with M4 0.75 um long and 0.604 % with M4 3 um long.

`make model-spread` (outside CI, about 15 minutes on 2 cores) runs the model bench at tt, ss with wcs passives and ff with bcs passives, each at -20 C, 27 C and 85 C and at 1.8 V, 2.5 V and 3.3 V. On the fourth cut's extracted core the model lies within 0.049 % of the transistors at all 27 points. It then takes the mismatch spreads from 30 samples at tt, 27 C, 2.5 V (the core's vcore 0.304 %, the amplifier's offset 0.819 mV, the divider's gain 0.041 %; schematic netlists, because the mismatch deck includes the leaves directly) and the reading noise from the noise bench (84.5 uVrms), and trims 2000 seeded parts with `yarlo.trim` at the tester point. It treats the ss and ff corners as three sigma of process spread, which is an assumption of the model, not a figure of the kit, and it leaves out the passives on the other side of the transistors. The predicted worst error of each part, in %:

| Conditions | Mean | Sigma | 99th percentile | Worst | Parts beyond 2.5 % |
|---|---|---|---|---|---|
| -20 C | 0.737 | 0.210 | 1.302 | 1.530 | 0 |
| 27 C | 0.127 | 0.058 | 0.228 | 0.238 | 0 |
| 85 C | 0.349 | 0.217 | 0.960 | 1.183 | 0 |
| -20 C to 85 C, 1.8 V to 3.3 V | 0.754 | 0.198 | 1.302 | 1.530 | 0 |

No part is refused by the trim window in that run, because its process spread leaves out the crossed passives. On the transistors the crossed corners refuse 5 of 60 samples (Results). The third cut's fast parts at -20 C, which the model had put beyond 2.5 %, now fall by 1.38 % from 27 C, and the fast_cold corner judges them: its read samples stay within 1.29 %.

## How the benches reach an operating point

Every macro bench is a command bench in `benches/macro.py` (the trim bench in `benches/trim.py`) that drives one ngspice session through `benches/bench.py`. It ramps the supply, lets the macro settle, keeps every node voltage as a nodeset, and runs its operating point from there. The first attempt writes a 100 us ramp point by point, which holds the step at 0.5 us through the ramp and for 300 us after it, then lets the step grow to 10 us and settles for 4 ms. When ngspice stops on a too small timestep, later attempts change the integration method, the ramp (10 us, 100 us or 1 ms) or hold the short step throughout, and when the output still moves at the end, the same ramp settles for 12 ms and then 25 ms. When the operating point fails from a settled state, the bench powers up again from the next attempt. The start-up benches hold the short step through their first 0.5 ms (10 us ramp) or 1.5 ms (1 ms ramp) and likewise retry with the other method and a shorter step throughout. A power-up whose output still moves after the longest attempt is a failure, and the bench gives no figure. A result whose operating point falls back to a transient one is refused.

Plain ngspice decks were tried twice and are not built. The second attempt (second cut) found the regulation and psrr operating points at the three corners then locked, but only with nodesets on 48 nodes, and at slow_cold only through dynamic gmin stepping (`doc/failures.md`).

Every macro bench prints its figures only when its operating point lies within 6 % of 1.20 V. The start-up benches compare the output 2 ms (or 20 ms) after a ramp from zero with the regulated operating point, and also print the peak output. DC loads are resistors of 1.2 V divided by the load current, because an ideal current sink drives vout negative while the loop is not regulating. The configuration sets gmin to 1e-15 S, under the filter's conductance of about 1e-10 S.

## Reference block

The reference core is run with the bias generator that sinks its bias chain (the filter has no DC path, so vcore equals vref at DC) by `make refcore-sweep`, on the schematics with the wells of the drawn core counted. Currents are in nA, voltages in V. vcore is the tap of the two-diode stack and vtop its top. The line figure is the change of vcore from 1.8 V to 3.3 V.

| Point | vcore | vtop | vin - vbody | Left branch | Right branch | M1 source-bulk | M3 | I_B (uA) | Line (mV/V) | vin to vcore at 1 kHz (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C, 1.8 V | 0.4795 | 0.9282 | 0.5218 | 0.02838 | 0.0316 | 0.02705 | 0.001323 | 0.859 | 0.178 | -23.2 |
| tt, -20 C, 3.3 V | 0.4798 | 0.9287 | 0.5221 | 0.0288 | 0.03186 | 0.02747 | 0.001336 | 0.860 | 0.178 | -24.7 |
| tt, 27 C, 1.8 V | 0.4825 | 0.9309 | 0.4838 | 0.6624 | 0.4374 | 0.6578 | 0.00466 | 0.961 | 0.196 | -42.8 |
| tt, 27 C, 3.3 V | 0.4828 | 0.9315 | 0.4841 | 0.6716 | 0.4406 | 0.6669 | 0.004702 | 0.963 | 0.196 | -44.6 |
| tt, 85 C, 1.8 V | 0.4813 | 0.9231 | 0.4284 | 12.45 | 4.399 | 12.44 | 0.0142 | 1.097 | 0.245 | -62.9 |
| tt, 85 C, 3.3 V | 0.4817 | 0.9238 | 0.4288 | 12.61 | 4.43 | 12.61 | 0.01432 | 1.098 | 0.245 | -63.3 |
| ss, -20 C, 1.8 V | 0.4945 | 0.9595 | 0.5207 | 0.02597 | 0.0116 | 0.02567 | 0.0003033 | 0.709 | 0.185 | -26.6 |
| ss, -20 C, 3.3 V | 0.4948 | 0.9601 | 0.5210 | 0.02637 | 0.01169 | 0.02606 | 0.0003063 | 0.710 | 0.185 | -28.0 |
| ss, 27 C, 1.8 V | 0.4957 | 0.9586 | 0.4812 | 0.5968 | 0.1825 | 0.5954 | 0.001349 | 0.790 | 0.201 | -40.9 |
| ss, 27 C, 3.3 V | 0.4960 | 0.9592 | 0.4816 | 0.6051 | 0.1839 | 0.6037 | 0.001361 | 0.791 | 0.201 | -42.6 |
| ss, 85 C, 1.8 V | 0.4907 | 0.9439 | 0.4242 | 10.84 | 2.05 | 10.85 | 0.005106 | 0.894 | 0.245 | -61.0 |
| ss, 85 C, 3.3 V | 0.4911 | 0.9446 | 0.4246 | 10.99 | 2.065 | 10.99 | 0.005148 | 0.896 | 0.245 | -62.0 |
| ff, -20 C, 1.8 V | 0.4653 | 0.8984 | 0.5234 | 0.03498 | 0.08963 | 0.02909 | 0.005888 | 1.112 | 0.179 | -23.3 |
| ff, -20 C, 3.3 V | 0.4656 | 0.8990 | 0.5237 | 0.0355 | 0.09035 | 0.02955 | 0.00595 | 1.113 | 0.179 | -24.8 |
| ff, 27 C, 1.8 V | 0.4715 | 0.9074 | 0.4884 | 0.8048 | 1.118 | 0.7879 | 0.01689 | 1.252 | 0.195 | -45.1 |
| ff, 27 C, 3.3 V | 0.4718 | 0.9080 | 0.4888 | 0.8162 | 1.126 | 0.7991 | 0.01705 | 1.254 | 0.195 | -46.9 |
| ff, 85 C, 1.8 V | 0.4765 | 0.9105 | 0.4356 | 15.74 | 10.08 | 15.71 | 0.0412 | 1.447 | 0.261 | -64.5 |
| ff, 85 C, 3.3 V | 0.4769 | 0.9112 | 0.4361 | 15.96 | 10.15 | 15.93 | 0.04155 | 1.450 | 0.261 | -64.0 |

This is the fourth cut. MB1 (16 um by 8 um) runs near weak inversion, so its Vsg moves about 50 mV per e-fold of I_B instead of about 144 mV, and R2 (rhigh, 0.5 um by 125 um, between MB1 and vg) adds I·R2, about 0.09 V, a ratio of rhigh that no resistor corner moves. M4 is 54 um wide, so the drive it needs is small, M4C is 8 um wide to keep M4 saturated, and M3 is 135 um long, so M1's junction carries the left branch at ff and -20 C. The output diode is a stack: D2 (1.4 um by 1.65 um, small so that vtop stays fast) over D1 (two 1.4 um fingers, 6 um long), each in its own well with its bulk on its source, and vcore is the tap between them. D1's length sets the PTAT share that balances the drift at 85 C against -20 C. The speed-up branch couples the supply ramp through CS (54 fF) onto MS2's gate, so that MS2 charges vtop, and MS1, gated by vcore, discharges that gate once vcore nears its value and then holds it at vss.

The bench also scales every rhigh of the core and the bias generator together by 0.75 and 1.25 (the length of each instance, in copies of the netlists), makes R2 1 % longer, and opens the loop through vbuf at the bias generator's reference input, which it drives at vcore's own value and then 2 mV higher:

| Point (27 C, 3.3 V) | Every rhigh ×0.75 | Every rhigh ×1.25 | R2 +1 % | Loop gain through vbuf |
|---|---|---|---|---|
| tt | +1.45 % | -1.03 % | +0.068 % | 0.103 |
| ss | +1.39 % | -0.99 % | +0.070 % | 0.103 |
| ff | +1.56 % | -1.10 % | +0.067 % | 0.105 |

Against the architecture's budgets:

| Quantity | Budget | Fourth cut | Third cut |
|---|---|---|---|
| vcore, every point | 0.45 V to 0.55 V | 0.4653 V to 0.4960 V (met) | 0.4375 V to 0.4641 V |
| Drift from 27 C to -20 C and 85 C, tt | ±0.9 % | -0.62 %, -0.24 % (met) | -0.79 %, -0.85 % |
| The same, ss | ±0.9 % | -0.24 %, -1.01 % (missed) | +0.13 %, -1.73 % |
| The same, ff | ±0.9 % | -1.32 %, +1.09 % (missed) | -2.68 %, +0.74 % |
| Process shift at 27 C, passives on the transistors' side | ±3 % | +2.74 % (ss, wcs), -2.27 % (ff, bcs) (met) | +1.88 %, -1.13 % |
| Process shift at 27 C, passives crossed | ±3 % | +5.38 % (ss, bcs), -4.61 % (ff, wcs) (missed) | +7.92 %, -6.47 % |
| Every rhigh scaled by 0.75 and 1.25 | ±1 % | up to +1.56 % (missed) | up to +3.37 % |
| R2 1 % longer | ±0.3 % | +0.070 % (met) | no ratio |
| Loop gain through vbuf | 0.2 | 0.105 (met) | 0.097 |
| Mismatch, 30 samples at tt | 0.8 % | 0.490 % (met) | 0.56 % |
| Line | 0.25 mV/V | 0.261 mV/V (missed) | 0.23 mV/V |
| Time constants at ss and -20 C | 0.3 ms | vcore 0.258 ms, vtop 0.071 ms, vbody 0.205 ms (met) | vcore 0.293 ms, vbody 0.15 ms |
| Core current at ff and 85 C, I_B excluded | 1 uA | 379 nA (met) | 370 nA |
| vcore 1.5 ms after a 10 us ramp at ss and -20 C | 2 % | +0.04 % (1.8 V), -0.17 % (3.3 V) (met); without the branch -61.8 % and -47.5 % | -51 %, -18 % |
| Speed-up branch off, into vtop | 34 fA | 2.4 fA at worst (met) | not built |

The resistor corner, the crossed process shift, the drift at ss and 85 C and at ff and -20 C, and the line figure miss their budgets and are listed in `signoff/pending` (reference_budgets). The crossed shift is what limits the trim: at 27 C with mismatch, 2 of 30 samples at fast_cold and 5 of 30 at slow_hot read outside the trim window in the whole run. The 1 ms ramp at ss and -20 C settles and overshoots vcore by 0.70 % once vin passes 1.3 V. M1's source, bulk and substrate currents are printed at every point; the substrate current is the leakage of vbody's well, because the MOS model carries no vertical PNP. Once, outside CI, the kit's pnpMPA with M1's 60 um² of emitter was put in parallel with M1's source junction (a scratch deck on the fourth core with D1 3.3 um long): vcore moved -2.64 % (tt), -2.94 % (ss) and -2.43 % (ff) at 27 C and -1.69 % at ff and -20 C, so a substrate share of M1's junction current would shift the reference by up to about 3 % and the trim would take it up.

Six designs of the core's drive and branches were compared on copies of this bench. Their tables and the failures behind them are in `doc/failures.md` (sections Reference, second, third and fourth cut):

| Candidate | vcore, all points (V) | Worst budgeted drift | Process shift at 27 C | Mismatch | Line (mV/V) | 1.5 ms after a 10 us ramp at ss, -20 C |
|---|---|---|---|---|---|---|
| M1's junction dominant, PMOS sinks with gates on vss | 0.412 to 0.550 | -1.30 % | +1.50 %, -1.41 % | 0.31 % | 73 to 78 | -91 % |
| p+ to n-well junction beside M3, PMOS sinks | 0.393 to 0.533 | -6.10 % | -1.24 %, +0.81 % | 0.72 % | 63 to 89 | -66 % (1.8 V) |
| Narrow against wide threshold, PMOS-only | about 0.36 at tt | +11.7 % | -4.56 %, +4.25 % | 1.22 % | 4 to 107 | no operating point |
| M1's junction dominant, hv NMOS sinks on vbn carrying I_B (second and third cuts) | 0.4375 to 0.4641 | -0.85 % | +1.88 %, -1.13 % (+7.92 %, -6.47 % crossed) | 0.56 % | 0.13 to 0.23 | -51 % (1.8 V), -18 % (3.3 V) |
| A PMOS-set current mirrored into the sinks | 0.254 to 0.322 | not reached | not reached | not run | about 11 | no operating point at ff, -20 C |
| M4's drive as a ratio of rhigh alone | no closed-loop operating point (loop gain 0.66) | | | | | |
| MB1 in weak inversion | 0.300 to 0.359 | -9.0 % | +5.5 %, -6.2 % (crossed) | not run | 4.23 | vbody 35 ms |
| MB1 near weak inversion with R2, two-diode stack and speed-up branch (fourth cut, kept) | 0.4653 to 0.4960 | -1.32 % | +2.74 %, -2.27 % (+5.38 %, -4.61 % crossed) | 0.49 % | 0.18 to 0.26 | +0.04 % (1.8 V), -0.17 % (3.3 V) |

The core's schematic:

![yarlo_refcore](doc/refcore.png)

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, and the script that types out the divider |
| `layout/` | one KLayout script per drawn block, and the project's own rules script |
| `spice/yarlo.spice` | hand-written top level with the output capacitor and wire loads |
| `benches/` | macro benches for signoff, their simulation helpers, and the block benches |
| `yarlo/` | error model, trim procedure, divider model and step table |
| `signoff/` | sign-off configurations (the macro, and each drawn block), the locked limits and the pending list |
| `tests/` | Python tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, the plots and their script |
