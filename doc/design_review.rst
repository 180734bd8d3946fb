Design review findings
======================

The plan of the integrator OTA was read for faults before any design work,
a second reading of the plan followed, a third reading checked the
revised plan of the noise closure, a fourth reading the plan of
Release 2, and a fifth reading the plan of the layout. This table keeps every finding
with its failing case, the fix that the design carries, and the test or run
that covers it. A run that belongs to a later build step names that step.
Figures quoted here name the run that made them.

Findings of the first reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 30 30

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - Input common mode starved the tail
     - high
     - At 0.6 V input common mode the input device needs VSG = 1.06 V, so
       the 100 uA tail keeps 0.14 V and delivers 58 uA to 75 uA.
     - The input common mode was lowered, first to 0.3 V and then, after
       case 1 of the second reading, to 0.15 V. The input pair's bodies are
       tied to its common source, which removes the body effect from VSG.
     - ``reiterativesizer op`` prints the tail's VSD and current at every
       corner and flags a tail under 95 % of the current that its mirror
       sets. Unit tests in ``tests/test_margins.py`` hold the flag at
       94.9 % and 95.1 %.
   * - 2
     - Folding sources sat in triode
     - high
     - A folding source at gm/ID = 6.25 saturates near 0.40 V at 125 C,
       but the folding net was held at 0.2 V, which costs about 20 dB.
     - The folding net is set by booster N's reference ``vbnc`` above the
       folding source's degeneration drop and VDSAT at every locked corner,
       and the top sources are held the same way through ``vqref``.
     - ``reiterativesizer op`` prints VDS minus VDSAT of every stack device
       at the differential outputs 0 V, +0.8 V and -0.8 V and flags any
       margin under 50 mV. The swing bench judges the gain where the
       cascodes leave saturation. With the degenerated sources it reads
       2.44, 1.69 and 2.93 Vpp at tt, ss_hot and ff_cold on the schematic
       (``signoff run signoff/ota.toml``), so the cascodes flagged at ss_hot
       at +/-0.8 V (``reiterativesizer op --corner ss_hot``) still hold
       83.8 dB there.
   * - 3
     - Noise budget left out the current sources' flicker noise
     - high
     - The folding nfet of W = 7 um, L = 1 um at 80 uA shows 56 nV/rtHz at
       its gate at 100 kHz, so the 12 nV/rtHz row was missed by 3.4 times.
     - The first cut drew the folding sources at W/L = 1 with L = 8 um and
       missed the row with 22.3 nV/rtHz at ss_hot. The folding and top
       sources are now degenerated, which divides their flicker noise by
       (1 + gm·R)², and the folding devices are drawn at L = 4 um (see the
       third reading and ``doc/noise_closure.rst``).
     - The noise bench reads 9.25, 11.04 and 7.38 nV/rtHz at tt, ss_hot and
       ff_cold on the schematic (``signoff run signoff/ota.toml``), and
       ``reiterativesizer noise`` gives each device's thermal and flicker
       share. The hand formula within 20 % of the bench comes with step 4.
   * - 4
     - The count row needs about 95 dB across the swing
     - high
     - At 80 dB the integrator loses (C2/C1)·V/A per step, so the distance
       from Eq. (2) is about 2.7 mV against a 0.78 mV limit.
     - The boosters are folded cascodes with cascoded loads, sized by the
       tool so that the predicted gain at +0.8 V and -0.8 V holds 95 dB
       plus 3 dB at every corner, which puts the centre gain at 133.0 dB to
       137.9 dB over the locked corners on the schematic (``make`` on
       commit 38c51a5). The gain at the swing edges is measured by the
       swing bench.
     - The swing bench prints the lower gain at +0.8 V and -0.8 V as
       ``gain_edge_db``, held by the binding row ``gain_edge`` to 95 dB. On
       the schematic it reads 128.1, 111.8 and 117.7 dB at tt, ss_hot and
       ff_cold in the same run, where the hand-sized boosters left 86.4 dB
       at ss_hot (``make`` on commit b2a8c4d). The count bench on a stand-in
       amplifier of 80 dB (``tests/test_clocked.py``) reads 2.558 mV, where
       a leaking integrator of the same gain on the bench's own decisions
       gives 2.525 mV. On the OTA's schematic the count error reads 0.057,
       0.094 and 0.427 mV at tt, ss_hot and ff_cold (``signoff sim`` of the
       count bench on commit b9efd08). The
       behavioural loop test at 80 dB comes with step 8.
   * - 5
     - Offset and charge injection were multiplied by 32
     - high
     - 24 uV of systematic offset, or 1 fC of signal-dependent charge of
       which 2.5 % reaches C2, fills the whole count limit.
     - The count figure subtracts the zero-input distance, and the clocked
       benches use advanced phases for bottom-plate sampling.
     - The offset bench runs now, on the schematic with mismatch. The
       extracted 10 uV check comes after the whole layout (step 9). The
       count bench on a near-ideal stand-in (140 dB, one pole) reads
       0.028 mV against the 0.1 mV that the plan asks
       (``tests/test_clocked.py``), with the bottom plate's switches wide
       and the top plate's small. With 2 and 4 um switches everywhere it
       read 0.26 mV, because the charge that the top plate's switch
       injects as it opens depended on which reference the bottom plate
       took.
   * - 6
     - Separate capacitor squares shifted the 2:1 ratio
     - medium
     - The MIM perimeter term shifts C1:C2 by 0.25 % to 0.4 %, which is
       2 mV to 3 mV of V_count.
     - C1 is drawn as two unit cells of C2 in every bench.
     - The near-ideal count run of finding 5 (0.028 mV), which a ratio
       error of 0.25 % would have put near 2 mV.
   * - 7
     - The cmloop probe could not break the CMFB loop
     - high
     - With the sense capacitors on the output nets inside the cell, a probe
       at the output pins broke only the outer path.
     - ``cmsp`` and ``cmsn`` are pins of their own. Every bench ties them to
       the outputs, and the cmloop bench injects between them.
     - The cmloop bench breaks the loop between the outputs and
       ``cmsp``, ``cmsn``. On the first cut (commit 7f1f410) at tt it crossed
       over at 7.45 MHz in the transfer phase and 12.98 MHz in the hold
       phase, with 88.2 and 87.5 degrees (``signoff sim signoff/ota.toml
       cmloop --schematic --corner tt``). The runs with Cc halved below
       belong to that design. On the degenerated design the cmc-steered
       sources have resistors of their own and the outputs carry 1 pF each,
       so the crossovers at tt fell to 1.40 and 1.60 MHz, with 92.7 and
       97.4 degrees (``signoff run signoff/ota.toml``).
       With Cc halved (w = l = 7 um in place of 10 um, rendered by
       ``sed '/^\[capacitor.cc\]/,/^l =/ s/= 10.0/= 7.0/'
       design/ota_hand.toml > build/review/cc_half.toml``, ``reiterativesizer
       render --design build/review/cc_half.toml --out build/review/cc_half``
       and ``signoff sim signoff/ota.toml cmloop --schematic --corner tt -D
       netlist=build/review/cc_half``) the crossovers fall to 5.61 and
       8.57 MHz, by 1.33 and 1.51 times, not two. The crossover follows the
       divider from the sense inputs to ``cmc``, which read 0.472 and 0.419
       at 1 MHz with the drawn Cc and 0.349 and 0.264 with Cc halved, measured
       in copies of the two runs' decks with ``meas ac`` of
       mag(v(xt.xdut.cmc)/v(tsp)) and mag(v(xh.xdut.cmc)/v(hsp)) at 1 MHz
       added after the voltage-injection run. The net
       ``cmc`` carries about 570 fF of its own, against 2 Cc = 412 fF, so the
       loop gain scales as 2 Cc/(2 Cc + 570 fF) and not as Cc.
   * - 8
     - Phase margin was measured only in the easier phase
     - medium
     - In the hold phase the feedback factor rises from 0.49 to 0.65 and
       the crossover from 41 MHz to 65 MHz, so 60 degrees in the transfer
       phase became 48 degrees.
     - The loop and cmloop benches run both phases and report the lower
       margin.
     - The loop bench runs both phases and reports the lower margin
       (``signoff sim signoff/ota.toml loop --schematic --corner
       tt,ff_cold``). On the first cut (commit 7f1f410) the hold phase
       missed the 60 degree row at every corner, with 53.0 degrees at
       89.9 MHz at tt and 48.0 degrees at 136.6 MHz at ff_cold, because the
       loop phase passed -135 degrees at 70 to 160 MHz. The degenerated
       design carries 1 pF on each output. At tt the transfer phase now
       crosses over at 26.3 MHz with 80.6 degrees and the hold phase at
       37.3 MHz with 73.8 degrees, and at ff_cold at 34.1 MHz with 77.5
       degrees and 49.1 MHz with 66.5 degrees (``signoff run
       signoff/ota.toml``). The hold phase has the lower margin at every
       corner, and its crossover is 1.42 times the transfer-phase one.
   * - 9
     - The folding current was below the tail current
     - medium
     - A 0.5 V step steers the whole tail to one side, and a folding source
       that sinks less cuts off its cascode and throws booster N out of
       range.
     - Each folding source carries 165 uA at tt (150 uA from ``vbnf`` and
       15 uA from ``cmc``) against the 150 uA tail, which is 10 % of margin
       rather than 20 %, because the supply row at ss_hot limits the current
       that the noise row needs in the input pair.
     - The settle bench writes the folding nets and booster outputs
       through both steps into ``settle.dat``, and ``make plots`` draws
       them. On the schematic it settles in 74.4, 88.3 and 59.1 ns at tt,
       ss_hot and ff_cold, up and down within 0.02 ns of each other, so
       neither folding source runs out of current for a 0.5 V step. The
       booster outputs ring for about 100 ns after each step at tt, which
       the low common-mode margin of booster N (``boost_n_cm_margin``,
       15.8 degrees at tt) would explain; that reading has not been
       checked by a run that changes the margin.
   * - 10
     - The highest-current case was not a corner
     - medium
     - With res_xhigh_po at 0.68 of its typical value, a 1/R reference
       takes a 305 uA design to 449 uA.
     - The first cut kept a supply-referenced reference, (VDD - VGS)/R, so
       its supply current ran from 325 uA (ss_hot) to 575 uA (ff_cold). The
       reference is now a constant-gm reference in weak inversion, whose
       current follows T/R (third reading, finding 3.1, and
       ``doc/noise_closure.rst``). The supply current reads 501.9, 557.5 and
       501.2 uA at tt, ss_hot and ff_cold on the schematic (``signoff run
       signoff/ota.toml``), highest at ss_hot.
     - The supply bench at ff, low R and C, 125 C and 1.98 V read 594 uA on
       the first cut and reads 801.6 uA on the degenerated design
       (``signoff sim signoff/ota.toml supply --schematic --corner ff_cold
       --at temp=125 --at vdd=1.98``), 1.44 times its ss_hot current and
       202 uA over the limit. Any reference set by the resistor draws about
       R_high/R_low = 1.35 times more there than at ss_hot, and the noise row
       at ss_hot needs the ss_hot current, so the miss stays listed under
       ``study:crossings``. The crossing study (step 10) repeats it after
       extraction.
   * - 11
     - No planned fault entry caught the booster-tail patch
     - high
     - A booster tail at a tenth of its width leaves the centre gain above
       80 dB and the settling inside its limit.
     - The patch gets entries for dc_gain, swing and count_error, and every
       net that a bench touches is labelled in the top cell.
     - The fault entries come with step 5, each result measured and
       written down.
   * - 12
     - The CI budget understated the tables
     - low
     - The device tables take about 8 minutes on 2 cores, not 2.
     - The CI budget counts 8 minutes for them.
     - ``make tables`` sweeps 31 lengths, 11 VDS and 4 VSB per device and
       corner, with a ``.noise`` run at every 50 mV of VGS. Measured with
       ``/usr/bin/time -v reiterativesizer tables`` on an 8-core machine, it
       took 1 min 26 s with 8 workers and 4 min 31 s with ``--workers 2``,
       with a peak resident memory of 1.9 GB in both. The 2-worker figure
       stands for a 2-core machine in the CI budget.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 30 30

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 2.1
     - The crossing study passes an amplifier starved at ss, -40 C and 1.62 V
     - high
     - At 0.3 V input common mode the tail keeps 0.145 V, 27 mV above its
       VDSAT, and delivers 94.6 % of its mirror's current
       (``reiterativesizer op --corner ss_hot --temp -40 --vdd 1.62 --vicm 0.3``).
       The drawn input stage alone gives 91.4 % of its 120 uA
       (``signoff sim signoff/ota.toml tail --schematic --corner ss_hot --at
       temp=-40 --at vdd=1.62 --at vicm=0.3``). The supply bench alone would
       pass it.
     - The input common mode is 0.15 V, and the pfet current sources are
       drawn at L = 2 um, which halves their channel-length modulation. The
       same operating-point run then gives the tail 0.293 V, 175 mV above
       VDSAT, and 98.0 % of its mirror's current.
     - The row ``tail_cold`` of ``signoff/ota.toml`` holds the extracted
       input stage to 95 % of its 120 uA at ss, -40 C and 1.62 V, and read
       97.8 % in ``signoff run signoff/ota.toml``. The clocked ``cmfb``
       bench starts ``cmc`` 50 mV from its equilibrium and reads the output
       common-mode error after 40 us. At the same crossing it read 0.44 mV
       (``signoff sim signoff/ota.toml cmfb --schematic``), so the
       transmission gates of the CMFB still work at mid-supply there, and
       the stretch row ``cm_error_cold`` keeps the figure printed. The
       crossing study (step 10) runs openloop, swing and the clocked settle
       bench there as well.

