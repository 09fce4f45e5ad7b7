The bias reference
==================

``komdelay_bias`` is a self-biased threshold-referenced current source that feeds the element's mirror. The sensing nfet MS carries the voltage across the res_xhigh_po resistor RREF as its gate-source voltage. The PMOS MPR drives RREF, the drain of MS (node B) is pulled up by MPB and drives MN2, and MN2 closes the loop through the PMOS diode MPD, whose gate line G feeds every PMOS of the reference. MPO mirrors MPD into IREF at 21 fingers for every finger of MPR. A series MIM capacitor and res_xhigh_po (CC and RZ, 0.2 pF and 40 µm) from A to B keep the loop stable, because the capacitor alone leaves a zero that made the loop ring. A subtracting branch, the resistor RS and the diode MD, carries (VDD - Vgs)/RS, and MDO takes that current from IREF, so that IREF falls a little as VDD rises and the element's fixed delay, which falls with VDD, is offset. The reference has no layout yet, so signoff holds it at schematic level only.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IREF
     - output
     - Current into the element's mirror input, 17.6 µA at tt
   * - PD
     - input
     - Power-down, asserted high. It opens both resistor branches at their VDD ends (MPRS and MPSS), pulls G to VDD and B, D and the start-up sense to VSS, and holds the start-up off
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Start-up
--------

The reference has a second operating point with no current, which it must leave. MPK copies the loop current into the diode MK, and MSD pulls node S low against two long PMOS pull-ups once the loop carries about 13 % of its running current. While S is high, MSU lifts B, which turns on MN2 and the loop, and MSA holds A at VSS so that the loop does not overshoot further. Once the loop runs, the injector MSU carries less than 1 nA at every locked corner. In power-down S is held at VDD and the injector is opened at its source by MSUS, so start-up fires as soon as PD falls. Holding S at VSS instead kicked it to -0.46 V at the PD edge, from where it took about 100 ns to recover.

Sizing
------

``komdelay-sizer size`` sizes the reference after the element, for the current that the element needs. The inputs are in ``sizes/komdelay_bias.inputs.tcl``, which also holds every device's nodes, and the engine draws the schematic ``xschem/komdelay_bias.sch`` from them and the sizes, with a net label on every pin, and netlists it with xschem.

- RREF's and RS's lengths are solved together at tt until IREF into the element's mirror lies within 0.2 % of its target and the subtracted current within 0.2 % of its share of it, on a 0.01 µm grid.
- MS's width sets its inversion level, and with it IREF's temperature coefficient. The subtracting branch's share of IREF sets how IREF falls with VDD, and the share of the element's current that IREF takes at tt sets where the delays sit in the B1 window. All three are chosen by the corner rule below.
- MS's time constant Cgg/gm at tt must stay under 60 ns, so that the wake-up is not set by the sensing gate (finding R8). A width that misses it stops the run.

The corner rule
---------------

ngspice holds res_xhigh_po flat over temperature, while in silicon its body falls by about 2470 ppm/°C. With ICTRL set through that resistor, the delay's temperature coefficient in silicon lies about 2000 ppm/°C below the one that ngspice gives, so B3 cannot hold both ways. The reference is sized for silicon. A candidate is a width of MS from ``sense_widths``, a share of IREF for the subtracting branch from ``subtract_shares`` (0.1 to 0.45) and a share of the element's current for IREF from ``current_shares`` (0.96 to 1.08). For every candidate the engine predicts the B1 delays, sv and st at all ten locked corners, once with the resistor flat and once with each body's length scaled by the kit's tc1 and tc2 at the point's temperature and the corner's sheet resistance. Each row's margin is its smallest over the corners and ways that count for it:

- B1 and B2 both ways, because signoff judges them with the resistor flat and silicon runs with it scaled.
- B3 with the kit's coefficients only. The flat figure is printed beside it and is not weighed.

