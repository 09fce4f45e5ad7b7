# Corner crossings

The specification holds the element with its reference over 1.62 to 1.98 V and 0 to 85 °C at every process corner, and the ten locked corners sample that space at chosen points. The crossing study runs each block's shortest bench at every combination of the ranges, so that you can see where a block stops working or misses a row between the locked corners. It runs outside CI and gates nothing. It mends nothing either. What it finds is listed here for the corners to be mended or added.

## Blocks and benches

| Block | Bench | Judged against |
|---|---|---|
| Element with its reference | the delay bench (`benches/delay.sp`) on signoff's extracted element and the reference's schematic netlist | B1, 6 to 10 ns on both edges (rows B1_rise_corners and B1_fall_corners of the limits file) |
| The same runs, swept | the three supplies at each process, passives and temperature, and the three temperatures at each process, passives and supply, with the arithmetic of the supply and temperature benches | B2 (S_V at most 0.30) and B3 (S_T at most 1000 ppm/°C) |
| Reference alone | its operating point with the element's mirror as load, then a start from the zero state over 2 µs (the decks of the reference's start-up test) | IREF at the end within 2 % of the running current, and the start-up injector below 1 nA |

The start from zero is the reference's shortest bench that shows it works, because it is one transient with the element unclocked, and it shows the loop leaving the zero state and landing on its operating point. At tt the two decks took 0.9 s together, against 13.9 s for the wakeup bench (B6), which clocks the element through 1.22 µs. The wakeup bench was not run at the crossings.

## Points and ways

A point is one process (tt, ss, ff, sf, fs), one passive spread (low, nominal, high, with the resistors and capacitors moving together as in the locked corners), one temperature (0, 27, 85 °C) and one supply (1.62, 1.80, 1.98 V). That makes 135 points, named like `ff_high_85C_1.98V`, and every locked corner is one of them. Each point is run two ways:

| Way | res_xhigh_po body |
|---|---|
| flat | as ngspice holds it, constant over temperature, which is how signoff measures |
| silicon | lengthened or shortened for the point's temperature with the kit's tc1 and tc2 at the point's sheet resistance, as `make check-silicon` does |

The kit gives tc1 of −2320, −2470 and −2620 ppm/°C at low, nominal and high passives, and tc2 of 2.7 ppm/°C². The silicon way scales from 25 °C, the kit's nominal temperature, so at 27 °C it differs a little from the flat way (7.689 against 7.723 ns rising at tt).

## Running the study

You run the study from the project folder:

```
tclsh studies/crossings.tcl
```

It takes the element from `build/signoff/komdelay/netlists/komdelay_8n.spice`, so the sign-off must have run first. The options `-element`, `-bias`, `-bench`, `-limits`, `-folder` and `-points` (a list of glob patterns over the point names) replace the defaults. The study makes 810 ngspice runs, 3 at a time with one thread each, and sets no time limit. The recorded run was made while the package's ngspice runner still stopped any single run after 900 s, which no run came near. Every run folder, and the figures in `delay.csv`, `reference.csv` and `sweeps.csv`, is written under `build/studies/crossings/`. The study prints every miss and the extremes of each bench and way. It stops with one line and exit status 1 when an input is missing, the limits file is garbled, or a run fails or prints no figure. Misses do not change its exit status.

| Item | Recorded run |
|---|---|
| Command | `tclsh studies/crossings.tcl` |
| Package code | commit 8e778b5 with this study added, and with other work not yet committed in procedures that the study does not call |
| Element | signoff's extracted `komdelay_8n.spice` of commit ab5cbf8 (md5 d050a304f9988516784c45501d0bb413) |
| Reference | `netlist/komdelay_bias.spice`, the same at ab5cbf8 and 8e778b5 |
| Runs | 810, none failed |
| Wall time | 332 s, with the sizing engine and other studies running ngspice on the same 8 cores |

As a second simulation, the flat delays at the ten locked corners, and the flat S_V and S_T of the sweeps that signoff runs at them, equal signoff's B1, B2 and B3 figures in `build/signoff/komdelay/spec/values.csv` to the last printed digit. The silicon delays at the locked corners' 30 temperature points equal those of `make check-silicon`, and so do its S_T figures (158 to 825 ppm/°C).

## Extremes