Findings of the third reading
-----------------------------

The third reading checked the revised plan of the noise closure: degenerated
folding and top sources and a corner-stable reference. The design now
carries both (``doc/noise_closure.rst``). The degeneration met the noise row
on the schematic with 9.25, 11.04 and 7.38 nV/rtHz at tt, ss_hot and ff_cold
(``signoff run signoff/ota.toml``). At ss_hot and 100 kHz the folding
sources now hold 45.9 % of the noise power (26.0 % in the devices and 19.9 %
in their resistors), the input pair 32.9 %, the top sources 15.3 % and the
cmc-steered sources 4.5 % (``reiterativesizer noise --corner ss_hot``,
summed by stage). The resistor bodies' noise is added in the noise bench by
the companions of ``netlist/ota_resnoise.spice``, which
``tests/test_noise.py`` checks on one res_xhigh_po_0p69 of 29.0 kOhm at tt:
the kit device alone shows 1.75 nV/rtHz, and its companion adds
21.93 nV/rtHz against 21.93 nV/rtHz of 4kTR by hand, without moving its DC
voltage.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 30 30

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 3.1
     - ngspice drops the resistor's temperature coefficient
     - high
     - One res_xhigh_po reads the same resistance at -40 C and 125 C, so a
       reference set by it is simulated without the declared coefficient of
       about -2.5e-3 per kelvin.
     - ``reiterativesizer bench --declared-tc`` and ``reiterativesizer
       study-tc`` write a copy of the corner's resistor parameter file with
       the res_xhigh_po sheet resistance scaled for the temperature and
       include it in place of the kit's. The reference is a constant-gm
       reference in weak inversion, whose current is highest at ss_hot of
       the three corners as simulated.
     - ``tests/test_declared.py``: a res_xhigh_po_0p69 of l = 20 um at the
       high corner reads R(-40 C)/R(27 C) = 0.99993 and R(125 C)/R(27 C) =
       0.99951 as simulated, and 1.18731 and 0.76919 with the emulated file.
       ``reiterativesizer study-tc`` reads the supply current as 501.9,
       557.5, 501.2 and 801.6 uA at tt, ss_hot, ff_cold and ff with low R
       and C at 125 C and 1.98 V as simulated, and 504.4, 728.9, 429.1 and
       1008.7 uA with the declared coefficient. The noise reads 9.25, 11.04,
       7.38 and 9.79 nV/rtHz as simulated and 9.23, 10.23, 7.73 and
       9.29 nV/rtHz declared. The supply misses at ss_hot with the declared
       coefficient and at the crossing both ways, and these misses stand in
       ``signoff/pending`` under ``study:resistor_tc`` and
       ``study:crossings``. The reference's own current, relative to tt,
       reads 1.112, 0.996 and 1.585 as simulated and 1.451, 0.847 and 1.989
       declared at ss_hot, ff_cold and the crossing. The highest case is
       1.44 times the ss_hot supply current as simulated, 1.38 times with
       the declared coefficient and 1.81 times across both (a copy of the
       supply bench printing the current of ``xdut.xbias.xmp``, run through
       ``reiterativesizer.spice`` with the emulated header).
   * - 3.2
     - The kit library's ss and ff sections carry nominal R and C
     - medium
     - After ``.lib ss`` a resistor reads 30.73 kOhm at 125 C instead of
       35.33 kOhm, so ss_hot would be proven with 15 % too much current.
     - Every project deck builds its model header from the parameter files
       of the corner's process and passives, as the sign-off does.
     - ``tests/test_declared.py`` reads one resistor at every corner: ss_hot
       reads 1.1494 and ff_cold 0.8500 of tt, while a header built on the
       library's plain ss section reads 0.9995 at 125 C and fails the test.
   * - 3.3
     - Long degenerated folding devices load the folding net
     - medium
     - A 470 um by 2 um folding device adds 867 fF to the folding net and
       puts its pole near 230 MHz at ss_hot.
     - The folding device is 40 fingers of 15/4 um, 600 um by 4 um, because
       at L = 2 um its flicker noise left the noise row at 12.71 nV/rtHz at
       ss_hot (``doc/noise_closure.rst``, step 1). Its drain adds about
       1.08 pF at tt and 1.46 pF at ff_cold. The outputs carry 1 pF each,
       which holds the hold-phase crossover at about a third of the folding
       pole.
     - ``reiterativesizer op`` prints the folding net's capacitance, 1214 fF
       at tt from the BSIM4 operating-point capacitances, which leave out
       the gate overlap (AC runs of the same devices give 1429 fF). The
       loop bench in the hold phase crosses over at 37.3 MHz with 73.8
       degrees at tt and 49.1 MHz with 66.5 degrees at ff_cold, where the
       phase reaches -166 degrees at twice the crossover (``signoff run
       signoff/ota.toml`` and its ``loop_hold.dat``). The cascode gm over the
       net's capacitance gives an unboosted pole of 175 MHz at tt and
       156 MHz at ff_cold by hand.
   * - 3.4
     - A cmc device that shares the folding source's resistor loses its
       range
     - medium
     - With a shared resistor, turning the 15 uA cmc device off lowers the
       branch by only 5.5 uA.
     - The cmc-steered devices have resistors of their own, one unit each.
     - A copy of the supply bench with ``cmc`` driven by a DC source at
       ss_hot: from the equilibrium (cmc = 0.705 V) to cmc = 0 the folding
       branch falls by 15.58 uA, 99.4 % of the cmc device's 15.68 uA, while
       a shared resistor would give 6.05 uA by hand. The CMFB
       transconductance is 79.8 uS per side at the equilibrium.

