The bias reference
==================

``komdelay_bias`` is a self-biased threshold-referenced current source that feeds the element's mirror. The sensing nfet MS carries the voltage across the res_xhigh_po resistor RREF as its gate-source voltage. The PMOS MPR drives RREF, the drain of MS (node B) is pulled up by MPB and drives MN2, and MN2 closes the loop through the PMOS diode MPD, whose gate line G feeds every PMOS of the reference. MPO mirrors MPD into IREF at 21 fingers for every finger of MPR. A series MIM capacitor and res_xhigh_po (CC and RZ, 0.2 pF and 40 µm) from A to B keep the loop stable, because the capacitor alone leaves a zero that made the loop ring. A subtracting branch, the resistor RS and the diode MD, carries (VDD - Vgs)/RS, and MDO takes that current from IREF, so that IREF falls a little as VDD rises and the element's fixed delay, which falls with VDD, is offset. The reference's layout is a later release, so it is signed off at schematic level only.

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

- RREF's and RS's lengths are solved together at tt until IREF into the element's mirror lies within 0.2 % of the element's current and the subtracted current within 0.2 % of 10 % of it, on a 0.01 µm grid.
- MS's width sets its inversion level, and with it IREF's temperature coefficient. ngspice holds res_xhigh_po flat over temperature, while in silicon its body falls by about 2470 ppm/°C. For each candidate width the engine takes IREF at 0, 27 and 85 °C both ways, the second with the body's length scaled by the kit's tc1 and tc2, and predicts the delay's coefficient from the element's own delays at those temperatures with its current held, and from equation (8)'s slope of the delay against ICTRL. It keeps the width whose larger magnitude of the two predicted coefficients is least (finding R7, at tt only for now).
- MS's time constant Cgg/gm at tt must stay under 60 ns, so that the wake-up is not set by the sensing gate (finding R8). A width that misses it stops the run.

``make`` on the committed inputs prints the table below, with the element's delays at a held 21.009 µA of 6.821, 6.728 and 6.496 ns at 0, 27 and 85 °C and a slope of -0.709.

.. code-block:: text

   MS W  RREF L  RS L    IREF uA  nA/sq   tau ns  IREF ppm/C flat, kit  delay ppm/C flat, kit
        3    172.8   163.8  21.000   89.78    0.5    -1973      868      881    -1158
        6   163.11   163.8  21.003   44.89    1.0    -2270      553     1117     -948
        9    157.6  163.79  21.005   29.93    1.4    -2462      350     1272     -811
       12   153.75  163.79  21.007   22.45    1.8    -2607      197     1390     -706
       15    150.8  163.79  21.009   17.96    2.2    -2725       72     1487     -620
       18   148.42  163.79  21.008   14.97    2.5    -2824      -33     1570     -547
       21   146.42  163.79  21.009   12.83    2.9    -2911     -124     1643     -483
       27   143.18  163.79  21.011    9.98    3.6    -3057     -279     1768     -374
       42   137.57  163.79  21.014    6.42    5.3    -3331     -568     2004     -166
       57   133.74  163.79  21.018    4.73    6.9    -3534     -782     2184      -10

MS of W 6 µm was chosen, with W 3 µm close behind. The two ways pull the width apart. With the resistor flat, a higher current density makes IREF fall more slowly with temperature, and with the kit's coefficient it makes IREF rise. At 6 µm the predicted coefficients are +1117 ppm/°C flat and -948 ppm/°C with the kit's coefficient, so the reference alone cannot bring both under B3's 1000 ppm/°C at tt. The subtracting branch raises the flat figure, because its current rises with temperature; without it the same rule gave +946 and -1063 ppm/°C. The three settings of the branch that were tried are recorded in ``doc/attempts.md``. The weak-inversion density of the plan (about 4.4 nA a square, W 57 µm) would be best in silicon (-10 ppm/°C) but gives +2184 ppm/°C in ngspice and the lowest IREF at the hot corners. Setting only part of ICTRL through the resistor is the plan's way to narrow the gap, and it is left to the temperature co-sizing.

Figures
-------

The figures in this section are those of commit ab6263c, before the subtracting branch was added. The bias tests (``tests/bias.test``) start the reference from the zero state, every node at VSS with PD low, at each locked corner. It reaches its running current within 2 µs everywhere, and the injector then carries at most 0.6 fA (ff_hot). A copy with the injector's gate tied to VDD stays at 0.1 nA, which the same verdict rejects. Running IREF into the element's mirror is 21.03 µA at tt, from 16.53 µA (ff_high_rc) and 17.16 µA (ss_hot) to 27.27 µA (ss_low_rc). At tt, Vgs of MS over RREF's drawn squares at 2000 Ω a square, times the mirror ratio of 21, gives 21.96 µA against 21.03 µA simulated, because the kit's resistor adds its heads and a narrower effective width.

Signoff runs the benches on the extracted element with this schematic. Its run on the working tree of this change gave B1 delays of 8.081 and 8.125 ns at tt and 6.99 to 9.61 ns over the corners (ss_hot the longest), skew from -0.180 to +0.102 ns over the 40 mismatch samples, a standby current of 6.16 nA at tt, and wake-up times of 226.8 ns (ff_cold) to 529.4 ns (ss_hot). Each row fails in signoff only because the reference has no layout, and its item ROW/schematic passes.

After PD falls, IREF overshoots to three to six times its running value for about 50 ns, and the element makes no output edge for the first one to three clock edges, then gives short delays (3.4 ns against 5.84 ns settled at ss_cold on the schematic). The wake-up bench counts those edges as unsettled. The standby current was 6.16 nA at tt but about 1.28 µA at ff_hot on the schematic netlists, mostly the element's leakage, and the specification holds only tt.