| Figure | Way | Least | At | Greatest | At | Locked corners' range |
|---|---|---|---|---|---|---|
| Rising delay (ns) | flat | 6.148 | sf_low_0C_1.80V | 10.989 | ff_high_85C_1.98V | 6.502 (ss_low_rc) to 9.464 (ss_hot) |
| Falling delay (ns) | flat | 6.232 | sf_low_0C_1.80V | 10.985 | ff_high_85C_1.98V | 6.575 (ss_low_rc) to 9.552 (ss_hot) |
| Rising delay (ns) | silicon | 6.449 | sf_low_0C_1.80V | 9.479 | ff_high_0C_1.98V | 6.477 (ss_low_rc) to 9.209 (ff_high_rc) |
| Falling delay (ns) | silicon | 6.526 | ss_low_85C_1.80V | 9.495 | ff_high_0C_1.98V | 6.550 (ss_low_rc) to 9.254 (ff_high_rc) |
| S_V | flat | 0.073 | ss_low_85C | 0.338 | ss_low_0C | 0.110 (ss_cold) to 0.228 (ss_low_rc) |
| S_V | silicon | 0.075 | ss_nominal_85C | 0.286 | ss_low_0C | 0.088 (ss_cold) to 0.231 (ss_low_rc) |
| S_T (ppm/°C) | flat | 1645 | fs_low_1.62V | 3467 | sf_high_1.98V | 1813 (fs) to 3123 (sf) |
| S_T (ppm/°C) | silicon | 158 | ff_low_1.98V | 1035 | fs_high_1.98V | 158 (ff_hot, ff_cold) to 825 (fs) |
| Running IREF (µA) | flat | 9.438 | ff_high_85C_1.98V | 26.989 | ss_low_0C_1.62V | 13.242 (ff_high_rc) to 23.680 (ss_low_rc) |
| Running IREF (µA) | silicon | 11.661 | ff_high_85C_1.98V | 25.232 | ss_low_0C_1.62V | 13.327 (ff_high_rc) to 23.810 (ss_low_rc) |
| Landing from zero (%) | flat | −0.098 | fs_high_85C_1.98V | +0.005 | fs_high_27C_1.98V | |
| Landing from zero (%) | silicon | −0.098 | ff_high_85C_1.62V | +0.005 | fs_high_27C_1.98V | |

A sweep is named by what it holds: `ss_low_0C` is the supply sweep at ss, low passives and 0 °C, and `fs_high_1.98V` the temperature sweep at fs, high passives and 1.98 V.

## Misses

The reference left the zero state and landed within 0.1 % of its running current at all 135 points both ways, and its start-up injector carried at most 2 fA at the end. The delay bench printed both delays at every point both ways. The misses below are every crossing that misses a row. None of the B1, B2 or silicon B3 misses lies on a locked corner or on a sweep that signoff runs.

B1, flat. Every miss has high passives at 85 °C. The silicon way gives the same points 8.58 to 9.37 ns.

| Point | Flat rise (ns) | Flat fall (ns) | Silicon rise (ns) | Silicon fall (ns) | IREF flat / silicon (µA) |
|---|---|---|---|---|---|
| tt_high_85C_1.80V | 10.058 | 10.104 | 8.637 | 8.688 | 11.50 / 14.09 |
| tt_high_85C_1.98V | 10.237 | 10.252 | 8.776 | 8.800 | 10.88 / 13.37 |
| ff_high_85C_1.62V | 10.457 | 10.527 | 8.944 | 9.018 | 10.68 / 13.13 |
| ff_high_85C_1.80V | 10.737 | 10.766 | 9.158 | 9.196 | 10.05 / 12.38 |
| ff_high_85C_1.98V | 10.989 | 10.985 | 9.357 | 9.366 | 9.44 / 11.66 |
| sf_high_85C_1.62V | 9.952 | 10.042 | 8.579 | 8.673 | 12.44 / 15.19 |
| sf_high_85C_1.80V | 10.144 | 10.192 | 8.710 | 8.765 | 11.80 / 14.43 |
| sf_high_85C_1.98V | 10.337 | 10.354 | 8.860 | 8.885 | 11.18 / 13.70 |
| fs_high_85C_1.80V | 10.088 | 10.123 | 8.653 | 8.693 | 11.05 / 13.58 |
| fs_high_85C_1.98V | 10.257 | 10.264 | 8.781 | 8.797 | 10.43 / 12.85 |

B2, flat. The falling delay at ss with low passives and 0 °C is 6.498, 6.285 and 6.261 ns at 1.62, 1.80 and 1.98 V, so its lower segment gives 0.338. The silicon way gives 0.286 there, which meets the row.

| Sweep | Flat S_V | Silicon S_V |
|---|---|---|
| ss_low_0C | 0.338 | 0.286 |

