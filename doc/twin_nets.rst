Twin net wiring
===============

The element's rise-minus-fall skew cancels only while the two halves of the circuit are loaded alike. Every device on Q has a twin on QB (the thyristors, the discharge switches, the restore NANDs, the holds and the latch halves), and the matched clock pair drives one half from CLK_I and the other from CLKB_I. When one net of a twin pair carries more wiring than the other, one edge is delayed more than the other and the skew moves. The layout mirrors the two halves about a centre line to keep twin wiring equal, and the twin check holds what extraction finds against a tolerance for each pair.

Running the check
-----------------

The check reads the extracted netlist that the sign-off simulates, so you run it after the sign-off:

.. code-block:: console

   make signoff
   make check-twins

``make check-twins`` runs ``tclsh checks/twins.tcl``, which reads ``build/signoff/komdelay/netlists/komdelay_8n.spice``. You can give it another netlist on the command line, for example the quick extraction that ``make layout && signoff extract signoff/komdelay.toml`` writes:

.. code-block:: console

   tclsh checks/twins.tcl build/extracted/komdelay_8n.spice

For each pair the check adds up every capacitor that touches each net, prints both totals, their difference, the larger net and the tolerance, and then prints a verdict line, ``twins: PASS`` or ``twins: FAIL`` with the pairs that are out. It exits non-zero on any failure. CI runs it right after the sign-off step.

Reading the netlist
-------------------

The netlist must be flat, as Magic's extraction writes it. The check reads it by these rules:

- Net names are compared without regard to case. Magic writes inner nets in lowercase and ports in uppercase.
- A line that begins with ``+`` continues the line before it, as in SPICE. Comment lines between the two are dropped first, so a capacitor split over two lines counts once.
- Every line that begins with ``C`` is a capacitor, whatever its name (``Cw13`` in the sign-off netlist, ``C0`` in Magic's own output), and adds its value to both of its nets. A capacitor between the two nets of a pair adds equally to both.
- A capacitor line must read as a name, two nodes and a finite positive value. The value is a number with an optional SPICE scale letter (a, f, p, n or u) and an optional unit F, so both ``1.6111e-15`` and ``0.1291f`` are read.
- Device lines only tell the check which nets exist.

The check fails with one line that names the file, and the line where there is one, for each of these inputs:

- no netlist at the path, a file that cannot be read, or a file with no line but comments
- a netlist that holds no capacitor
- a capacitor line of any other form, such as one with a third node, a model name, a parameter (``m=``), or a zero or negative value. The check cannot tell what such a line adds, and the sign-off netlist holds none. Magic's raw output contains zero-valued capacitors that the sign-off netlist drops, so a zero means that the check was given the wrong netlist.
- a capacitor with both ends on one net
- an ``.include`` or ``.lib`` line, or more than one subcircuit
- a net of a pair that is absent from the netlist, or that no capacitor touches (this fails that pair and the check goes on with the others)

Tolerances
----------

The skew moves by about ``|Vtp| * dC / ICTRL`` when capacitance is added to Q or QB. A difference of 0.1 fF between Q and QB is allowed, and every other pair may differ by as much capacitance as moves the skew by the same amount. Each net's sensitivity is measured by adding 2 fF from the net to VSS in the extracted netlist and running the delay bench at tt, one run a net and one without the capacitor. A pair's tolerance is 0.1 fF times the larger of the Q and QB sensitivities (55.0 ps/fF, so 5.5 ps of skew), divided by the larger of the pair's own two, and rounded down to one significant figure.

A pair is left out of the check when its tolerance would exceed 5 fF, which is a sensitivity below about 1.1 ps/fF on both nets. The tolerance of every pair that is left out is larger than the whole wiring of either of its nets, so no layout of this cell can reach it. Sensitivities of that size are also close to the resolution of the bench (see Accuracy). NENABLE/PENABLE falls under the threshold too but stays in the check at its derived 50 fF, so that a gross fault on the enable nets is still caught. At the bench's 20 ns clock phases the enable has settled long before the next edge, and its wiring barely moves the skew.

CLK_PASS and CLK_N are the outputs of the pass gate and the inverter at the head of the matched clock pair. The layout keeps that stage on the centre line and draws no twins in it. Their two sensitivities nearly cancel (-8.92 and 7.93 ps/fF), so equal wiring on them keeps the skew, and the pair is held like the others.

The figures below came from this command, run on the extracted netlist of the layout at the time the tolerances were set (382 wiring capacitors):

.. code-block:: console

   tclsh studies/twin_sensitivity.tcl -netlist build/extracted/komdelay_8n.spice

The base run gave a rising delay of 8.1039 ns, a falling delay of 8.1509 ns and a skew of -46.94 ps. A positive sensitivity means that capacitance on the net makes the skew more positive. The last column is the difference between the two nets' totals on the same netlist, as the check prints it.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Pair
     - First net, ps/fF
     - Second net, ps/fF
     - Tolerance, fF
     - Difference, fF
     - Check
   * - Q/QB
     - -55.01
     - 55.00
     - 0.1
     - 0.027
     - pass
   * - LATCH_Q/LATCH_QB
     - 1.77
     - -9.29
     - 0.5
     - 0.072
     - pass
   * - SET_N/RESET_N
     - 20.88
     - -20.93
     - 0.2
     - 0.124
     - pass
   * - CLK_PASS/CLK_N
     - -8.92
     - 7.93
     - 0.6
     - 1.795
     - fail
   * - CLK_I/CLKB_I
     - -10.10
     - 5.77
     - 0.5
     - 0.194
     - pass
   * - CLK_DLY/CLKB_DLY
     - -8.97
     - 7.16
     - 0.6
     - 0.287
     - pass
   * - CLK_D/CLKB_D
     - -8.28
     - 6.63
     - 0.6
     - 0.005
     - pass
   * - Q_CHARGE/QB_CHARGE
     - -7.04
     - 6.96
     - 0.7
     - 0.006
     - pass
   * - LATCH_Q_MID/LATCH_QB_MID
     - -3.45
     - -0.24
     - 1
     - 0.038
     - pass
   * - LEFT_P/RIGHT_P
     - 6.43
     - -6.51
     - 0.8
     - 0.320
     - pass
   * - LEFT_N/RIGHT_N
     - 34.54
     - -34.58
     - 0.1
     - 0.182
     - fail
   * - LEFT_D/RIGHT_D
     - 25.99
     - -26.06
     - 0.2
     - 0.142
     - pass
   * - NENABLE/PENABLE
     - -0.04
     - -0.11
     - 50
     - 3.765
     - pass
   * - Q_CHARGE_N/QB_CHARGE_N
     - 0.17
     - -0.03
     - 30
     - 0.806
     - left out
   * - Q_CHARGE_MID/QB_CHARGE_MID
     - 0.22
     - -0.14
     - 20
     - 0.053
     - left out
   * - Q_CHARGE_LOW/QB_CHARGE_LOW
     - -0.05
     - 0.04
     - 100
     - 0.034
     - left out
   * - OUT_PRE/OUTB_PRE
     - 0.40
     - 0.33
     - 10
     - 0.019
     - left out
   * - OUT/OUTB
     - 0.35
     - 0.03
     - 10
     - 0.000
     - left out

On that netlist the check fails on two pairs. CLK_PASS carries 1.795 fF more than CLK_N, three times its tolerance, and RIGHT_N carries 0.182 fF more than LEFT_N, against 0.1 fF. By their sensitivities these differences move the skew by roughly -16 ps and -6 ps.

Accuracy
--------

Q's falling step is 68.00 ps/fF against ``|Vtp| / ICTRL`` = 0.96 V / 19 µA = 50.53 ps/fF, 1.35 times the first term of the delay. The rest comes from the second term, which also grows with the node capacitance. The same study with 4 fF steps (``-step 4``) moved no sensitivity by more than 1.4 ps/fF, the most on the clock nets, and gave no smaller tolerance. A sensitivity below about 1 ps/fF therefore says only that the net hardly matters.

The sensitivities hold for a capacitor to VSS at tt. Coupling to a net that switches during the discharge acts as more or less than its value, and other corners, supplies and ICTRL scale the figures. The check adds coupling and ground capacitance alike, as the sign-off netlist gives them.