Findings of the fourth reading
------------------------------

The fourth reading covered the Release 2 plan: boosters, the clocked
integrator, the behavioural loop and the layout hierarchy. Its other
findings are added here as the steps that answer them land.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 30 30

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 4.1
     - The boosters would be sized against a current budget that is
       already spent
     - high
     - With the declared temperature coefficient of res_xhigh_po the sized
       design drew 729.5 uA at ss_hot against 600 uA, and 557.7 uA as
       ngspice simulates it (``reiterativesizer study-tc``). Scaling every
       current to meet 600 uA declared would have put the noise at ss_hot
       near 12.0 nV/rtHz, and the boosters need current of their own.
       ngspice drops the coefficient of res_xhigh_po alone among the kit's
       resistors that were measured, so the reference current at ss_hot
       read 1.112 of tt as simulated and 1.458 declared.
     - The reference resistor is res_xhigh_po in series with a partner
       whose coefficient ngspice applies, in the share that makes the
       pair's declared resistance equal at -40 and 125 C, computed from the
       two model cards read from the kit. The sizer sizes a whole design
       with each partner, holds supply and noise at every corner in both
       readings, and keeps res_high_po_1p41 (18.2 % res_xhigh_po, 569.8 uA
       predicted at ss_hot declared) over res_generic_nd (38.0 %, 623 uA,
       refused). The degeneration and the vqref resistor moved to
       res_high_po, whose coefficient and noise ngspice simulates. The
       noise margin went from 0.10 to 0.08, because with both readings
       0.10 left no design under the 570 uA target. The sizer prints the
       current left for the boosters at every corner and reading, 115.1 uA
       at ss_hot declared.
     - ``reiterativesizer study-tc`` after ``make`` on this design: supply
       502.0, 539.2 and 508.3 uA as simulated and 502.4, 562.3 and 493.2 uA
       declared at tt, ss_hot and ff_cold, noise 9.28, 11.18 and 7.39
       nV/rtHz as simulated and 9.28, 10.93 and 7.51 declared, so the
       locked row ``study:resistor_tc`` is removed from
       ``signoff/pending``. ``tests/test_resistors.py`` holds the pair
       against the cards by hand and in ngspice at -40, 27 and 125 C at tt
       within 1 %, the share against a hand computation, the reference
       current at ss_hot in both readings against the balance by hand
       within 1 %, a card without the coefficient and a partner missing
       from the kit, and the printed budget against a hand sum at tt.
   * - 4.2
     - The local booster loop has no place to break it
     - high
     - Each booster output was one net inside ``ota`` that joins the
       booster to the cascode gates it drives, and the sign-off drops a
       deck's own copy of ``ota``, so a bench could not cut that net to
       inject Tian's probe.
     - The core of the main amplifier is a subcircuit of its own,
       ``ota_core``, as the layout will draw it, and ``ota`` holds only the
       cells and the load capacitors. ``benches/boostloop.sp`` builds the
       amplifier from the cells (the load capacitors and the boosters with
       their common-mode loop open come from ``netlist/ota_parts.spice``,
       rendered from the same design) with each booster's outputs on nets
       apart from the cascode gates, in the hold-phase network, and breaks
       one loop in each of two amplifiers. The top cell's wiring is not in
       that network.
     - ``benches/boostloop.sp`` at the three corners in the sign-off
       (``make`` on commit 3be85e2): booster N's loop
       crosses at 30.8, 23.7 and 40.6 MHz with 68.9, 75.1 and 63.2 degrees,
       booster P's at 19.9, 17.1 and 24.0 MHz with 77.6, 79.0 and 76.6
       degrees (tt, ss_hot, ff_cold), so ``boost_loop_margin`` reads 63.2
       degrees at its worst against 60. ``tests/test_benches.py`` runs the
       bench on stand-in cells whose loops have a second pole of their own
       and reads the hand margins within 2 degrees (60.1 and 73.9 degrees
       by hand), and picks the lower loop with either booster lower.
   * - 4.3
     - The booster-tail fault entries are not shown to catch
     - high
     - Once the boosters hold 95 dB at +/-0.8 V, a booster that loses 6 to
       15 dB leaves the edges at 80 to 89 dB, and the centre gain (near
       116 dB at ss_hot) passes any loss of this size.
     - Each booster has a binding row of its own DC gain from
       ``benches/boost.sp``, at its sized gain less 3 dB where the sizer
       puts it lowest (``boost_n_gain`` 61.2 dB and ``boost_p_gain``
       73.0 dB, from 64.2 and 76.0 dB at ss_hot), and ``gain_edge`` is
       binding at 95 dB. The patches ``tests/faults/booster_n_tail.patch``
       and ``booster_p_tail.patch`` cut one booster's tail to a tenth of
       its width in ``design/ota.toml``, and ``make rerender`` renders the
       damaged netlist. Six entries judge the booster's gain row,
       ``gain_edge`` and ``dc_gain`` on the schematic.
     - Hand estimate at ss_hot, written before the entries were run. The
       tail copies vbp (booster N) or vbn (booster P) at a tenth of the
       width, so it carries about a tenth of its current. The input pair
       (gm/ID 16 at tt) then moves toward weak inversion, near gm/ID 24,
       so its gm falls about 10 x 16/24 = 6.7 times, and the booster loses
       about 16 dB while its loads stay set by the folding currents:
       booster N from 66.8 dB simulated to about 50 dB (row 61.2 dB),
       booster P from 77.2 dB to about 61 dB (row 73.0 dB). The main
       amplifier's output resistance on the damaged side falls by about
       6.7 times. With both sides alike the centre gain falls by
       20 log10((1 + 6.7)/2) = 11.7 dB, between 6 dB and 15 dB for sides
       far apart, from 133.0 dB to about 118 to 127 dB, far above 80 dB,
       so the ``dc_gain`` entries are expected to catch nothing. At
       +/-0.8 V the edge gain of 111.8 dB falls by the same 6 to 16 dB,
       to about 96 to 106 dB, so the ``gain_edge`` entries catch only
       where the damaged side sets the lower edge. A tail so short of
       current that the booster's common-mode loop cannot steer the
       difference would rail the booster's outputs, which the centre gain
       would then show.

       The entries as run (the sign-off's fault runs of that ``make``, each
       on a copy with the patch, figures at tt, ss_hot and ff_cold):

       ============================ =========================== ==============
       entry                        simulated                   caught
       ============================ =========================== ==============
       booster N gain               55.6, 52.5, 57.3 dB         yes, all three
       main gain with booster N     109.8, 26.1, 115.6 dB       yes, at ss_hot
       edge gain with booster N     103.0 dB, none, 103.7 dB    yes, at ss_hot
       booster P gain               -12.0, -13.2, -10.9 dB      yes, all three
       main gain with booster P     5.1, 17.3, 1.2 dB           yes, all three
       edge gain with booster P     74.2 dB, none, 89.0 dB      yes
       ============================ =========================== ==============

       Booster N lost 14.3 to 17.7 dB, as estimated. Booster P stopped
       working: its common-mode loop cannot steer the current that the
       input pair no longer takes, its outputs rail and the main amplifier
       loses its pfet cascodes, which is the case that the estimate named
       last. Booster N's loss also took booster P and the main amplifier
       down at ss_hot, so the ``dc_gain`` entries, expected to catch
       nothing, caught at ss_hot (booster N) and everywhere (booster P).
       Where the swing bench found no step at 80 dB (span 0) it printed no
       edge gain, and the sign-off counts that run as the catch. At tt and
       ff_cold booster N's damage left the edge gain at 103 dB, which alone
       would not fail the 95 dB row.

       The count bench, run once outside CI at ss_hot on the netlist that
       booster N's patch renders (``signoff sim signoff/ota.toml count
       --corner ss_hot --schematic -D netlist=...`` on commit b9efd08),
       reads 100.85 mV of count error (V_count -301.84, 6.79 and
       305.95 mV against Eq. (2) values of -400, 0 and 400 mV). A leaking
       integrator of the damaged centre gain at ss_hot (26.1 dB, the
       openloop bench under that patch) with 1.1 pF at each input gives
       553 mV on the bench's own decisions. The damaged amplifier is far
       from the linear stage that the estimate assumes, so the two agree
       only in that both are hundreds of times the 0.78 mV row.
   * - 4.4
     - CI time: the count bench is the longest run by far
     - high
     - An 8.4 us slice of the clocked cmfb bench took 56 s of CPU, so three
       conversions of 45 us at three corners would take about 30
       CPU-minutes, and fault entries on the count row or a slower
       extracted netlist would push CI past 60 minutes.
     - The count bench is a command bench that runs its three conversions
       as ngspice runs of their own, at once. No fault entry repeats it;
       the booster-tail patch was counted once outside CI (4.3). The
       near-ideal check of finding 5 runs on a stand-in in the tests.
     - ``.ci/run`` on clean clones with an empty HOME, ``taskset -c 0,1``,
       while other jobs used other cores: 1511 s on commit 870d843
       (tables 237 s, tests 263 s, sign-off benches 649 s, fault entries
       232 s) and 1437 s on commit d25f7ad (tables 249 s, tests 215 s,
       benches 567 s, fault entries 278 s). In the run of 870d843 each
       count conversion took 152 to 161 s at tt and 231 to 250 s at
       ss_hot and ff_cold from its deck's writing to its log's last line,
       with the three of a corner sharing the two cores with other benches;
       one conversion alone on one core took about 66 s at tt (the bench
       through ``signoff sim`` took 74 s for three on three cores). The
       settle bench took 6 to 10 s a corner and the swing bench, now the
       longest single run, 66 to 230 s. The clocked benches run on the
       schematic; the extracted netlist's cost is the reduced-netlist
       issue's.
   * - 4.5
     - The behavioural loop: the gain error is not divided by N
     - medium
     - A leak of (C2/C1)·V/A in each counting step moves the digital
       output by about mean(V)/(A·Vref) whatever N is, so a model fed the
       amplifier's centre gain would understate the error about 35 times
       and could not show it apart from the residue error that Eq. (6)
       divides by N.
     - ``reiterativesizer residue`` keeps the two apart: the error that ε
       leaves beside (C1/C2)·ε/(N·Vref) of Eq. (6), and the counting
       mode's error from the swing bench's gain at the state's own level
       and the settle bench's ``settle_error``, beside mean(V)/(A·Vref) by
       hand. N = 512 is judged at 18 bits.
     - ``tests/test_residue.py``: the ε term against Eq. (6) by hand at
       N = 64, 128, 256 and 512 (within 1e-6), ε doubled, N doubled with
       a constant ε (the ε term halves, the gain term moves under 5 %),
       the gain term against mean(V)/(A·Vref) by hand at 85 dB (0.898
       against 0.898 LSB at 63/64 of Vref and N = 128), the worst input
       in both orders, and the flat gain at which N = 64 reaches one LSB
       at 16 bits (87.67 dB) 0.01 dB to either side. With a flat 85 dB
       the model gives 1.36, 0.91, 0.91 and 0.91 LSB at 16 bits at 63/64
       of Vref, the plan's figures, and 1.36 to 1.37 LSB at every N over
       the full range, where the state stays near its end for the whole
       conversion. Against the count bench at tt and N = 64 (``make`` on
       commit 3ad19f4, schematic
       figures at every corner, as no extracted netlist exists): the model
       with the tt gain curve, the settle bench's 0.0554 mV and the bench
       comparator's 10 mV offset gives V_count of -399.951, 0.001 and
       399.951 mV at -63/64, 0 and 63/64 of Vref, where the bench printed
       -400.028, 0.029 and 400.032 mV, so the differences are +0.077,
       -0.028 and -0.080 mV. The model takes the settling error as a
       shortfall of every transfer, which shortens the full-scale V_count
       by 0.049 mV, where the bench's transfers come out 0.03 mV long.
   * - 4.7
     - The input stage was extracted without wiring resistance
     - high
     - ``signoff/ota.toml`` extracted ``ota_input`` with capacitance only,
       the sign-off's default. With ``parasitics = "rc"`` on the drawing of
       commit 52c11ff the extracted netlist grew from 22 capacitors to
       7832 resistors and 88 capacitors, and ``tail_cold`` read 94.14 %
       against 98.12 % with capacitance only (``signoff sim
       signoff/ota.toml tail --corner ss_hot`` after ``signoff run
       signoff/ota.toml --only pex`` with each setting). ``reiterativesizer
       wiring`` on that netlist gave 19.5 Ohm from the ``vdd`` pin to the
       tail's sources, 17.2 Ohm from the tail's drains to the pair's sources
       and 7.7 Ohm from the pair's sources to its bodies through the ring,
       which drop 2.93, 2.57 and 1.16 mV at 150 uA. The feed was one
       0.3 um met2 track from the left side of the tail's ring, and the
       common source reached the pair through two 0.3 um met2 drops and the
       ring's met1.
     - Every drawn cell is extracted with R and C, from ``parasitics =
       "rc"`` in ``[library]``. The feed costs the tail its current,
       because its drop comes off the tail's VSG, about 1.4 % of current a
       millivolt there. The common-source drop only takes VSD, of which the
       tail keeps 0.32 V, and the well carries no current. The input stage
       was redrawn without a change of circuit or current: met2 straps over
       both halves of the tail's fingers with four vias a stripe, ``vdd``
       fed from the left edge in a 7 um strap, ``cs`` taken to both pair
       rows and the ring's middle tap bar by six met3 columns, and met1 on
       that bar.
     - CI runs the sign-off with ``parasitics = "rc"``, and
       ``tests/test_layout.py`` holds the setting. On the redrawn cell
       (``signoff run signoff/ota.toml --only drc,lvs,pex``, clean, then
       ``signoff sim signoff/ota.toml tail --corner ss_hot``) ``tail_cold``
       reads 97.60 %, 98.12 % with capacitance only, and the paths read
       2.40, 2.55 and 2.17 Ohm, 0.36, 0.38 and 0.33 mV at 150 uA. The
       ``.ci/run`` of commit 69fe993 on a clean clone on two cores gave the
       same row and paths. The feed
       figure was checked against a second simulation: on the old drawing
       it predicts 2.754 mV at the simulated 141.22 uA, and the mean drop
       of the 20 tail sources in the bench's operating point (a copy of the
       sign-off's run with ``print all``) is 2.753 mV. The common source
       predicts 2.423 mV, against 2.422 mV. The extraction grew to 10427
       resistors and 88 capacitors, with 1041 fF of wiring against
       967 fF. Times on one core (``taskset -c 7``, the sign-off's own
       figures for pex, the median of seven ngspice runs of the sign-off's
       tail deck for the bench): pex 1 to 2 s with capacitance only and 7
       to 9 s with R and C; the tail bench 0.83 s with capacitance only,
       2.62 s on the old and 2.66 s on the redrawn R and C netlist, of
       which the operating point took 35, 613 and 484 ms. With ``[spice]
       options = "klu"`` the operating point took 16, 102 and 106 ms, the
       bench 0.87, 2.04 and 2.12 s, and every figure was unchanged to the
       printed digit; most of the rest is the reading of the resistors.
       The clocked ``cmfb`` bench on the schematic took 93.6 s with the
       default solver and 97.4 s with KLU. A 5 us transient of the tail
       bench's circuit, with a 1.42 MHz square of +/-10 mV on the inputs
       (a copy of the sign-off's tail deck, run outside the repository),
       took 6.8 s on the capacitance-only netlist, 219 s on the old and
       181 s on the redrawn R and C netlist, and 7.2, 38.9 and 54.2 s with
       KLU. R and C make a transient of this cell alone 26 to 32 times
       slower and KLU wins back 3.3 to 5.6 times, so the clocked benches
       on the whole extracted OTA are to be timed with KLU before the CI
       budget of the layout step is planned. KLU is not set in
       ``signoff/ota.toml`` yet, because the only bench on an extracted
       netlist today is the tail's operating point.

Findings of the fifth reading
-----------------------------

The fifth reading covered the layout plan: cells, rules of the drawing, the
ring check, the CMFB sense-open fault and the cost of extraction. Findings
5.1 and 5.4 belong to the reduced netlist and are added when it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 30 30

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 5.2
     - The drop rule allowed far more than the offset budget
     - high
     - A degenerated folding source loses about 0.72 % of its current for
       each millivolt at the ``vss`` end of its resistors, which gives
       about 0.9 mV of input offset for each millivolt between the two
       sides' feeds. A feed from one edge of a mirrored core drops about
       78 uV more on the far side.
     - ``ota_fold`` and ``ota_top`` are drawn mirrored about one axis, with
       the sides interleaved in every row and in the resistor array, and
       the supply enters on the axis. The resistors' supply heads sit on
       one strap fed at the axis, and the p-tap ring of ``ota_fold`` (the
       n-tap ring of ``ota_top``) meets that strap only at the pin.
       ``fold_sides_uv`` (at most 10 uV) and ``top_sides_uv`` (at most
       20 uV) hold the two sides' mean supply ends at every corner, scaled
       by 1.3 for the metal at 125 C.
     - ``.ci/run`` on a clean clone of commit 67986f4 (``signoff run``,
       extracted netlists with R and C): ``fold_sides_uv`` 0.0050, 0.0044
       and 0.0064 uV and ``top_sides_uv`` 0.0028, 0.0026 and 0.0034 uV at
       tt, ss_hot and ff_cold. The largest drop from the pin to a resistor
       end (stretch rows ``fold_array_drop_mv`` and ``top_array_drop_mv``)
       is 0.327, 0.354 and 0.329 mV in ``ota_fold`` and 0.262, 0.282 and
       0.265 mV in ``ota_top``. The bench holds its operating point to vntol = 1e-10,
       because the default tolerances allow about 5 nV at these nodes (a
       copy of the tt deck run both ways outside the repository). With
       the whole OTA around the extracted ``ota_fold`` in one operating
       point (an earlier form of the bench, 5.8 minutes on one core) the
       figures at tt were 0.0159 uV and 0.32911 mV, against 0.0159 uV and
       0.32904 mV with the cell alone at the OTA's port voltages, both with
       the default tolerances and before the tracks swapped heights from
       row to row. The extracted offset
       bench with mismatch off waits for the top cell.
   * - 5.3
     - The wiring report could not judge the drop rule
     - medium
     - A path driven alone with its own current misses the currents that
       share its straps, and Magic writes wiring resistors without a
       temperature coefficient, so a drop at 125 C is about 1.3 times the
       figure.
     - The sides benches read every supply end from the operating point of
       the extracted cell with all its currents flowing, at every corner,
       and scale by 1.3. The bias diodes and their copies are read the
       same way once the top cell holds them both, where the
       ``bias_copy`` rows of the specification come in.
     - Hand check of one shared strap in
       ``tests/test_sides_hand.py``: the spread of side p's main resistor
       ends in ``ota_fold`` at tt is the drop along the 1.8 um met2 strap
       from the resistor 2.43 um from the axis to the one 17.01 um from
       it. Nine segments of 0.9 squares at 0.125 Ohm a square carry the
       current of every resistor beyond them, nine down to one resistor
       of 14.6 uA (321.1 uA in the cell over 22 resistors), which sums to
       73.90 uV by hand against 73.27 uV simulated (0.9 %, unscaled; the
       test's run on commit 3583c84). The input stage's feed now
       enters on the axis: ``reiterativesizer wiring`` on the extraction of
       the ``make`` run on commit 58cdd68 gives 1.67 Ohm from its ``vdd``
       pin to the tail's sources, 0.25 mV at 150 uA, against 2.40 Ohm and
       0.36 mV from the left edge before. On the extracted ``ota_core``
       (``signoff sim signoff/ota.toml corefeed --corner tt`` on that
       commit, outside CI) the tail's sources sit 0.248 mV below the
       core's ``vdd`` port on average, 0.323 mV scaled by 1.3, the sides
       differ by 0.0061 uV (folding) and 0.0048 uV (top), and the top
       resistors' ends drop up to 0.422 mV scaled, because the port is the
       feed column below ``ota_top``, which carries the tail's current
       too. The core is not in the sign-off yet (``layout:whole`` in
       ``signoff/pending``), and the bias diodes come with the top cell.
   * - 5.5
     - The ring rule broke LVS of booster N
     - medium
     - Booster N's input pair has its body on the booster's tail node
       ``t``, so an n-tap ring on ``vdd`` fails LVS of ``ota_boostn``.
     - A pfet whose body is not ``vdd`` sits in a well of its own with an
       n-tap ring on its body net. The pfets of ``ota_top`` have their
       bodies on ``vdd`` and share one well with an n-tap ring on
       ``vdd``, which LVS matches.
     - Booster N is drawn in a later step, and LVS of ``ota_boostn`` in the
       sign-off covers this finding then. ``ota_top`` passes LVS in
       ``.ci/run`` on a clean clone of commit 67986f4.

