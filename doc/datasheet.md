# komdelay_8n datasheet

`komdelay_8n` is an 8 ns delay element for SKY130 at 1.8 V ± 10 % and 0 to 85 °C, and `komdelay_bias` is the bias reference that feeds it. The element is the charge-sharing-cancelled thyristor pair of "A Low Power Thyristor-Based CMOS Programmable Delay Element" (Section II, Fig. 4). Each edge of CLK is delayed by the time that one shared current source takes to discharge a precharged node by one PMOS threshold, plus the regeneration of a CMOS thyristor. The left thyristor delays the rising edge and the right one the falling edge, so both edges are timed by the same current. A 1:1 mirror copies the reference's output into that source as ICTRL.

The reference is a self-biased, threshold-referenced current source built around a res_xhigh_po resistor. A subtracting branch takes a share of its output that grows with VDD, so the current falls a little as VDD rises and offsets the element's fixed delay, which falls with VDD. The element draws only leakage while the clock is stopped, and PD powers both blocks down. The device sizes, the layout and the reasons behind them are described in `README.md`, `doc/sizing.rst` and `doc/bias.rst`.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock to be delayed |
| OUT | output | Delayed clock, buffered |
| OUTB | output | Inverse of OUT, buffered, crossing OUT within a few ps on both edges |
| IREF | input | Mirror input current from the reference |
| PD | input | Power-down, asserted high, holds the mirror gate at VSS |
| VDD, VSS | supply | 1.62 to 1.98 V |

You connect IREF to the IREF output of `komdelay_bias` and drive both blocks' PD from the same signal. CLK must obey the edge, phase and power-down rules given under "The element" in `README.md`. Every figure below holds with 50 fF on OUT and on OUTB, as the benches load them.

## Sources of the figures

Every figure and plot in this datasheet comes from one design, the committed layout of commit ab5cbf8. Its netlists, sizes, layout scripts and benches are unchanged at commit 06bbedb.

| Source | Run | Gives |
|---|---|---|
| Sign-off | `make signoff`, full run of the working tree of commit ab5cbf8 on 2026-12-22 | DRC, LVS and extraction of the element, every specification row, the supply and temperature sweeps with the resistor flat, and the mismatch result |
| Silicon temperature check | `make check-silicon` of the same tree | The temperature sweeps with the kit's resistor coefficients applied |
| Prediction check | `make check-prediction` of the same tree | The element's delay over a decade of ICTRL, and the model's prediction of it |

Copies of the parts of these outputs that the datasheet uses are kept in `tests/fixtures/datasheet/`, and `doc/plots.py` draws every plot from them.

## Sign-off status

The design is not signed off. The sign-off run ended SIGNOFF OPEN, because the reference has no layout yet. Signoff fails every row whose bench instantiates a cell without layout, so every binding row (B1 to B6) fails in that run and stands in `signoff/pending` as not met yet. For each such row, signoff also holds the extracted element with the reference's schematic netlist to the limit, as the item ROW/schematic. Those items are the figures in this datasheet. They meet every binding row except B3 with the resistor flat.

B3 misses with the resistor flat only because ngspice holds res_xhigh_po flat over temperature. The kit's resistor body is an expression of its own voltage, and ngspice applies a model's tc1 and tc2 only to a fixed value. The reference is sized for silicon, where the resistor falls by about 2470 ppm/°C. With the kit's coefficients applied, `make check-silicon` on the same netlists meets B3 at every corner, and the item stands in `signoff/pending` as a 'tool:' row (see "Temperature in silicon" in `doc/sizing.rst`).

The element's layout passed DRC (no violation), LVS (98 devices and 7 ports match) and extraction. The extraction holds 346 fF of wiring capacitance and no wire resistance. The element's area with its mirror is 2006 µm². All six planted faults of signoff's faults check were caught, and the committed schematics and netlists equal the ones rebuilt from the sizes.

## Specification

The summary below gives each row's worst figure over its corners and its margin. The margin is the distance from the worst figure to the nearer limit. Its share is taken of the half window for a row with two limits (0.4 ns for B1 at tt, 2 ns for B1 at every corner, 0.5 ns for B4) and of the limit for a row with one. A negative margin is a miss. "Met" means that the item ROW/schematic meets the limit, and every binding row still stands in `signoff/pending` until the reference has a layout.

