# Charge sharing without the restore path

The element is the charge-sharing-cancelled thyristor pair of "A Low Power Thyristor-Based CMOS Programmable Delay Element" (Section II, Fig. 4). Its restore path holds the armed node at VDD until shortly after its clock switch has closed, so the nodes that the node is joined to are filled from the supply and not from the node. Without that path the armed node shares its charge on C0 with nodes that sit at VSS, and equation (9) of the paper gives the level it falls to as Vdd·C0/(C0+C1+C2). The study `studies/charge_sharing.tcl` measures the element's delay with the restore path disabled and compares the change with the one that equation (9) implies.

## What is disabled

The restore path is the two restore NANDs (MQCH* and MQBCH*) and the two PMOS precharge devices MPREQ and MPREQB that they drive. The study holds both precharge devices off by tying each gate to its own source, VDD, in a copy of the extracted netlist that it writes at run time (`build/studies/charge_sharing/CORNER/without.spice`). The devices stay in the copy, so their junction and overlap capacitance stays on Q and QB. The NANDs stay as well, because the holds MHOLDQ and MHOLDQB are driven by the inverses of their outputs. The study checks that exactly these two device lines differ from the original netlist and stops otherwise. The product netlist and schematic are never changed.

With the path disabled, the discharged node is still held at VSS by its hold. Nothing holds the armed node. It floats from the enable edge that disarms the thyristor which charged it until its own clock edge, at whatever level that enable edge and the clock edge leave it.

## C0, C1 and C2

In the paper, C0 is the precharged node and C1 and C2 are the parasitic capacitances at VSS that the switches join to it. In this element they are the following nodes. The falling edge uses the mirror image.