B3, silicon. At fs with high passives and 1.98 V the rising delay is 9.448, 9.192 and 8.781 ns at 0, 27 and 85 °C, so its lower segment gives 1035 ppm/°C. The same corner at 1.80 and 1.62 V gives 989 and 976 ppm/°C.

| Sweep | Silicon S_T (ppm/°C) | Flat S_T (ppm/°C) |
|---|---|---|
| fs_high_1.98V | 1035 | 1901 |

B3, flat. Every temperature sweep misses, as at the locked corners, where the row stands in `signoff/pending` with a reason that starts with 'tool:'. Each cell gives the flat figure, then the silicon one, in ppm/°C.

| Process | Passives | 1.62 V | 1.80 V | 1.98 V |
|---|---|---|---|---|
| tt | low | 2062 / 310 | 2262 / 176 | 2332 / 169 |
| tt | nominal | 2258 / 364 | 2404 / 271 | 2470 / 268 |
| tt | high | 2415 / 433 | 2530 / 368 | 2598 / 366 |
| ss | low | 1768 / 396 | 2064 / 197 | 2159 / 173 |
| ss | nominal | 1984 / 435 | 2209 / 287 | 2288 / 270 |
| ss | high | 2158 / 490 | 2334 / 373 | 2404 / 370 |
| ff | low | 2337 / 234 | 2468 / 162 | 2526 / 158 |
| ff | nominal | 2517 / 304 | 2620 / 264 | 2683 / 258 |
| ff | high | 2669 / 390 | 2761 / 367 | 2831 / 359 |
| sf | low | 2524 / 362 | 2882 / 577 | 3011 / 652 |
| sf | nominal | 2839 / 387 | 3123 / 556 | 3247 / 629 |
| sf | high | 3103 / 376 | 3341 / 515 | 3467 / 591 |
| fs | low | 1645 / 682 | 1749 / 657 | 1781 / 705 |
| fs | nominal | 1744 / 826 | 1813 / 825 | 1844 / 875 |
| fs | high | 1819 / 976 | 1872 / 989 | 1901 / 1035 |

## What the locked corners cover

| Row | Locked corner at the edge | Crossing past it, outside the locked set |
|---|---|---|
| B1, long end, flat | ss_hot, 9.464 / 9.552 ns | ff_high_85C_1.98V, 10.989 / 10.985 ns, and the nine other misses above |
| B1, long end, silicon | ff_high_rc, 9.209 / 9.254 ns | ff_high_0C_1.98V, 9.479 / 9.495 ns, which meets the row |
| B1, short end | ss_low_rc, 6.502 / 6.575 ns flat | sf_low_0C_1.80V, 6.148 / 6.232 ns flat, which meets the row |
| B2 | ss_low_rc, 0.228 flat | ss_low_0C, 0.338 flat and 0.286 silicon |
| B3, silicon | fs, 825 ppm/°C | fs_high_1.98V, 1035 ppm/°C |
| Reference start-up | every corner lands | every point lands |

The longest delays lie at ff and the skewed corners with high passives, where the reference's current is least, and not at ss_hot. Of the locked corners only ss_cold, ss_hot and ff_high_rc have high passives, and ff_high_rc is held at 27 °C and 1.80 V. In the flat way the current at ff with high passives and 1.98 V falls from 14.05 µA at 0 °C to 9.44 µA at 85 °C, because the resistor keeps its value. With the kit's coefficients the resistor body is about 15 % shorter at 85 °C than at 25 °C, and the current falls only from 12.98 to 11.66 µA. The B1 misses are therefore the same split between ngspice and silicon that B3's 'tool:' row records. Note that a locked corner added at any of them would fail B1 in signoff for as long as signoff holds the resistor flat.

The B2 miss at ss_low_0C lies past the locked ss_low_rc in temperature alone, and in silicon the same sweep gives 0.286, 0.014 under the limit. The silicon B3 miss at fs_high_1.98V misses the design's own aim, since B3 is meant to be met with the kit's coefficients applied.

The design review's case H4 found 10.23 and 10.26 ns at ff with high passives, 1.98 V and 0 °C with the kit's coefficients, and 11.50 ns at 85 °C flat, on the design before commit ab5cbf8. On that commit's design the same points give 9.479 and 9.495 ns in silicon, which meets B1, and 10.989 ns flat, which still misses.

## Not run

The idle, supply, temperature, standby and wakeup benches were not run at the crossings. B2 and B3 were taken from the delay bench's runs with the benches' arithmetic, not from the benches themselves. The reference was started from the zero state only, and not from a high-current state. The B1 idle rows, B4, B5 and B6 were not judged at the crossings.