| Row | Figure | Limit | Worst | Where | Margin | Result |
|---|---|---|---|---|---|---|
| B1_rise_tt | Rising delay at tt | 7.6 to 8.4 ns | 7.723 ns | tt | 0.123 ns (31 %) | Met |
| B1_fall_tt | Falling delay at tt | 7.6 to 8.4 ns | 7.783 ns | tt | 0.183 ns (46 %) | Met |
| B1_rise_corners | Rising delay | 6 to 10 ns | 6.502 ns | ss_low_rc | 0.502 ns (25 %) | Met |
| B1_fall_corners | Falling delay | 6 to 10 ns | 9.552 ns | ss_hot | 0.448 ns (22 %) | Met |
| B1_rise_tt_idle | First rising delay after a long idle, tt | 7.6 to 8.4 ns | 7.724 ns | tt | 0.124 ns (31 %) | Met |
| B1_fall_tt_idle | First falling delay after a long idle, tt | 7.6 to 8.4 ns | 7.783 ns | tt | 0.183 ns (46 %) | Met |
| B1_rise_corners_idle | First rising delay after a long idle | 6 to 10 ns | 6.503 ns | ss_low_rc | 0.503 ns (25 %) | Met |
| B1_fall_corners_idle | First falling delay after a long idle | 6 to 10 ns | 9.552 ns | ss_hot | 0.448 ns (22 %) | Met |
| B2_supply | Largest \|S_V\| over 1.62 to 1.98 V | at most 0.3 | 0.228 | ss_low_rc | 0.072 (24 %) | Met |
| B3_temperature | Largest \|S_T\| over 0 to 85 °C, resistor flat | at most 1000 ppm/°C | 3123 ppm/°C | sf | −2123 ppm/°C (−212 %) | Missed, 'tool:' row |
| B3_temperature | The same, kit's resistor coefficients | at most 1000 ppm/°C | 825 ppm/°C | fs | 175 ppm/°C (18 %) | Met (`make check-silicon`) |
| B4_skew_mc | Rise minus fall, mean ± 3σ of 40 mismatch samples | −0.5 to 0.5 ns | −0.166 ns | tt | 0.334 ns (67 %) | Met |
| B5_standby | Supply current, clock stopped, reference off | at most 50 nA | 6.48 nA | tt | 43.5 nA (87 %) | Met |
| B6_wakeup | PD release to a delay within 2 % of settled | at most 1000 ns | 569.4 ns | ss_hot | 430.6 ns (43 %) | Met |
| S1_supply | Largest \|S_V\| (stretch) | at most 0.12 | 0.228 | ss_low_rc | −0.108 (−90 %) | Missed |
| S2_temperature | Largest \|S_T\|, resistor flat (stretch) | at most 400 ppm/°C | 3123 ppm/°C | sf | −2723 ppm/°C (−681 %) | Missed |
| S2_temperature | The same, kit's resistor coefficients (stretch) | at most 400 ppm/°C | 825 ppm/°C | fs | −425 ppm/°C (−106 %) | Missed |
| S3_area | Element area with its mirror (stretch) | at most 1500 µm² | 2006 µm² | bounding box | −506 µm² (−34 %) | Missed |
| S4_supply_current | Supply current at a 25 MHz clock (stretch) | at most 60 µA | 94.7 µA | ff_hot | −34.7 µA (−58 %) | Missed |

The figures at every corner are given below. Delays are in ns, S_T in ppm/°C, the wake-up time in ns and the supply current at 25 MHz in µA. B1 at tt, B4 and B5 are run at tt only and appear in the summary.

