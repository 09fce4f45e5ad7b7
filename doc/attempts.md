# Attempts on unmet rows

This record lists each attempt on a specification row that stays unmet, with what was changed and the figures it gave. Each figure below was taken on the extracted element of the seed 18 layout with the reference's schematic netlist, with ngspice holding res_xhigh_po flat over temperature, as signoff does.

## B2 (S_V at most 0.30) and B3 (S_T at most 1000 ppm/°C)

The reference moves both rows at once. Its supply-subtracting branch lowers S_V at the slow corners, but its current rises with temperature, because the diode's Vgs falls, so it makes S_T worse wherever the resistor is flat. The width of MS moves S_T both ways at once, and with the resistor flat no width brings it under 1000 ppm/°C at sf (cases N9 and N12 of the design review).

| Attempt | What was changed | B2, worst and where above 0.30 | B3, worst and where above 1000 | Longest B1 delay |
|---|---|---|---|---|
| 1 | Reference without the subtracting branch, MS W 6 µm chosen by the temperature rule at tt | 0.470 at ss_low_rc; also ss_cold 0.312, sf 0.305 | 1374 at sf; tt 977 | 9.61 ns at ss_hot |
| 2 | Subtracting branch taking 20 % of IREF at tt (RS 76.01 µm), MS W 6 µm | 0.311 at ss_low_rc; tt 0.207, sf 0.185, ss_cold 0.172 | 1772 at sf; tt 1335, ss_cold 1114, fs 941 | not run |
| 3 | Subtracting branch taking 10 % of IREF at tt (RS 163.8 µm), MS W 6 µm | 0.389 at ss_low_rc; ss_cold 0.220, sf 0.202, tt 0.074 | 1582 at sf; tt 1164, ss_cold 999.5, fs 793 | 9.56 ns at ss_hot |
| 4 | Corner rule over MS's width and IREF's share of the element's current: MS W 33 µm at 1.02 (21.42 µA), subtracting branch held at 10 % | 0.413 at ss_low_rc; ss_cold 0.255, sf 0.209, tt 0.081 | flat 2605 at sf and above 1000 at every corner; with the kit's coefficients 861 at fs, met at every corner | 9.81 ns at ss_hot |
| 5 | Corner rule over the width, IREF's share and the subtracting branch's share: MS W 27 µm, 20 % subtracted, IREF at 0.98 (20.60 µA) | 0.3004 at ss_low_rc; ff_high_rc 0.283, ff_hot 0.244, tt 0.206 | flat 2774 at sf and above 1000 at every corner; with the kit's coefficients 833 at fs, met at every corner | 9.98 ns at ss_hot |
| 6 | Guarded layout with the common-centroid mirror, element re-sized on it (ICTRL 21.658 µA, M1 2.76 µm, node capacitor 5.2 µm); corner rule with each row's margin taken over its corners and subtracted shares up to 0.3: MS W 18 µm, 27.5 % subtracted, IREF at 0.98 (21.23 µA) | 0.349 at ff_high_rc; ss_low_rc 0.340, ff_hot and ff_hot_lowv 0.332, ff_cold 0.300 | flat 2562 at sf and above 1000 at every corner; with the kit's coefficients 921 at fs, met at every corner | 9.83 ns at ff_high_rc |
| 7 | Node capacitor's make-up and amount, on the extracted element of attempt 6 with its reference (`studies/node_capacitor.tcl`): the committed 5.2 µm of nfet_01v8 gate replaced by nfet_01v8_lvt, half or all pfet_01v8, half or all MIM of equal charge; and one, two or no fingers of 1.3 µm with IREF scaled to keep the delay and RS at 43 to 52.2 µm | make-up: every other make-up lowers S_V at ff_high_rc (0.210 to 0.294) and raises it at ss_low_rc (0.395 to 0.575); amount: one finger at 0.667 of the current and RS 46 µm gives 0.274 (ss_low_rc), no capacitor at 0.548 and RS 43 µm gives 0.266 | not measured | 10.02 and 10.17 ns at ff_high_rc for those two |
| 8 | Co-sizing of M1 and the node capacitor by `size --extracted` (M1 W 2.76 to 7 µm, one, two or four capacitor fingers of 1.3 µm, the reference's corner rule for each): M1 at least 5.5 µm, capacitor W 2.6 µm in two fingers, ICTRL 16.925 µA; MS W 39 µm, 25 % subtracted, IREF at 1.04 (17.61 µA) | met: 0.228 at ss_low_rc, 0.215 at ff_high_rc, 0.205 at ff_hot and ff_hot_lowv | flat 3123 at sf and above 1000 at every corner; with the kit's coefficients 825 at fs, met at every corner | 9.55 ns at ss_hot |

Attempt 1 was the full signoff run of the working tree after the reference was added (all ten corners). Attempts 2 and 3 ran the supply bench at ss_low_rc, ss_cold, sf and tt, the temperature bench at sf, tt, fs and ss_cold, and attempt 3 the delay bench at ss_hot, ff_high_rc, ss_cold and tt, each once, through `tclsh` with the kit's corner models and the two netlists included, in the same way as the tests. Attempt 3 was the committed design until attempt 4. At all ten corners, `komdelay-sizer check margins --extracted` on the same netlists predicts sv of 0.074 (tt), 0.221 (ss_cold), 0.040 (ss_hot), 0.067 (ff_hot and ff_hot_lowv), 0.109 (ff_cold), 0.390 (ss_low_rc), 0.133 (ff_high_rc), 0.203 (sf) and 0.080 (fs), and st_ppm of 1158, 995, 995, 1095, 1095, 1076, 1068, 1169, 1577 and 789 in the same order, within 0.002 and 6 ppm/°C of the benches where both were run.

Measured as a share of its limit, the smallest margin over B1 to B3 is -57 % in attempt 1 (B2 at ss_low_rc), -77 % in attempt 2 (B3 at sf) and -58 % in attempt 3 (B3 at sf). Attempts 1 and 3 are close, and attempt 3 was kept because it builds the plan's subtracting branch and leaves B2 above its limit at one corner instead of three. With the kit's coefficient applied, the engine predicts -948 ppm/°C at tt for attempt 3 against -1063 for attempt 1.

Attempts 4 and 5 come from the sign-off runs and `make check-silicon` of the working trees of the commits that built the corner rule and gave it the subtracting branch's share (`doc/bias.rst`, `doc/sizing.rst`). Both size for silicon, as the kit's coefficients give it, and meet B3 that way at every corner, so B3's flat miss in signoff is a 'tool:' row. In attempt 4 the rule could not reach B2 at ss_low_rc and left it out, and sv there rose from 0.389 to 0.413 because the larger share of the current weighs the element's fixed delay more. With the subtracting branch's share as a third knob, attempt 5 reaches it: the rule predicted a smallest margin of +1 %, where B2 at ss_low_rc, B1 at ss_hot on the flat resistor (9.94 ns predicted) and B3 at fs with the kit's coefficients meet. Signoff gave 0.3004 at ss_low_rc and 9.98 ns at ss_hot, so the prediction erred by about 1 % of each limit, which is the whole margin. Attempt 5 was the committed design until the guarded layout. It misses B2 by 0.0004 at one corner and meets B1, with 0.02 ns to spare at ss_hot, and B3 in silicon.

Attempt 6 was the committed design until attempt 8. It comes from the sign-off run and `make check-silicon` of the working tree of the commit that drew the guard ring and the common-centroid mirror. The ring takes 0.59 µm of height in the channel between the lower rows, so every column that crosses it is longer. Q and QB gained 1.7 fF of wiring (18.9 fF against 17.2 fF) and the rest of the layout 0.22 ns of delay (1.411 ns against 1.195 ns), which falls with VDD, and the element was re-sized on the new extraction to a larger ICTRL and a smaller node capacitor (`doc/sizing.rst`, "Sizing the guarded layout"). Both raise the fixed part of the delay, and with it S_V. On this layout no candidate of the corner rule meets B2 (the best misses by 11 %), so the rule keeps B1 and B3 at least 5 % inside their limits and takes, among those candidates, the one whose worst S_V is least. B2 now misses at four corners by up to 16 % (0.349), against one corner by 0.0004 in attempt 5.

Attempt 7 ran `tclsh studies/node_capacitor.tcl makeup tt ss_low_rc ff_high_rc` and `tclsh studies/node_capacitor.tcl amount -fingers "0:0.548 1:0.667 2:0.78 4:1.0" -subtract "43 46 49 52.2"` on signoff's extraction of the attempt 6 layout, with the reference's committed netlist. The study's committed point agrees with signoff's supply bench of the same layout within 0.002 (0.273, 0.341 and 0.350 at tt, ss_low_rc and ff_high_rc). Every make-up other than nfet_01v8 moves S_V the same way as a smaller subtracted share, lower at ff_high_rc and higher at ss_low_rc, so none of them helps. A smaller amount of nfet_01v8 with a proportionally smaller current lowered the worst S_V from 0.350 to 0.266, which showed that B2 is within reach. The study held the reference's other sizes, so it did not see B3, and a reviewer found that its best point misses B3 with the kit's coefficients (case H1 of the design review).

Attempt 8 is the committed design, from the sign-off run and `make check-silicon` of the working tree of the commit that built the co-sizing. The co-sizing ran the reference's corner rule for each of the twelve candidates on the attempt 6 extraction. The committed pair of attempt 6 (M1 2.76 µm, four fingers) came out at -18 % (B2 at ss_low_rc), and the pairs with a wider M1 or fewer fingers at +3 % to +20 %, because a wider M1 shortens regeneration, which falls with VDD, and a smaller capacitor with a smaller current keeps the first term's share of the delay. The smallest pair within 2 % of the best was M1 5.5 µm with two fingers (+20 %, B1 at ss_hot with the resistor flat). Two more `size --extracted --keep-node` rounds on the layouts drawn from the new sizes moved ICTRL from 16.472 to 16.925 µA and the mirror from 3.9 to 4 µm, and then kept every size. Signoff then gave S_V of 0.228 at ss_low_rc at worst, and `make check-silicon` 825 ppm/°C at fs at worst. B2 is met on the extracted element with the reference's schematic. Its row stays pending only because the reference has no layout yet, like every other row.
