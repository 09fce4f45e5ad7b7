Delay after an idle
===================

A duty-cycled interface fires its strobes after idle periods, so the first delay after a long phase must match the delay at a running clock. The element meets this because no node of the armed thyristor is left floating during a phase. Each enable switch of a thyristor is a transmission gate, so in the armed state M1's drain sits on the charging node and M2's drain and the discharge path's middle node sit on the discharging node, at full rail levels. In the disarmed state both halves of each gate are off, and the keepers hold the P and N nodes at their rails.

The first element had single-device enable switches. The PMOS enable passed a low level poorly and each NMOS enable a high level poorly, so LEFT_P, LEFT_N and LEFT_D (and their twins on the right) drifted through subthreshold conduction for as long as the phase lasted. On that element the first delay after a 10 µs idle at tt was 8.40 ns rising and 8.45 ns falling, against 8.10 and 8.15 ns at 25 MHz, and the limit at an infinite idle was 8.48 and 8.52 ns.

How the delay is measured
-------------------------

The idle bench (``benches/idle.sp``) starts a transient from the operating point with CLK held low and measures the first rising delay, then restarts from the operating point with CLK held high for the first falling delay. An operating point is the state that an idle of any length tends to, so the bench gives the long-idle limit in seconds. Nodesets guide the solver into the state after an edge to each level. A transient with real idles of 10 µs and longer needs a fine time step around every edge and a tight tolerance, and takes minutes.

The study ``studies/idle_length.tcl`` compares the bench with real idles. It drives the element with a PWL clock whose corners are placed every 20 ps from 1 ns before each edge to 15 ns after it, so that ngspice keeps a fine step where the delays are measured and takes long steps in an idle phase. It runs at ``reltol=1e-5``, because at the default tolerance a 1 ms idle moved the next delay by about 0.1 ns at ff_hot although no node had moved.

Results
-------

The figures below came from this command, run on the extracted netlist that ``signoff run signoff/komdelay.toml`` wrote at commit 93515f6 (ideal 19 µA into IREF, 50 fF on each output):

.. code-block:: console

   tclsh studies/idle_length.tcl -netlist build/signoff/komdelay/netlists/komdelay_8n.spice ss_cold ff_hot

Each step is the change from the second cycle of a 25 MHz clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Rising delay (ns)
     - Falling delay (ns)
     - Rising step (ns)
     - Falling step (ns)
   * - ss_cold
     - 25 MHz
     - 8.774
     - 8.894
     - 0
     - 0
   * - ss_cold
     - 2 MHz
     - 8.775
     - 8.894
     - +0.000
     - +0.000
   * - ss_cold
     - 12 ns phases
     - 8.767
     - 8.520
     - -0.007
     - -0.374
   * - ss_cold
     - 10 µs idle
     - 8.775
     - 8.894
     - +0.000
     - +0.000
   * - ss_cold
     - 100 µs idle
     - 8.775
     - 8.894
     - +0.001
     - +0.001
   * - ss_cold
     - 1 ms idle
     - 8.775
     - 8.894
     - +0.001
     - +0.001
   * - ss_cold
     - infinite idle (operating point)
     - 8.776
     - 8.896
     - +0.002
     - +0.002
   * - ff_hot
     - 25 MHz
     - 7.242
     - 7.257
     - 0
     - 0
   * - ff_hot
     - 2 MHz
     - 7.243
     - 7.257
     - +0.000
     - +0.000
   * - ff_hot
     - 12 ns phases
     - 7.253
     - 7.270
     - +0.010
     - +0.013
   * - ff_hot
     - 10 µs idle
     - 7.243
     - 7.257
     - +0.000
     - +0.000
   * - ff_hot
     - 100 µs idle
     - 7.243
     - 7.257
     - +0.000
     - +0.000
   * - ff_hot
     - 1 ms idle
     - 7.243
     - 7.257
     - +0.000
     - +0.000
   * - ff_hot
     - infinite idle (operating point)
     - 7.245
     - 7.258
     - +0.002
     - +0.001

Every idle from 10 µs to 1 ms and the operating-point start lie within 2 ps of the running delay, so the bench's operating-point start gives the long-idle limit. The same study on the layout of commit 0f4ecdf, before the twin-check changes, gave the same within 1 ps. The middle nodes of the restore NAND3 gates still move with the phase length (from about -0.4 V after an edge to slightly above VSS at the operating point, at tt), but the delay no longer depends on them.

The one case that moves is a clock whose phases are all 12 ns long at ss_cold, where the falling delay is 0.374 ns (4.2 %) short. After a rising edge the armed right thyristor charges RIGHT_N and RIGHT_D from Q, and the precharge device has little time to restore Q before the next falling edge. This is a short-phase effect, not an idle effect, and it is held by the short-phase tests, where it stands as a listed miss.