| Corner | Rise | Fall | Rise after idle | Fall after idle | S_V | S_T flat | S_T kit | Wake-up | Current at 25 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.723 | 7.783 | 7.724 | 7.783 | 0.129 | 2404 | 271 | 367.6 | 70.5 |
| ss_cold | 8.037 | 8.157 | 8.038 | 8.158 | 0.110 | 2158 | 490 | 528.1 | 62.3 |
| ss_hot | 9.464 | 9.552 | 9.464 | 9.552 | 0.119 | 2158 | 490 | 569.4 | 57.9 |
| ff_hot | 8.126 | 8.144 | 8.125 | 8.144 | 0.205 | 2526 | 158 | 287.9 | 94.7 |
| ff_cold | 6.715 | 6.748 | 6.715 | 6.748 | 0.165 | 2526 | 158 | 246.6 | 88.0 |
| ff_hot_lowv | 7.803 | 7.880 | 7.803 | 7.881 | 0.205 | 2337 | 234 | 347.7 | 67.4 |
| ss_low_rc | 6.502 | 6.575 | 6.503 | 6.575 | 0.228 | 2064 | 197 | 326.4 | 76.8 |
| ff_high_rc | 9.255 | 9.301 | 9.254 | 9.301 | 0.215 | 2761 | 367 | 389.1 | 69.7 |
| sf | 7.513 | 7.585 | 7.514 | 7.585 | 0.113 | 3123 | 556 | 367.4 | 71.1 |
| fs | 7.978 | 8.026 | 7.978 | 8.027 | 0.135 | 1813 | 825 | 347.8 | 70.1 |

The corners are those of the locked specification, `signoff/komdelay.limits.toml`. Passives are the spread of the kit's resistors and capacitors, moved together.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | nominal |
| ss_cold | ss | 1.62 V | 0 °C | high |
| ss_hot | ss | 1.62 V | 85 °C | high |
| ff_hot | ff | 1.98 V | 85 °C | low |
| ff_cold | ff | 1.98 V | 0 °C | low |
| ff_hot_lowv | ff | 1.62 V | 85 °C | low |
| ss_low_rc | ss | 1.80 V | 27 °C | low |
| ff_high_rc | ff | 1.80 V | 27 °C | high |
| sf | sf | 1.80 V | 27 °C | nominal |
| fs | fs | 1.80 V | 27 °C | nominal |

## Delay over supply and temperature

The supply bench runs each corner at 1.62, 1.80 and 1.98 V at that corner's temperature and passives. At most corners the delay rises a little with VDD, because the reference's current falls a little as VDD rises. At ss_cold, ss_low_rc and sf it is least at 1.80 V. The largest S_V, 0.228, is the falling edge's step from 1.62 to 1.80 V at ss_low_rc.

![Delay against VDD at every corner](datasheet_vdd.png)

*Figure 1. Delay against VDD at every corner, from the supply bench of the signoff run of the working tree of commit ab5cbf8 (2026-12-22). Corners whose sweeps are identical share a line.*

The temperature bench runs each corner at 0, 27 and 85 °C at that corner's supply and passives. The upper row of Figure 2 is signoff's run, with the resistor held flat as ngspice holds it. The reference's current then falls with temperature, the delay rises at every corner, and S_T is 1813 to 3123 ppm/°C. The lower row is `make check-silicon`, with each resistor body scaled by the kit's coefficients. There the delay falls slightly with temperature at most corners, rises at sf and is least at 27 °C at ff_hot, ff_cold and ff_hot_lowv, and S_T stays between 158 and 825 ppm/°C. The design aims at the lower row. The kit's coefficients are referred to 25 °C, so at 27 °C the two rows differ slightly (7.689 against 7.723 ns rising at tt).

![Delay against temperature at every corner](datasheet_temperature.png)

