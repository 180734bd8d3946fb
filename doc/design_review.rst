Design review findings
======================

The plan of the integrator OTA was read for faults before any design work,
and a second reading of the plan followed. This table keeps every finding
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
     - The folding net is set by booster N's reference ``vbnc`` to about
       70 mV above the folding source's VDSAT at every locked corner, and
       the top sources are held the same way through ``vbpc``.
     - ``reiterativesizer op`` prints VDS minus VDSAT of every stack device
       at the differential outputs 0 V, +0.8 V and -0.8 V and flags any
       margin under 50 mV. The swing bench judges the gain where the
       cascodes leave saturation. It reads 2.33, 1.80 and 2.65 Vpp at tt,
       ss_hot and ff_cold on the schematic (``signoff sim signoff/ota.toml
       swing --schematic``), so the cascodes flagged at ss_hot at +/-0.8 V
       still hold 89.4 dB there.
   * - 3
     - Noise budget left out the current sources' flicker noise
     - high
     - The folding nfet of W = 7 um, L = 1 um at 80 uA shows 56 nV/rtHz at
       its gate at 100 kHz, so the 12 nV/rtHz row was missed by 3.4 times.
     - The hand-sized first cut draws the folding sources at W/L = 1 with
       L = 8 um and the top sources at L = 2 um. It still misses the row,
       with 15.8 nV/rtHz at tt and 22.3 nV/rtHz at ss_hot on the schematic
       (``signoff sim signoff/ota.toml noise --schematic``). The equation
       sizer of step 4 sizes every current source by gate area from the
       tables.
     - The noise bench at every corner now. The hand formula within 20 %
       of the bench comes with step 4.
   * - 4
     - The count row needs about 95 dB across the swing
     - high
     - At 80 dB the integrator loses (C2/C1)·V/A per step, so the distance
       from Eq. (2) is about 2.7 mV against a 0.78 mV limit.
     - The boosters are folded cascodes of their own, which puts the centre
       gain at 104.8 dB to 118.5 dB over the locked corners on the
       schematic (``signoff sim signoff/ota.toml openloop --schematic``). The gain at the swing edges is measured by the swing
       bench.
     - The swing bench prints the lower gain at +0.8 V and -0.8 V as
       ``gain_edge_db``, held by the stretch row ``gain_edge`` to 95 dB. On
       the schematic it reads 108.1, 89.4 and 112.2 dB at tt, ss_hot and
       ff_cold (``signoff sim signoff/ota.toml swing --schematic``), so
       ss_hot misses the 95 dB target at the edges. The behavioural loop
       test at 80 dB comes with step 7 and the count bench with step 6.
   * - 5
     - Offset and charge injection were multiplied by 32
     - high
     - 24 uV of systematic offset, or 1 fC of signal-dependent charge of
       which 2.5 % reaches C2, fills the whole count limit.
     - The count figure subtracts the zero-input distance, and the clocked
       benches use advanced phases for bottom-plate sampling.
     - The offset bench runs now, on the schematic with mismatch. The
       extracted 10 uV check comes after the whole layout (step 8), the
       ideal-amplifier count run with step 6.
   * - 6
     - Separate capacitor squares shifted the 2:1 ratio
     - medium
     - The MIM perimeter term shifts C1:C2 by 0.25 % to 0.4 %, which is
       2 mV to 3 mV of V_count.
     - C1 is drawn as two unit cells of C2 in every bench.
     - The ideal-amplifier count run (step 6).
   * - 7
     - The cmloop probe could not break the CMFB loop
     - high
     - With the sense capacitors on the output nets inside the cell, a probe
       at the output pins broke only the outer path.
     - ``cmsp`` and ``cmsn`` are pins of their own. Every bench ties them to
       the outputs, and the cmloop bench injects between them.
     - The cmloop bench breaks the loop between the outputs and
       ``cmsp``, ``cmsn``. At tt it crosses over at 7.45 MHz in the transfer
       phase and 12.98 MHz in the hold phase, with 88.2 and 87.5 degrees
       (``signoff sim signoff/ota.toml cmloop --schematic --corner tt``).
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
       tt,ff_cold``). At tt the transfer phase crosses over at 46.8 MHz with
       78.4 degrees and the hold phase at 89.9 MHz with 53.0 degrees; at
       ff_cold 73.8 MHz with 76.6 degrees and 136.6 MHz with 48.0 degrees.
       The hold-phase crossover is 1.9 times the transfer-phase one, more than
       the 1.6 of the finding, and the hold phase misses the 60 degree row at
       every corner, because the loop phase passes -135 degrees at 70 to
       160 MHz. The row stays pending until the folding net and the boosters
       are resized.
   * - 9
     - The folding current was below the tail current
     - medium
     - A 0.5 V step steers the whole tail to one side, and a folding source
       that sinks less cuts off its cascode and throws booster N out of
       range.
     - Each folding source carries 135 uA (120 uA from ``vbn`` and 15 uA
       from ``cmc``) against the 120 uA tail, which is 12.5 % of margin
       rather than 20 %, because the noise budget of the top sources limits
       their current.
     - The settle bench at ss_hot prints the folding nets and booster
       outputs through the step (step 6).
   * - 10
     - The highest-current case was not a corner
     - medium
     - With res_xhigh_po at 0.68 of its typical value, a 1/R reference
       takes a 305 uA design to 449 uA.
     - The first cut keeps a supply-referenced reference, (VDD - VGS)/R, so
       the supply current runs from 325 uA (ss_hot) to 575 uA (ff_cold) on
       the schematic (``signoff sim signoff/ota.toml supply --schematic``).
       A VGS/R reference was tried and dropped, because its feedback device
       has no headroom under a pfet_01v8 diode at 1.62 V.
     - The supply bench at ff, low R and C, 125 C and 1.98 V reads 594 uA on
       the schematic (``signoff sim signoff/ota.toml supply --schematic
       --corner ff_cold --at temp=125 --at vdd=1.98``), 6 uA under the
       limit. The crossing study (step 10) repeats it after extraction.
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
