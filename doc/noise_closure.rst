Noise closure
=============

The first cut missed the noise row at ss_hot with 22.25 nV/rtHz. Its
breakdown at 100 kHz (``reiterativesizer noise --corner ss_hot`` on the
netlist of commit 7f1f410) put 55.8 % of the input-referred noise power in
the two folding sources, 16.6 % in the input pair, 14.6 % in the top sources
and 10.0 % in the cmc-steered sources. Its supply-referenced reference gave
ss_hot 325 uA against 575 uA at ff_cold, where the supply row binds.

The design now carries the two changes of the revised plan, and the sizes in
``design/ota_hand.toml`` were found by the steps below. That file is the
hand-sized starting point. The design that is signed off is sized from
``spec/ota.toml`` by ``reiterativesizer size``, with the same topology and
the same currents at tt (see the README, Sizing).

Reference
---------

Two reference cores were run alone, each in a deck of its own outside the
repository, at tt, ss_hot, ff_cold and the crossing ff with low R and C at
125 C and 1.98 V, once as ngspice simulates res_xhigh_po and once with its
declared temperature coefficient emulated. The figures are currents relative
to tt as simulated.

.. list-table::
   :header-rows: 1

   * - core
     - ss_hot
     - ff_cold
     - crossing
     - ss_hot, declared
     - ff_cold, declared
     - crossing, declared
   * - constant-gm, weak inversion (nfet 15 and 60 fingers of 5/1, 6 kOhm)
     - 1.117
     - 1.044
     - 1.595
     - 1.456
     - 1.031
     - 2.003
   * - VGS/R (nfet 2 fingers of 5/2, 25 um of res_xhigh_po_0p69)
     - 0.819
     - 1.326
     - 1.164
     - not found
     - not found
     - 1.517

The VGS/R core's start-up left spurious operating points with the declared
coefficient, so three of its declared cases gave no figure. Its current is
highest at ff_cold as simulated, 1.62 times its ss_hot current. The
constant-gm core draws its highest current of the three corners at ss_hot as
simulated, which is where the noise row binds, so it was chosen. Any
reference set by res_xhigh_po draws about 1.3 times more at ss_hot with the
declared coefficient than as simulated, because the resistor falls to about
0.78 of its 27 C value at 125 C.

Sizing steps
------------

Each step was rendered from a copy of the design file with the named change
and run with ``signoff sim signoff/ota.toml supply noise loop swing
--schematic --corner tt,ss_hot,ff_cold -D netlist=DIR`` on the render in
``DIR``. The columns give the worst corner of each row: noise and swing at
ss_hot, supply at ss_hot, phase margin at ff_cold in the hold phase.

.. list-table::
   :header-rows: 1

   * - step
     - change
     - noise (nV/rtHz)
     - supply (uA)
     - swing (Vpp)
     - phase margin (deg)
   * - 1
     - degenerated sources, folding device 40 fingers of 5/2 over 10 units,
       constant-gm reference, input pair 40 fingers of 12.5/1, tail 150 uA
     - 12.71
     - 555.5
     - 1.586
     - 66.6
   * - 2
     - folding devices L = 4 um
     - 11.59
     - 556.1
     - 1.512
     - 35.4
   * - 3
     - folding devices L = 3 um, cascodes 12 fingers, top sources 24 fingers
     - 11.89
     - 557.0
     - 1.602
     - 63.6
   * - 4
     - folding devices 40 fingers of 10/4, 1 pF on each output
     - 11.20
     - 557.0
     - 1.640
     - 70.8
   * - 5
     - folding devices 40 fingers of 15/4
     - 11.06
     - 557.0
     - 1.679
     - 66.6
   * - 6
     - top sources 30 fingers over a 5-finger diode
     - 11.04
     - 557.5
     - 1.695
     - 66.5

Step 2 shows the trade of the folding device's length. Four times less
flicker noise came with a folding pole low enough to take the hold-phase
margin to 35 degrees. The output capacitors of step 4 moved the hold-phase
crossover at ff_cold from 82.9 MHz to 46.8 MHz, which bought back the margin and
let the folding devices stay long. Wider folding and top devices then lowered
their VDSAT, which the swing at ss_hot needed.