*Figure 2. Delay against temperature at every corner, from the temperature bench of the signoff run (resistor flat) and from `make check-silicon` (kit's coefficients), both of the working tree of commit ab5cbf8 (2026-12-22).*

Note that the flat sweep at ff_high_rc reaches 10.7 ns at 85 °C, above B1's 10 ns. B1 holds each corner at its own point only, which is 27 °C for ff_high_rc, so the row is met. The same point gives 9.16 ns with the kit's coefficients.

## Mismatch

B4 is the rising delay less the falling delay over 40 Monte Carlo samples of the kit's device mismatch at tt, on the extracted element with the reference's schematic. Signoff gives mean − 3σ of −0.166 ns and mean + 3σ of +0.035 ns, that is a mean of −0.066 ns and σ of 0.034 ns. Both lie well inside the ±0.5 ns limit. Mismatch was run at tt only, as the specification sets it.

B1 is specified and met without mismatch. Under the kit's device mismatch the delay of a single part spreads far more than its rise-minus-fall difference, because the reference's output current follows the mismatch of its mirror and subtracting devices, and both edges take the same current. Over the 40 samples of the sign-off run of the working tree of commit 3e1fd75 (2026-12-23), whose B4 figures equal those above to every digit, the rising delay has a mean of 7.659 ns and σ of 0.78 ns, and the falling delay a mean of 7.724 ns and σ of 0.77 ns. 29 of the 40 samples have a delay outside 7.6 to 8.4 ns. The delays range from 6.38 to 9.35 ns, so in this run no sample lies outside 6 to 10 ns, but a normal spread of that σ puts about 2 % of parts below 6 ns.

## Delay against ICTRL and the model

`make check-prediction` runs the element alone on an ideal stand-in current at five points spaced evenly on a log scale over a decade around its operating current, 16.9 µA, at every locked corner. The element is the schematic netlist with the extracted wiring of Q and QB. The rest of the layout adds about 1.6 ns at tt, which the sizing engine keeps as an offset, so these delays are shorter than the ones in the specification. The plots use the current measured in the mirror output. At the top of the decade the mirror carries less than the stand-in current (48.9 µA at tt and 40.6 µA at ss_cold for 53.5 µA), because the shared source node leaves it little headroom.

Over the decade the delay falls from 16.46 ns to 2.80 ns at tt (rising edge), close to 1/ICTRL with a fixed part. At the 16.9 µA stand-in current the corners give 5.78 to 6.86 ns.

![Delay against ICTRL at every corner](datasheet_ictrl.png)

*Figure 3. Simulated delay against ICTRL at every corner, from `make check-prediction` of the working tree of commit ab5cbf8 (2026-12-22).*

The model is equation (8) of the paper with the device figures that the engine extracts at each corner and one regeneration time δt fitted at the operating current. It predicts all 100 rows (ten corners, five currents, two edges) within +3.4 % and −2.7 % of ngspice, against the check's bound of 15 %. Its errors are largest at the bottom of the decade, where it runs long by 1.8 to 3.4 % (the most at ss_hot, 5.35 µA, rising edge). At the top they lie between −2.7 and +0.7 %.

![Prediction of the model against simulation](datasheet_prediction.png)

*Figure 4. The model's prediction against ngspice, and its error against ICTRL, from `make check-prediction` of the working tree of commit ab5cbf8 (2026-12-22).*

## Studies

The studies below ran outside CI and gate nothing. Each has its own report, which gives the exact runs.

| Study | Result | Report |
|---|---|---|
| Inverter chain | A 100-stage chain matched to 8 ns at tt has S_V of 1.46 to 2.18, 7 to 20 times the element's 0.110 to 0.228, and its delay spreads from 5.95 to 11.94 ns over the corners against 6.50 to 9.55 ns. On temperature the chain does better at six of the ten corners, and its largest S_T is 392 ppm/°C against the element's 825 ppm/°C with the kit's coefficients. | `doc/comparison.md` |
| Charge sharing | With the restore path disabled, the delay of the element alone on its stand-in current at tt falls from 7.943 to 6.305 ns rising and from 8.002 to 4.040 ns falling. Equation (9) predicts 4.706 and 4.764 ns. The simulated shift is 0.46 to 0.56 times the estimate on the rising edge and 1.14 to 1.23 times it on the falling edge, because the restore path also covers an enable overlap and a keeper drain that the equation leaves out. | `doc/charge_sharing.md` |
| Corner crossings | Every combination of process, passives, 0, 27 and 85 °C and 1.62, 1.80 and 1.98 V (135 points) was run with the resistor flat and with the kit's coefficients. The reference starts at every point. Points outside the locked corners miss B1 with the resistor flat at high passives and 85 °C (up to 10.99 ns, 9.37 ns with the kit's coefficients), B2 at ss, low passives and 0 °C (0.338 flat, 0.286 with the coefficients) and B3 with the coefficients at fs, high passives and 1.98 V (1035 ppm/°C). None of these is mended yet. | `doc/crossings.md` |
| Attempts on B2 | Eight attempts moved S_V from 0.470 to 0.228. The committed design is attempt 8, in which the engine co-sized M1 and the node capacitor with the reference's corner rule. | `doc/attempts.md` |