Where every row can be met, the candidate with the largest smallest margin is kept. A row that no candidate meets is left out of that smallest margin. Among the candidates that keep every other row at least 5 % inside its limit (``margin_floor``), those whose left-out row misses least are kept, counting misses within 2 % of the limit (``margin_tie``, about the prediction's own error) as equal, and the largest smallest margin decides between them. A row nobody meets is thus not given up for margin that no row needs, and a difference below the prediction's error does not decide the design.

The prediction takes IREF from an operating point of the reference at each of the 41 points that the supply and temperature benches need, and interpolates the element's delays at that current from the element's corner table, ``sizes/komdelay_8n_corners.tcl``. The table holds the extracted element's delays at every point, fed with 0.5, 1.0 and 1.6 times its current, and the delay is taken as a quadratic in the logarithms of current and delay through those three samples. The resistors are solved for every width, from the inputs' lengths, at 20 % subtracted and the element's current, and the other shares are predicted from those operating points, with the mirrored and the subtracted current each scaled by its resistor's conductance. Only the chosen candidate's resistors are solved again. A candidate whose current at some point leaves the table is dropped with a note.

``size --extracted FILE`` measures the table on signoff's extraction and writes it, and a run without ``--extracted`` reads the committed one, so that ``make`` without a layout repeats the last choice. The element's own rows with the wiring and a fixed layout offset would not do here. The offset's temperature dependence is left out, and for MS of W 39 µm at the element's own current the rule on the schematic saw st at fs 132 ppm/°C lower and the longest flat delay (ss_hot) 0.58 ns shorter than on the extraction. After the layout changes, run ``komdelay-sizer size --delay 8n --extracted build/signoff/komdelay/netlists/komdelay_8n.spice``, or add ``--only reference`` to keep the element's sizes.

``size --delay 8n --extracted`` on the extraction of the co-sized layout, with ``--keep-node``, prints for each width its kept candidate. Every row is met by some candidate, so no row is left out:

.. code-block:: text

   MS W  sub. share IREF uA  nA/sq  tau ns  B1 ns flat  B1 ns kit  st ppm/C kit      st ppm/C flat     smallest margin                left out
       3   0.4  1.08  18.263  79.16   0.6   6.28  9.13   6.23  9.08   1596 fs           1734 sf            -60 % B3 fs silicon                 -
       6 0.375  1.08  18.265  39.56   1.1   6.29  9.11   6.27  9.06   1380 fs           2086 sf            -38 % B3 fs silicon                 -
       9  0.35  1.06  17.928  26.38   1.6   6.38  9.22   6.36  9.17   1270 fs           2293 sf            -27 % B3 fs silicon                 -
      12 0.325  1.06  17.930  19.78   2.0   6.39  9.20   6.37  9.15   1177 fs           2429 sf            -18 % B3 fs silicon                 -
      15 0.325  1.06  17.931  15.83   2.4   6.39  9.20   6.37  9.15   1081 fs           2604 sf             -8 % B3 fs silicon                 -
      18   0.3  1.04  17.593  13.19   2.8   6.48  9.32   6.46  9.27   1056 fs           2663 sf             -6 % B3 fs silicon                 -
      21   0.3  1.04  17.595  11.31   3.2   6.48  9.34   6.46  9.27    983 fs           2804 sf             +2 % B3 fs silicon                 -
      24   0.3  1.04  17.595   9.89   3.6   6.48  9.38   6.45  9.28    932 fs           2925 sf             +6 % B2 ff_high_rc flat            -
      27 0.275  1.04  17.595   8.79   4.0   6.49  9.42   6.46  9.26    919 fs           2937 sf             +8 % B3 fs silicon                 -
      30 0.275  1.04  17.595   7.92   4.4   6.49  9.46   6.46  9.26    873 fs           3036 sf            +13 % B3 fs silicon                 -
      33 0.275  1.04  17.596   7.20   4.8   6.48  9.48   6.46  9.27    830 fs           3129 sf            +17 % B3 fs silicon                 -
      36 0.275  1.04  17.596   6.60   5.2   6.48  9.51   6.46  9.27    791 fs           3217 sf            +18 % B2 ff_high_rc flat            -
      39  0.25  1.04  17.597   6.09   5.5   6.50  9.55   6.47  9.24    796 fs           3189 sf            +20 % B1 tt silicon                 -
      42  0.25  1.04  17.598   5.66   5.9   6.49  9.57   6.47  9.24    762 fs           3264 sf            +19 % B2 ss_low_rc silicon          -
      57 0.225  1.04  17.600   4.18   7.7   6.50  9.67   6.48  9.24    865 sf           3492 sf            +13 % B2 ss_low_rc silicon          -
   dropped 118 candidates whose current leaves the element's table, first MS W 9, subtracted 0.45, share 1.08: bias: the current 2.72e-05 A lies outside the samples from 8.463e-06 A to 2.708e-05 A

MS of W 39 µm with 25 % of IREF subtracted and IREF at 1.04 of the element's current (17.61 µA at tt) was chosen, with every row at least 20 % inside its limit in the prediction (B1 at tt with the kit's coefficients the nearest). A wider MS lowers the silicon coefficient at fs but lengthens the flat delay at ss_hot, because the flat resistor leaves IREF to fall with Vgs alone. More subtracted current lowers sv at the slow, low-resistance corners and raises it at the fast and high-resistance ones, and a larger share of the current shortens the delays and raises sv. The flat st of the chosen design is above 1000 ppm/°C at every corner, so signoff's B3 row fails while the silicon figure meets it (see "Temperature in silicon" in ``doc/sizing.rst``). Before the node was co-sized (M1 2.76 µm, four capacitor fingers) no candidate met B2, and the best missed by 11 %. The attempts on B2 are recorded in ``doc/attempts.md``.

Figures
-------

The figures in this section are those of commit ab6263c, before the subtracting branch was added. The bias tests (``tests/bias.test``) start the reference from the zero state, every node at VSS with PD low, at each locked corner. It reaches its running current within 2 µs everywhere, and the injector then carries at most 0.6 fA (ff_hot). A copy with the injector's gate tied to VDD stays at 0.1 nA, which the same verdict rejects. Running IREF into the element's mirror is 21.03 µA at tt, from 16.53 µA (ff_high_rc) and 17.16 µA (ss_hot) to 27.27 µA (ss_low_rc). At tt, Vgs of MS over RREF's drawn squares at 2000 Ω a square, times the mirror ratio of 21, gives 21.96 µA against 21.03 µA simulated, because the kit's resistor adds its heads and a narrower effective width.

Signoff runs the benches on the extracted element with this schematic. Its run on the working tree of this change gave B1 delays of 8.081 and 8.125 ns at tt and 6.99 to 9.61 ns over the corners (ss_hot the longest), skew from -0.180 to +0.102 ns over the 40 mismatch samples, a standby current of 6.16 nA at tt, and wake-up times of 226.8 ns (ff_cold) to 529.4 ns (ss_hot). Each row fails in signoff only because the reference has no layout, and its item ROW/schematic passes.

After PD falls, IREF overshoots to three to six times its running value for about 50 ns, and the element makes no output edge for the first one to three clock edges, then gives short delays (3.4 ns against 5.84 ns settled at ss_cold on the schematic). The wake-up bench counts those edges as unsettled. The standby current was 6.16 nA at tt but about 1.28 µA at ff_hot on the schematic netlists, mostly the element's leakage, and the specification holds only tt.
