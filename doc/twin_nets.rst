Twin net wiring
===============

The element's rise-minus-fall skew cancels only while the two halves of the circuit are loaded alike. Every device on Q has a twin on QB (the thyristors, the discharge switches, the restore NANDs, the holds and the latch halves), and the matched clock pair drives one half from CLK_I and the other from CLKB_I. When one net of a twin pair carries more wiring than the other, or couples more strongly to the shared source node CS, one edge is delayed more than the other and the skew moves. The layout mirrors the two halves about a centre line to keep twin wiring equal, and the twin check holds what extraction finds against a tolerance for each pair.

Running the check
-----------------

The check reads the extracted netlist that the sign-off simulates, so you run it after the sign-off:

.. code-block:: console

   make signoff
   make check-twins

``make check-twins`` runs ``tclsh checks/twins.tcl``, which reads ``build/signoff/komdelay/netlists/komdelay_8n.spice``. You can give it another netlist on the command line, for example the quick extraction that ``make layout && signoff extract signoff/komdelay.toml`` writes:

.. code-block:: console

   tclsh checks/twins.tcl build/extracted/komdelay_8n.spice

The check holds two kinds of item. For each pair of the totals table it adds up every capacitor that touches each net, and for each pair of the coupling table it adds up the capacitors between each net and CS. It prints both figures of each item, their difference, the larger net and the tolerance, and then a verdict line, ``twins: PASS`` or ``twins: FAIL`` with the items that are out. It exits non-zero on any failure. CI runs it right after the sign-off step.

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
- a net of a pair, or CS, that is absent from the netlist or that no capacitor touches (this fails the items of that pair and the check goes on with the others)

Tolerances
----------

The skew moves by about ``|Vtp| * dC / ICTRL`` when capacitance is added to Q or QB. A difference of 0.1 fF between Q and QB is allowed, which moves the skew by 5.5 ps, and every other item may differ by as much capacitance as moves the skew by the same amount. Each net's sensitivity is measured by adding 2 fF from the net to VSS (for the totals) or to CS (for the couplings) in the extracted netlist and running the delay bench at tt, one run a net and one without the capacitor. An item's tolerance is 5.5 ps divided by the larger of the pair's two sensitivities, rounded down to one significant figure.

A pair is held only where its two nets are twins in the circuit, which shows as sensitivities of opposite sign whose sizes differ by at most a quarter of the larger. Where they are not, equal wiring does not cancel, and the pair's share of the skew is part of the systematic skew that the sign-off's B4 row holds. LATCH_Q and LATCH_QB are such a pair: LATCH_Q also drives the enable chain and both outputs, so its sensitivity (1.31 ps/fF) is a third of LATCH_QB's (-4.07 ps/fF), and more wiring on LATCH_QB to match LATCH_Q would move the skew further. NENABLE/PENABLE barely moves the skew at all. A pair of twins whose tolerance would exceed 5 fF is left out, because no layout of this cell can reach it.

The figures below came from these commands, run on the extracted netlist of commit 0f4ecdf (the one that ``signoff run signoff/komdelay.toml`` writes), whose base run gave a rising delay of 7.9700 ns, a falling delay of 8.0949 ns and a skew of -124.95 ps:

.. code-block:: console

   tclsh studies/twin_sensitivity.tcl -netlist build/signoff/komdelay/netlists/komdelay_8n.spice
   tclsh studies/twin_sensitivity.tcl -netlist build/signoff/komdelay/netlists/komdelay_8n.spice -to cs

A positive sensitivity means that capacitance on the net makes the skew more positive.

Total wiring
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 14 24

   * - Pair
     - First net, ps/fF
     - Second net, ps/fF
     - Tolerance, fF
     - In the check
   * - Q/QB
     - -54.45
     - 54.55
     - 0.1
     - held
   * - SET_N/RESET_N
     - 8.34
     - -8.35
     - 0.6
     - held
   * - CLK_PASS/CLK_N
     - -21.81
     - 28.02
     - 0.1
     - held
   * - CLK_I/CLKB_I
     - -25.59
     - 22.54
     - 0.2
     - held
   * - CLK_DLY/CLKB_DLY
     - -15.88
     - 16.47
     - 0.3
     - held
   * - CLK_D/CLKB_D
     - -13.41
     - 13.59
     - 0.4
     - held
   * - Q_CHARGE/QB_CHARGE
     - -12.81
     - 12.93
     - 0.4
     - held
   * - Q_CHARGE_N/QB_CHARGE_N
     - -1.36
     - 1.32
     - 4
     - held
   * - Q_CHARGE_MID/QB_CHARGE_MID
     - 1.56
     - -1.58
     - 3
     - held
   * - LEFT_P/RIGHT_P
     - 14.65
     - -14.70
     - 0.3
     - held
   * - LEFT_N/RIGHT_N
     - 69.37
     - -69.37
     - 0.07
     - held
   * - LEFT_D/RIGHT_D
     - 41.42
     - -40.76
     - 0.1
     - held
   * - LATCH_Q/LATCH_QB
     - 1.31
     - -4.07
     - -
     - not twins
   * - LATCH_Q_MID/LATCH_QB_MID
     - -1.31
     - -0.16
     - -
     - not twins
   * - NENABLE/PENABLE
     - 0.06
     - -0.01
     - -
     - not twins
   * - Q_CHARGE_LOW/QB_CHARGE_LOW
     - 0.08
     - -0.10
     - 50
     - left out
   * - OUT_PRE/OUTB_PRE
     - -0.59
     - 0.03
     - -
     - not twins
   * - OUT/OUTB
     - 0.15
     - 0.00
     - -
     - not twins