### The 16 ns variant

`komdelay_16n` is sized and characterised at schematic level with its own copy of the reference, and it is not drawn and has no specification of its own. It is sized at 12.5 MHz, because 16 ns plus t'd does not fit in the half period of a 25 MHz clock. It landed at ICTRL 7.168 µA, M1 11.72 µm and a mirror of 1.7/1.5. `make char` in the working tree of commit b84f068 gave the figures below, without the delay that the rest of a layout would add. Its prediction check passed every one of its 100 rows, with the largest error +5.3 % (ff_hot, 2.27 µA).

| Figure | Least | Greatest |
|---|---|---|
| Rising delay | 11.157 ns (ss_low_rc) | 17.864 ns (ff_high_rc) |
| Falling delay | 11.204 ns (ss_low_rc) | 17.868 ns (ff_high_rc) |
| S_V | 0.320 (ss_low_rc) | 0.488 (ff_high_rc) |
| S_T, resistor flat | 1702 ppm/°C (fs) | 3508 ppm/°C (sf) |
| S_T, kit's coefficients | 398 ppm/°C (ff_hot_lowv) | 1258 ppm/°C (fs) |

Held to the 8 ns element's limits, the variant would miss B2 at every corner and B3 with the kit's coefficients at fs. Its reference keeps the 8 ns element's subtracted share, which was chosen for that element's balance of first term and fixed delay. The 4 ns variant is not sized, because no mirror length meets the engine's rules (see "The 4 ns and 16 ns variants" in `doc/sizing.rst`).

## What was not run

The reference has no layout, so it was not checked by DRC or LVS, not extracted, and simulated at schematic level only. Antenna rules were not run, density rules were run only on cells marked for them, and no LEF is handed over. The extraction holds wiring capacitance only. Mismatch was run at tt only, over 40 samples. The crossings were run once, with the delay bench and the reference's start-up only, and the idle, standby and wake-up rows were not judged there. The guard-ring, twin-net and repeat checks that CI runs after the sign-off are not reported in this datasheet. No silicon has been measured, and "silicon" here always means simulation with the kit's resistor coefficients applied.

## Redrawing the plots

You redraw the four plots from the fixtures with:

```
python3 doc/plots.py
```

The script needs Python 3.11 or later and matplotlib (`python3 -m pip install matplotlib`). It writes `doc/datasheet_vdd.png`, `doc/datasheet_temperature.png`, `doc/datasheet_ictrl.png` and `doc/datasheet_prediction.png`, and a second run gives the same bytes with the same matplotlib. To draw from a newer run, give its files and name the run, which is then printed on every plot:

```
python3 doc/plots.py --spec build/signoff/komdelay/spec --silicon build/silicon.out \
    --prediction build/prediction.out --run "the working tree of commit 1234abc (date)"
```

| Option | Default | Meaning |
|---|---|---|
| `--spec DIR` | `tests/fixtures/datasheet/spec` | Signoff's spec folder, holding `supply/CORNER/run.log` and `temperature/CORNER/run.log` |
| `--silicon FILE` | `tests/fixtures/datasheet/silicon.txt` | Saved output of `make check-silicon` |
| `--prediction FILE` | `tests/fixtures/datasheet/prediction.txt` | Saved output of `make check-prediction` |
| `--limits FILE` | `signoff/komdelay.limits.toml` | Locked limits, for the corners and B1's window |
| `--run TEXT` | the run of the fixtures | Run and commit named on every plot, required with any other input |
| `--out DIR` | `doc` | Folder of the PNG files |
| `--figures` | off | Print every parsed figure as CSV on stdout |

A missing, garbled or incomplete input, or a delay that is not a positive number, stops the script with one line on stderr and exit status 1 before it writes any plot. `tests/plots.test` runs the script on the fixtures and checks those failures. The tables in this datasheet were taken from the same fixtures, and you must update them by hand when the plots change.
