The bias reference
==================

``komdelay_bias`` is a self-biased threshold-referenced current source that feeds the element's mirror. The sensing nfet MS carries the voltage across the res_xhigh_po resistor RREF as its gate-source voltage. The PMOS MPR drives RREF, the drain of MS (node B) is pulled up by MPB and drives MN2, and MN2 closes the loop through the PMOS diode MPD, whose gate line G feeds every PMOS of the reference. MPO mirrors MPD into IREF at 21 fingers for every finger of MPR. A series MIM capacitor and res_xhigh_po (CC and RZ, 0.2 pF and 40 µm) from A to B keep the loop stable, because the capacitor alone leaves a zero that made the loop ring. The reference's layout is a later release, so it is signed off at schematic level only.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IREF
     - output
     - Current into the element's mirror input, 21.0 µA at tt
   * - PD
     - input
     - Power-down, asserted high. It opens the resistor branch at its VDD end (MPRS), pulls G to VDD and B and the start-up sense to VSS, and holds the start-up off
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Start-up
--------

The reference has a second operating point with no current, which it must leave. MPK copies the loop current into the diode MK, and MSD pulls node S low against two long PMOS pull-ups once the loop carries about 13 % of its running current. While S is high, MSU lifts B, which turns on MN2 and the loop, and MSA holds A at VSS so that the loop does not overshoot further. Once the loop runs, the injector MSU carries less than 1 nA at every locked corner. In power-down S is held at VDD and the injector is opened at its source by MSUS, so start-up fires as soon as PD falls. Holding S at VSS instead kicked it to -0.46 V at the PD edge, from where it took about 100 ns to recover.

Sizing
------

``komdelay-sizer size`` sizes the reference after the element, for the current that the element needs. The inputs are in ``sizes/komdelay_bias.inputs.tcl``, which also holds every device's nodes, and the engine draws the schematic ``xschem/komdelay_bias.sch`` from them and the sizes, with a net label on every pin, and netlists it with xschem.

- RREF's length is solved at tt until IREF into the element's mirror lies within 0.2 % of the element's current, on a 0.01 µm grid.
- MS's width sets its inversion level, and with it IREF's temperature coefficient. ngspice holds res_xhigh_po flat over temperature, while in silicon its body falls by about 2470 ppm/°C. For each candidate width the engine takes IREF at 0, 27 and 85 °C both ways, the second with the body's length scaled by the kit's tc1 and tc2, and predicts the delay's coefficient from the element's own delays at those temperatures with its current held, and from equation (8)'s slope of the delay against ICTRL. It keeps the width whose larger magnitude of the two predicted coefficients is least (finding R7, at tt only for now).
- MS's time constant Cgg/gm at tt must stay under 60 ns, so that the wake-up is not set by the sensing gate (finding R8). A width that misses it stops the run.

``make`` on the committed inputs prints the table below, with the element's delays at a held 21.009 µA of 6.821, 6.728 and 6.496 ns at 0, 27 and 85 °C and a slope of -0.709. A second ``make`` left every sizes file as it was.

.. code-block:: text

   MS W  RREF L  IREF uA  nA/sq   tau ns  IREF ppm/C flat, kit  delay ppm/C flat, kit
      6   177.04  21.034   40.96    1.1    -2055      724      946    -1063
      9   171.33  20.995   27.25    1.5    -2233      535     1088     -937
     12   167.22  20.984   20.43    1.9    -2367      393     1196     -841
     15   164.07  20.974   16.34    2.4    -2476      278     1284     -763
     18    161.2  21.014   13.64    2.8    -2567      182     1359     -697
     21   159.01  21.016   11.69    3.1    -2647       98     1425     -638
     27   155.48  21.017    9.09    3.9    -2783      -45     1537     -539
     42   149.35  21.021    5.85    5.7    -3036     -313     1751     -350
     57   145.18  21.023    4.31    7.5    -3224     -511     1913     -208

MS of W 6 µm was chosen. The two ways pull the width apart. With the resistor flat, a higher current density makes IREF fall more slowly with temperature, and with the kit's coefficient it makes IREF rise. At 6 µm both predicted coefficients are near 1000 ppm/°C, +946 flat and -1063 with the kit's coefficient, so the reference alone cannot bring both under B3's 1000 ppm/°C at tt. The weak-inversion density of the plan (about 4.4 nA a square, W 57 µm) would be best in silicon but gives +1913 ppm/°C in ngspice and the lowest IREF at the hot corners. Setting only part of ICTRL through the resistor is the plan's way to narrow the gap, and it is left to the temperature co-sizing.

Figures
-------

The bias tests (``tests/bias.test``) start the reference from the zero state, every node at VSS with PD low, at each locked corner. It reaches its running current within 2 µs everywhere, and the injector then carries at most 0.6 fA (ff_hot). A copy with the injector's gate tied to VDD stays at 0.1 nA, which the same verdict rejects. Running IREF into the element's mirror is 21.03 µA at tt, from 16.53 µA (ff_high_rc) and 17.16 µA (ss_hot) to 27.27 µA (ss_low_rc). At tt, Vgs of MS over RREF's drawn squares at 2000 Ω a square, times the mirror ratio of 21, gives 21.96 µA against 21.03 µA simulated, because the kit's resistor adds its heads and a narrower effective width.

Signoff runs the benches on the extracted element with this schematic. Its run on the working tree of this change gave B1 delays of 8.081 and 8.125 ns at tt and 6.99 to 9.61 ns over the corners (ss_hot the longest), skew from -0.180 to +0.102 ns over the 40 mismatch samples, a standby current of 6.16 nA at tt, and wake-up times of 226.8 ns (ff_cold) to 529.4 ns (ss_hot). Each row fails in signoff only because the reference has no layout, and its item ROW/schematic passes.

After PD falls, IREF overshoots to three to six times its running value for about 50 ns, and the element makes no output edge for the first one to three clock edges, then gives short delays (3.4 ns against 5.84 ns settled at ss_cold on the schematic). The wake-up bench counts those edges as unsettled. The standby current is 6.16 nA at tt but about 1.28 µA at ff_hot on the schematic netlists, mostly the element's leakage, and the specification holds only tt.