Coupling to CS
~~~~~~~~~~~~~~

CS, the shared source node, rises by about 0.8 V when a clock switch closes, so a net coupled to it is kicked at the start of every discharge. Per femtofarad this moves the skew far more than a capacitor to VSS does, up to 133 ps/fF on the clock nets.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 14 24

   * - Pair
     - First net, ps/fF
     - Second net, ps/fF
     - Tolerance, fF
     - In the check
   * - Q/QB
     - 29.73
     - -30.67
     - 0.1
     - held
   * - SET_N/RESET_N
     - -85.49
     - 83.94
     - 0.06
     - held
   * - CLK_PASS/CLK_N
     - -106.52
     - 108.23
     - 0.05
     - held
   * - CLK_I/CLKB_I
     - 71.33
     - -76.28
     - 0.07
     - held
   * - CLK_DLY/CLKB_DLY
     - -133.45
     - 130.22
     - 0.04
     - held
   * - CLK_D/CLKB_D
     - 121.48
     - -120.57
     - 0.04
     - held
   * - Q_CHARGE/QB_CHARGE
     - -94.93
     - 93.27
     - 0.05
     - held
   * - Q_CHARGE_N/QB_CHARGE_N
     - 91.78
     - -93.68
     - 0.05
     - held
   * - Q_CHARGE_MID/QB_CHARGE_MID
     - 62.75
     - -62.96
     - 0.08
     - held
   * - Q_CHARGE_LOW/QB_CHARGE_LOW
     - 11.27
     - -11.65
     - 0.4
     - held
   * - LATCH_Q_MID/LATCH_QB_MID
     - -62.14
     - 61.12
     - 0.08
     - held
   * - LEFT_P/RIGHT_P
     - 43.51
     - -45.45
     - 0.1
     - held
   * - LEFT_N/RIGHT_N
     - 14.23
     - -15.00
     - 0.3
     - held
   * - LEFT_D/RIGHT_D
     - -3.40
     - 6.69
     - -
     - not twins
   * - LATCH_Q/LATCH_QB
     - 1.75
     - -5.55
     - -
     - not twins
   * - NENABLE/PENABLE
     - -1.71
     - 1.03
     - -
     - not twins

On commit 0f4ecdf the check failed on two items, CLK_PASS/CLK_N (8.479 against 4.938 fF) and Q_CHARGE/QB_CHARGE to CS (1.143 against 0.604 fF). By their sensitivities the two moved the skew by roughly -90 ps and -50 ps, most of the element's -125 ps at tt. Two changes to the layout generator followed. The pass gate and the inverter that drive CLK_PASS and CLK_N are placed as mirror images of each other (the layout's ``-images`` option), and the tracks between CS and the crossing twin pairs around it hold only those nets, so no other net shields one net of a pair from CS and not the other. The release delays' nets were weighted more, because their wiring also slows the precharge release with a delay that falls with VDD, and placement seed 4 is kept because it is the first of seeds 1 to 12 that passes all 25 items. The skew at tt on its extracted element is -53 ps (commit 93515f6).

The check does not bound the skew by itself. Of twelve placement seeds built with the kept weights, two passed every item and ten failed one or two items (CLK_PASS/CLK_N or CLK_I/CLKB_I, by 0.1 to 0.3 fF). With the weights before that change one seed passed with a skew of -98.8 ps, because the sensitivities are linear estimates and leave out nets that are not twins, such as the enable chain. The build keeps one seed, so the check holds the layout that is signed off, and the sign-off's B4 row holds the skew itself.

Accuracy
--------

Q's falling step is 66.42 ps/fF against ``|Vtp| / ICTRL`` = 0.96 V / 19 µA = 50.53 ps/fF, 1.31 times the first term of the delay. The rest comes from the second term, which also grows with the node capacitance. On the first element the same study with 4 fF steps (``-step 4``) moved no sensitivity by more than 1.4 ps/fF and gave no smaller tolerance, so a sensitivity below about 1 ps/fF says only that the net hardly matters.

The sensitivities hold at tt and 19 µA. Other corners, supplies and ICTRL scale them, and they change with the element's sizes, so the study is run again after a change of the circuit or its sizes, and the tables at the top of ``checks/twins.tcl`` follow it.
