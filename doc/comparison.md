# Inverter chain comparison

The comparison chain is a plain CMOS inverter chain matched to the 8 ns element's delay at tt, so that you can set the element's supply and temperature sensitivity beside that of the usual alternative. It is a comparison only. Nothing in CI runs it and it gates nothing.

## The chain

The chain has 100 stages, an even number, so OUT follows IN. Every device is a kit sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 of minimum length, with the diffusion areas and perimeters that the schematic netlists give a single finger. Each stage drives the next stage and a load inverter of its own, whose output is left open, so the load adds gate and Miller capacitance and nothing else. The last stage drives OUT with the same 50 fF that the benches put on the element's outputs.

| Device | Per stage | W (µm) | L (µm) |
|---|---|---|---|
| Stage inverter nfet | 1 | 0.42 | 0.15 |
| Stage inverter pfet | 1 | 0.84 | 0.15 |
| Load inverter nfet | 1 | 1.16 | 0.15 |
| Load inverter pfet | 1 | 2.32 | 0.15 |

The load inverter is 2.76 times the stage inverter, so each stage sees a fan-out of about 3.8. The chain is driven like the delay bench (`benches/delay.sp`): a 25 MHz clock with 100 ps edges, the second cycle measured, and both delays taken between crossings of VDD/2.

## Sizing

The study sizes the load inverter at tt, 27 °C and 1.80 V by bisection on its nfet width over the 5 nm grid, with the pfet at twice the nfet. The range is 0.42 to 2.1 µm, and its two ends are run first and must bracket 8.0 ns. The bisection then takes at most nine halvings and stops once the two ends are neighbouring grid steps. The end whose mean of rising and falling delay is closer to 8.0 ns is kept, and it must lie within 0.05 ns of it, or the study fails. In the recorded run the halving ended after eight steps at 1.16 µm, which gives 8.025 ns rising and 7.964 ns falling, a mean of 7.995 ns.

## Corners and sensitivities

The sized chain is run at each of the ten locked corners, at the corner's own point, over 1.62, 1.80 and 1.98 V at the corner's temperature, and over 0, 27 and 85 °C at the corner's supply. S_V and S_T follow the supply and temperature benches exactly: the largest magnitude over the two segments and both edges, normalised at 1.80 V and at 27 °C, with S_T in ppm/°C. Each point is its own deck with `.temp` in the model header. The chain holds no kit passive, so corners of the same process share their points, and the ten corners need 33 runs.

The element's figures are not simulated by the study. S_V and the flat S_T are read from signoff's `build/signoff/komdelay/spec/values.csv` (rows B2_supply and B3_temperature), which hold the extracted element with the reference's schematic netlist and the reference's res_xhigh_po held flat over temperature, as ngspice holds it. S_T with the kit's resistor coefficients is read from the saved output of `make check-silicon` (see "Sizing the element", section "Temperature in silicon"). The study fails unless that table's flat column matches values.csv at every corner to its printed rounding, so both come from the same sign-off.

## Result

Delays are at the corner's own supply and temperature.

| Corner | Chain delay rise / fall (ns) | Chain S_V | Chain S_T (ppm/°C) | Element S_V | Element S_T flat (ppm/°C) | Element S_T, kit coefficients (ppm/°C) |
|---|---|---|---|---|---|---|
| tt | 8.025 / 7.964 | 1.813 | 135 | 0.129 | 2404 | 271 |
| ss_cold | 11.940 / 11.829 | 2.182 | 296 | 0.110 | 2158 | 490 |
| ss_hot | 11.689 / 11.683 | 1.824 | 296 | 0.119 | 2158 | 490 |
| ff_hot | 6.104 / 6.067 | 1.458 | 238 | 0.205 | 2526 | 158 |
| ff_cold | 6.019 / 5.946 | 1.706 | 238 | 0.165 | 2526 | 158 |
| ff_hot_lowv | 7.768 / 7.713 | 1.458 | 295 | 0.205 | 2337 | 234 |
| ss_low_rc | 9.829 / 9.778 | 2.052 | 199 | 0.228 | 2064 | 197 |
| ff_high_rc | 6.779 / 6.706 | 1.619 | 75 | 0.215 | 2761 | 367 |
| sf | 7.994 / 7.840 | 1.864 | 325 | 0.113 | 3123 | 556 |
| fs | 8.322 / 8.349 | 1.918 | 392 | 0.135 | 1813 | 825 |
| Largest | | 2.182 (ss_cold) | 392 (fs) | 0.228 (ss_low_rc) | 3123 (sf) | 825 (fs) |

The chain's S_V is 7 to 20 times the element's at every corner, and its delay spreads from 5.95 to 11.94 ns over the corners, against 6.50 to 9.55 ns for the element in the sign-off. On temperature the order is reversed. The chain's S_T is below the element's flat figure everywhere and below the element's silicon figure at six of the ten corners, and its largest (392 ppm/°C) is under half of the element's (825 ppm/°C). The element is better at ff_hot, ff_cold and ff_hot_lowv, and the two are level at ss_low_rc. The chain's gate overdrive is small at 1.8 V, as its large S_V shows, and at small overdrive the fall of the threshold with temperature largely offsets the fall of mobility. That most likely explains why the chain does far better on S_T here than the paper's chain did at 3.3 V.

## The paper's figures

Table I of "A Low Power Thyristor-Based CMOS Programmable Delay Element" gives these figures. They come from a 0.35 µm process at 3.3 V ± 0.3 V, over 0 to 65 °C normalised at 25 °C (Section III), so they are a reference and not a target.

| Delay element | S_V | S_T (ppm/°C) |
|---|---|---|
| Inverter chain (0 to 31 ns) | 102.10 % | 1970 |
| CMOS thyristor (8 ns) | 9.43 % | 314 |

The paper gives S_V in percent, so its 102.10 % compares with a chain S_V of 1.021 here.

## How it was run

You run the study from the project folder with:

```
tclsh studies/inverter_chain.tcl -silicon /tmp/silicon_new.log
```

`-silicon` names the saved output of `make check-silicon`. Without it the last column prints a dash. `-values FILE` reads another values.csv. A missing or garbled input, a run that prints no delay, or a corner missing from either file fails with one line and exit status 1. The run folders are under `build/studies/inverter_chain/`, with one ngspice thread a run and two runs at a time.

The recorded run was made in the working tree at commit 8e778b5, with the study not yet committed. An earlier full run of the same tree, before the bisection stopped at neighbouring steps, repeated one sizing run and gave the same table. The chain uses none of the element's files, and the package procedures that it calls are unchanged since commit ab5cbf8. values.csv is signoff's from the working tree of commit ab5cbf8, and the silicon table is a copy of the output of `make check-silicon` whose flat column matches it. The run took 230.7 s of wall time on a machine shared with a sizing run, 79.4 s of it in the sizing (ten runs) and the rest in the 33 corner runs.

The chain was simulated as a schematic only. It has no layout, wiring or extraction, no Monte Carlo run, and its supply current was not compared. The element's figures were read, not run again by the study. `tests/inverter_chain.test` checks the study's arithmetic and its input checks and runs one four-stage chain at tt. It does not run the corner sweep.