| Symbol | Rising edge | Falling edge | Joined to the armed node |
|---|---|---|---|
| C0 | QB alone, its thyristor disarmed | Q | It is the armed node, charged to VDD by the previous edge's regeneration |
| C1 | LEFT_D (middle of the discharge path) and LEFT_N (M2's drain) | RIGHT_D and RIGHT_N | by the enable switches XM5L/XM9L and XM4L/XM8L when PENABLE rises, t'd after the previous edge |
| C2 | CS, the shared source node | CS | by the clock switch XM6L (XM6R) at the clock edge |

The figures file of `bin/komdelay-sizer extract` holds none of the three. Its c1 is QB over the first window with LEFT_D and LEFT_N already joined and without the layout's wiring, its c2 is Q over the second window, which never shares with QB, and its cs_charge is the charge of CS net of the mirror current. The study therefore measures C0, C1 and C2 on the extracted netlist by the method of `extract`. Each node is held by a source and stepped from VSS to VDD in 18 steps, and its capacitance is Im(Y)/(2πf) at 10 MHz, with the armed node's thyristor disarmed and both clock switches open. The armed node, the joined nodes and CS carry the AC drive together, because the wiring between them holds no charge once they are joined. The capacitances depend on voltage, so the study finds the level at which the charge that C0 gives from VDD down equals the charge that C1 and C2 take from VSS up, by 50 halvings, and reports each capacitance as its charge over its own swing. Equation (9) with those three values returns that level.

From the figures file the study takes |Vtp|, which sets the first window, and it prints c1 with the extraction's wiring on the node beside its own measurement of the armed node.

## From the step to a delay

The first term of equation (8) is the time that ICTRL takes to move the armed node through |Vtp|. A node that starts lower by the step ΔV = Vdd − V(9) arrives earlier by C_first·ΔV/ICTRL, so the first term shrinks by ΔV/|Vtp|. C_first is the armed capacitance (C0 with the joined nodes) averaged over the first window, from VDD − |Vtp| to VDD, taken from the same stepped series. ICTRL is the stand-in current into IREF (16.925 µA), because the mirror is 1:1. The estimated delay without the restore path is the simulated delay with it less the estimated shift.

At tt, C_first is 85.7 fF, while c1 with the wiring of QB is 69.9 fF. The difference is about the wiring of LEFT_N and LEFT_D (12.9 fF and 4.9 fF), which the sizing engine does not add to c1.

## Results

Both delays come from the element-only delay bench (`benches/element/delay.sp`, second cycle, 50 fF on each output) on the extracted element, fed by the fixed stand-in current at every corner.

Capacitances and levels at tt, 1.80 V:

| Edge | C0 | C1 | C2 | V(9) | Step | C_first | Armed node before the edge, with / without |
|---|---|---|---|---|---|---|---|
| Rise | 70.04 fF | 16.73 fF | 21.82 fF | 1.161 V | 0.639 V | 85.7 fF | 1.800 V / 1.533 V |
| Fall | 69.98 fF | 16.75 fF | 21.82 fF | 1.160 V | 0.640 V | 85.7 fF | 1.800 V / 1.020 V |

Delays at tt:

| Edge | With restore | Without restore | Estimate without | Simulated shift | Estimated shift | Delay ratio | Shift ratio |
|---|---|---|---|---|---|---|---|
| Rise | 7.943 ns | 6.305 ns | 4.706 ns | 1.638 ns | 3.237 ns | 1.340 | 0.506 |
| Fall | 8.002 ns | 4.040 ns | 4.764 ns | 3.961 ns | 3.238 ns | 0.848 | 1.223 |

The delay ratio is the simulated delay without the restore path over the estimate, and the shift ratio is the simulated shift over the estimated one.

At the two extreme corners that the fit uses, with extract run by the study at each:

| Corner | Edge | C0, C1, C2 (fF) | V(9) | With | Without | Estimate | Delay ratio | Shift ratio |
|---|---|---|---|---|---|---|---|---|
| ss_cold, 1.62 V | Rise | 68.06, 17.24, 22.71 | 1.021 V | 8.714 ns | 7.070 ns | 5.783 ns | 1.223 | 0.561 |
| ss_cold, 1.62 V | Fall | 68.00, 17.25, 22.71 | 1.020 V | 8.834 ns | 5.234 ns | 5.902 ns | 0.887 | 1.228 |
| ff_hot_lowv, 1.62 V | Rise | 71.66, 16.24, 22.25 | 1.054 V | 7.401 ns | 6.057 ns | 4.473 ns | 1.354 | 0.459 |
| ff_hot_lowv, 1.62 V | Fall | 71.60, 16.27, 22.25 | 1.053 V | 7.480 ns | 4.134 ns | 4.551 ns | 0.908 | 1.142 |

## Reading the comparison

The simulated shift is 0.46 to 0.56 times the estimate on the rising edge and 1.14 to 1.23 times it on the falling edge. Equation (9) misses in opposite directions on the two edges because the restore path covers more than charge sharing.

On the rising edge the simulation loses about half of the estimated shift. PENABLE is made from NENABLE by one inverter (XMEN5), 0.42 ns later at tt. While NENABLE has fallen and PENABLE has not yet risen, the right thyristor's enable switch XM3R is still on, and the right thyristor's M1 (XM1R, gate on Q at VSS) keeps charging QB through it. QB settles at 1.533 V, against 1.465 V by equation (9) with C1 alone. CS then does not follow QB up to the shared level, because the clock switch is an NMOS. One nanosecond after the edge CS is at 0.756 V, while equation (9) takes it to 1.161 V.

On the falling edge the simulation loses 1.22 times the estimate, and Q is already at 1.020 V before its clock edge. That loss is not charge sharing. When the right thyristor is armed, NENABLE rises 0.41 ns before PENABLE falls, so XM4R joins Q to RIGHT_N while the keeper XMKNR still ties RIGHT_N to VSS, and Q is drained to VSS for that time. With the restore path in place MPREQ supplies that current, and Q is back at 1.800 V before the edge. The Q_CHARGE fault (MPREQ removed) is therefore caught mostly through this drain.

The device currents behind these two paragraphs come from one probe run at tt of the study's deck without the restore path, with the currents of XM3R and XMKNR saved. It is not part of the study. XMKNR carried up to 84 µA and 29.6 fC into VSS around the falling edge's enable edge, and XM3R carried up to 39 µA and 12.6 fC into QB from 45.2 to 47 ns, around the rising edge's enable edge.

## Running the study

These commands gave the figures above, on commit 8e778b5, with signoff's extraction of the layout of commit ab5cbf8 (the element's sizes, netlist, layout and benches are the same at both commits). The tt figures file was written by `bin/komdelay-sizer extract --corner tt`.

```
tclsh studies/charge_sharing.tcl
tclsh studies/charge_sharing.tcl -corner ss_cold -extract
tclsh studies/charge_sharing.tcl -corner ff_hot_lowv -extract
```

| Option | Default | Meaning |
|---|---|---|
| `-netlist FILE` | `build/signoff/komdelay/netlists/komdelay_8n.spice` | Extracted element whose copy is run |
| `-corner NAME` | `tt` | Locked corner |
| `-figures FILE` | `build/sizer/figures_NAME.tcl` | Figures file of `extract` at the corner |
| `-extract` | off | Run `extract` at the corner into the study's folder instead of reading a figures file |

A run at tt takes about 3 s and one with `-extract` about 5 s. It runs two ngspice decks at a time, one thread each, and writes the copies, decks and logs under `build/studies/charge_sharing/CORNER/`. A netlist without exactly one precharge device of Q and of QB, a figures file without c1 or |Vtp| or with a value that is not a positive number, and a delay run that prints no delay each stop the study with one line on stderr and exit status 1. `tests/charge_sharing.test` checks the arithmetic against hand figures, the rewrite on a small case netlist and those failures, without running ngspice.

Only tt, ss_cold and ff_hot_lowv were run, with the stand-in current and not with the reference, and without mismatch. The study is not part of CI or of the sign-off, and it holds no figure against a limit.
