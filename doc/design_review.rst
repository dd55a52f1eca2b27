.. ============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ============================================================================

NONDA design review
===================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by reading and hand calculation
with the kit's model parameters. Each finding below is kept with the bench
and the printed figure that cover it. The fix column gives the state in the
schematic sign-off run named in the README. Every simulated figure in
these tables comes from the schematic, taken by the bench named in the last
column or, for a block alone, by a testbench of that block at the corner
named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - A CR shunt resistor returned to the vb_lo replica node leaves about
       9 mV of LO drive, and undecoupled twin-gate bias costs 3.6 dB more.
     - The CR shunt resistor returns to vss. Each splitter node reaches its
       gates through a 2.7 pF MIM (ten times the 0.27 pF port load) and is
       biased through 10 kohm. Every bias node has at least 2 pF of MIM.
     - band and function print ``rf_mv`` and ``lo_mv``; rows
       function_typical and function.
   * - R2
     - high
     - Fundamental suppression over 20 mismatch samples fails 25 dBc in 47 to
       84 % of sets with 1.3 mV per pair, counting the kit's length factor.
     - First lower pair 56 um2 (160/0.35) and quad 28 um2 (80/0.35), which
       missed in 15 of 60 samples. After L1 and L2 the lower pair is 120 um2
       (240/0.5) and 2 of 80 samples still miss (worst 24.5 dBc at ss_hot),
       so the row stays pending (``doc/failures.rst``, entry 15).
     - fund_supp_mismatch at 20 seeds and four corners.
   * - R3
     - high
     - Multiplier gain falls about 4.7 dB at ff_hot, and 105 to 152 fF at gp
       puts its pole near 3 GHz, so the planned chain gives 219 to 242 mVpp.
     - Two buffer stages of 1.2 mA, a 0.45 V Gilbert load drop, real gp
       loading, and a typical output of over 1 Vpp.
     - vout_2f and function at ff_hot; band prints ``gp_2f_vpp`` and
       ``buffer_gain_2g5``.
   * - R4
     - high
     - Untrimmed output sigma of 11 to 14 mV against a ±30 mV trim range, with
       the code held across corners, fails the 6 mV row in 46 to 76 % of sets.
     - First a DC gain from gp,gn to the output near 1; now the buffer is
       AC-coupled (L3), so only its own offset remains, and the DAC steers
       into the coupled nodes with a step of 3.5 to 4.5 mV and a reach of
       about ±28 mV. Unit current V/R.
     - offset_typical and offset at 20 seeds; trim prints ``code``,
       ``offset_untrimmed_mv`` and ``step_mv``.
   * - R5
     - medium
     - The output common mode was compared with the differential amplitude
       instead of each single-ended output, a factor of 2, and one stage
       rejects only 20 to 25 dB at 2.5 GHz.
     - Output common mode held to 1 % of the differential amplitude by two
       stages with at least 28 dB of rejection at 2.5 GHz (42 dB simulated
       for the buffer alone at typical).
     - imbalance and phase rows, nominal and at 20 seeds; band prints
       ``cm_ratio_gp`` and ``cm_ratio_out``.
   * - R6
     - medium
     - A signed start-up time is negative on a 100 us ramp, and a 1 %
       settling band is reached only near the end of the ramp.
     - ``start_us`` is the later of the two ramps' times after the supply
       reaches 90 % at which the unit current first exceeds half its design
       value, and 0 where it is already there.
     - startup at three corners; the planted fault with the start-up device
       disabled must fail it.
   * - R7
     - medium
     - A fixed source EMF lets the pin run from 385 to 427 mVpp across
       corners, which moves the 2f output by -0.7 to +1.1 dB.
     - The EMF is levelled per tone and corner by an AC analysis at the tone.
       A sine is the reference waveform.
     - Every post prints ``pin_vpp`` and fails outside 400 mVpp ±1 %; an
       extractor test has 4f at 0.6 of 2f.
   * - R8
     - medium
     - The planned benches sum to about 114 CPU-minutes, 57 minutes on two
       cores.
     - band at one operating point and three tones, trim by operating points
       with alterparam.
     - The README's benchmark table, from signoff's logs.
   * - R9
     - medium
     - One RF gate against two LO gates gives 1.4 degrees of quadrature
       error with a 1 pF network.
     - Each branch's time constant and coupling MIM count its own port
       load, which are no longer equal since the lower pair grew (L2) and
       the neutralising MIMs load lo (L1). Quadrature error is 0.9 to 2.8
       degrees over the four corners; with the AC-coupled buffer it no
       longer reaches the output as DC.
     - band and function print ``quad_error_deg``.
   * - R10
     - low
     - vb_rf at 1.05 V leaves the tail under 0.1 V with a threshold near
       0.64 V, and the budget left out the swings.
     - vb_rf and vb_lo come from replicas in the bias cell, and the margins
       count the swings.
     - function prints ``margin_tail_v``, ``margin_lower_v`` and
       ``margin_quad_v`` over the transient.

2. Findings on the changed plan
-------------------------------

The buffer topology (split-tail degeneration in both stages), the bias
points and the splitter values changed during bring-up. The changed plan was
reviewed again with the specification alone, by hand and with small decks on
the kit's models at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - C1
     - medium
     - Untrimmed output sigma of 7.2 mV from the buffer pairs, the split
       tails and the quad, so ±22.5 mV of trim covers 3.0 sigma.
     - None in the first cut. The AC coupling of L3 later removed the
       quad's share, and the untrimmed offset is at most 8.0 mV in 80
       samples.
     - offset_untrimmed and offset_typical at 20 seeds; ``make corners``
       runs 200 seeds.
   * - C2
     - medium
     - The LO gate falls to 88 mV at ff_hot and 1.0 GHz against a 100 mV
       budget, because the coupling MIM keeps 0.91 and the CR branch's port
       load keeps 0.86 of the node.
     - None. The gate budget is internal, and the output row keeps its
       margin at ff_hot.
     - band prints ``lo_mv_1000mhz``; vout_2f at ff_hot.
   * - C3
     - medium
     - With the code held, the quad and tail offsets scale by +33 % and -28 %
       at ss_cold and ff_hot while the DAC path moves ±15 %, so a 22 mV
       sample leaves 6.0 to 7.6 mV at ss_cold.
     - Buffer tails twice the unit's length halve the mismatch that the held
       step cannot follow, and the step is 2.9 mV (``doc/failures.rst``,
       entry 40).
     - offset at five corners; offset_held_700 over 700 samples in CI and
       ``make corners``.
   * - C4
     - low
     - The buffer's DC gain of 0.73 at ff_hot fell under its 0.8 minimum.
     - The degeneration resistors were lowered by 10 % (1.06 kohm and
       700 ohm). The row was later replaced by trim_step (L3, V5); the
       buffer's DC gain from bp,bn is 0.90 to 1.18 over the four corners.
     - trim prints ``buffer_dc_gain`` at every corner; trim_step.
   * - C5
     - low
     - Unit arrays written with ``m`` share one mismatch draw.
     - Every matched unit is a separate instance, and no cell uses ``m``.
     - fund_supp_mismatch and the offset rows at 20 seeds.

3. Cases from a second reading of the plan
------------------------------------------

Two cases were raised later by reading the plan against the specification.
Each was run in the shortest simulation that shows it and is kept as a row of
``signoff/nonda.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S1
     - high
     - The load drop is budgeted where it is smallest. At 1.7 V, 105 C with
       fast devices and low resistors the constant-gm current and the load
       drop rise about 1.4 times. The function bench there puts the lower
       pair 9 mV into triode, and the suppression without mismatch falls to
       27.6 dBc.
     - The vb_rf replica resistor was cut from 11.7 to 9.93 kohm, which
       moves about 65 mV of the stack from the tail, which had 0.12 V to
       spare there, to the lower pair. The function bench at ff_hot and 1.7 V
       then gave margins of 51 mV (tail), 55 mV (lower pair) and 53 mV (quad,
       worst of its four branches),
       and 37.1 dBc without mismatch. The grid later found the lower pair
       14 mV into triode at 1.7 V, 105 C with slow nfets and low R and C,
       so the resistor went on to 9.19 kohm (``doc/failures.rst``, entry
       18). At ff_hot and 1.7 V the margins are now 17 mV (tail), 84 mV
       (lower pair) and 95 mV (quad), in the CI run at commit a9d76b7
       (gilbert extracted, rest schematic).
     - Own rows headroom_tail_1v7_hot, headroom_lower_1v7_hot and
       headroom_quad_1v7_hot (function bench at ff_hot, 1.7 V).
   * - S2
     - high
     - An AC-coupled first buffer stage meets the DC gain maximum with a gain
       of 0, but then no trim code reaches the output, and a 3 mV offset in
       the second stage leaves 6 mV.
     - First fixed by a DC-coupled buffer with a DC gain between 0.8 and
       1.5. Finding L3 then made the buffer AC-coupled, with the trim DAC
       steering into the coupled nodes bp,bn, so every code reaches the
       output through the buffer's own DC gain (0.90 to 1.18).
     - Own row trim_step (step at the output at least 1.5 mV at every
       corner); the trim bench prints ``range_mv`` and ``reach_margin_mv``.

4. Review of the first landing
------------------------------

The first schematic was run again at extra corners and taken apart by adding
elements to a copy. The fixes below are in the design that the README's
results table names. Figures are from the whole doubler with the Gilbert core
extracted (capacitance only) and the other blocks schematic, unless marked
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - L1
     - high
     - The single-ended LO moves da and db at about half its swing, and
       their capacitance draws an f current through the quad: 21.3 dBc at
       ss, 1.7 V, 105 C, high R and C, 1.25 GHz, nominal.
     - Two 8.25 x 8.25 um MIMs from lo to da and db supply that charge. The
       size was swept on the extracted core (``doc/failures.rst``, entry
       10). Nominal suppression, worst over the band, is 31.6 to 37.0 dBc
       at the four corners in the CI run named in the README. Over the
       grid, 21 of 37 points stay under the 32 dBc bar (worst 28.8 dBc),
       because a second harmonic on the ports leaks too and the MIMs'
       balance moves with the corner (``doc/failures.rst``, entry 18, and
       three attempts in ``doc/records/grid_fund_supp_1`` to ``3``).
     - fund_supp and fund_supp_mismatch at four corners; ``make corners``
       records both band edges over the grid.
   * - L2
     - high
     - 15 of 60 samples missed 25 dBc (worst 20.4 dBc); the lower pair's
       offset set most of it.
     - Lower pair 240/0.5 um (120 um2 each), the rf coupling MIM and RC
       branch resized for its load, the neutralisation above. The
       decompositions are in ``doc/failures.rst``, entries 15 and 16, and a
       pair of twice the width (entry 17) and a higher rf-to-lo drive ratio
       (entry 19) were tried and not kept. The row stays open with 1 of 80
       samples at 23.7 dBc (CI at commit a9d76b7, core extracted) after six
       recorded attempts.
     - fund_supp_mismatch at 20 seeds and four corners; 200 seeds at tt in
       ``make corners``.
   * - L3
     - high
     - With the clock running the output carried 24 to 66 mV of DC and 2.6
       to 6.3 % of duty error.
     - The buffer is AC-coupled (1 pF MIMs, 2.8 kohm to a replica level
       vbcm) and the trim DAC steers after the coupling.
     - Own rows dc_running and dc_running_mismatch (at most 3 mV); the band
       bench prints ``duty_error_pct``.
   * - L4
     - medium
     - One tt sample kept 3.26 mV after trim, from -24.8 mV untrimmed
       against a 22.5 mV reach.
     - The coupling removes the multiplier's offset, so the untrimmed
       offset is the buffer's own (8.0 mV at most in 80 samples). The step
       is 3.8 mV at tt (reach +-28 mV), and the buffer's tails were lifted
       off triode at ss_hot (``doc/failures.rst``, entry 12) so that a held
       code tracks the corners.
     - offset_typical and offset at 20 seeds; 200 seeds at tt in ``make
       corners``.
   * - L5
     - medium
     - The V/R loop's stability was shown only outside the project.
     - A loop-gain bench breaks the V/R loop at the gate of xmp9 and the
       constant-gm loop at the gates of xmn2a to xmn2d, by voltage and
       current injection. Schematic: 85.5 to 86.2 degrees of phase margin
       and a constant-gm loop gain of 0.59 to 0.65 at the four corners
       (``signoff sim signoff/nonda.toml stability --samples 0``, commit
       796f708).
     - Own rows bias_loop_pm (at least 60 degrees) and bias_cgm_loop_gain
       (under 1).
   * - L6
     - medium
     - The function bench read ``@m`` probes of the core, which the
       extracted netlist renumbers, and the quad fault patched only the
       schematic.
     - Vdsat is read from the bias replicas that run at the core devices'
       length and current density (xmn3, xmn4, xmn5). The quad_uncrossed
       patch edits ``layout/gilbert.tcl`` as well.
     - function rows and the headroom rows with the core extracted; the
       quad_uncrossed fault against function_typical.
   * - L7
     - low
     - The band bench took 40 s of CPU against 30 s.
     - The benches step at 4 ps instead of 2 ps. The extracted core still
       makes the band bench slower than its budget, which stays listed.
     - README benchmark table; bench_cpu in ``signoff/pending``.

5. Findings on the repair plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - F1
     - high
     - The repairs could close at three corners while ss, 1.7 V, 105 C with
       high R stays near 21 dBc.
     - The fourth corner ss_hot is judged in CI, and the grid's nominal
       suppression at both band edges is recorded.
     - Every row at ss_hot; ``make corners``.
   * - F2
     - high
     - Less capacitance on da and db buys about 2 dB, and more current fails
       the 1.7 V hot headroom and the power row.
     - Neutralisation, as L1. A core current of 2.4 mA was also simulated
       and left the offset sensitivities within 5 % (``doc/failures.rst``,
       entry 15).
     - fund_supp at four corners.
   * - F3
     - medium
     - Drawing the core breaks the function bench's probes and leaves the
       quad fault on the schematic.
     - As L6.
     - function rows; quad_uncrossed fault.
   * - F4
     - medium
     - A step of at most 3 mV at every corner would fail on the corners'
       drift; the residual is half a step.
     - Only a floor of 1.5 mV is held at every corner. The step is 3.5 to
       4.5 mV over the four corners.
     - trim_step.
   * - F5
     - medium
     - A running-DC row read at code 8 includes the static half step.
     - ``dc_running_mv`` is the running mean less the same run's operating
       point (``static.dc``, written by the band bench after its ``op``).
     - dc_running and dc_running_mismatch.

6. Review of the changed architecture
-------------------------------------

AC coupling, neutralisation, the larger lower pair and a moved splitter
corner were reviewed before they were built by a reviewer who had the
specification and the changed plan only, with small decks of its own on the
kit (ideal splitter R and C, no buffer, no layout). The splitter corner move
was not built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - high
     - In the reviewer's core deck at ss_hot and 1.25 GHz, suppression at
       gp - gn fell from 37.0 dBc with no lo-to-da capacitance to 22.9 dBc
       with 100 fF.
     - Not reproduced in the whole doubler. There the same sweep raised the
       output's suppression from 18.6 dBc (no MIM) to 36.5 dBc (7.5 um) on
       the schematic, and the extracted core peaks at 8 to 8.5 um. The
       reviewer's deck carries no junction areas on da and db. The MIMs
       stay, sized on the extracted core.
     - fund_supp at four corners; the sweep in ``doc/failures.rst``,
       entry 10.
   * - V2
     - medium
     - The plan's nominal leak of 21.3 dBc was not reproduced at gp - gn in
       the reviewer's deck, which suggested a buffer conversion.
     - The band bench's records give the same ratio of f to 2f at gp,gn and
       at the output within 1 dB (8.4 % against 8.5 %, ss_hot, 1.25 GHz,
       2 mV of lower-pair offset), so the buffer does not make the leak.
     - fund_supp; the band bench prints ``cm_ratio_gp``.
   * - V3
     - low
     - vbcm sat about 50 mV under the Gilbert output, and stage 1's tails
       came near triode at ss, 1.7 V.
     - vbcm now sits 0.3 V under vdd with the DAC current counted, and the
       tails keep 105 mV (stage 1) and 30 mV (stage 2) of margin at ss_hot.
     - offset at four corners; ``doc/failures.rst``, entry 12.
   * - V4
     - low
     - The untrimmed-offset estimate left out the tail mismatch through the
       degeneration, about 7 mV sigma in all.
     - None needed. The largest untrimmed offset of 80 samples is 20.8 mV
       against a reach of 26 to 34 mV (CI at commit 2b9beef, core extracted,
       rest schematic).
     - offset_untrimmed printed; offset rows.
   * - V5
     - low
     - The plan drops the buffer_dc_gain row.
     - The row was the project's own and guarded the DC-coupled trim path.
       With AC coupling the trim reaches the output through the buffer's
       DC gain, which trim_step guards at every corner.
     - trim_step; ``buffer_dc_gain`` is still printed by the trim bench.
   * - V6
     - low
     - With 5.4 pF of rf coupling and 10 kohm the rf bias time constant
       reaches 59 to 78 ns, longer than the 30 ns of settling.
     - The feeds were cut to 5 kohm, and later to 1.2 kohm with matched
       filters on the twin gates (section 7), after 120 ns runs showed the
       bias nodes drifting at ss_hot (``doc/failures.rst``, entries 14 and
       16). The band bench's 30 ns of settling then read within 0.7 dB of
       80 ns. In the differential design the rf coupling settles with
       about 9 ns at ss_hot, and the band bench now settles its first tone
       45 ns and each later tone 20 ns (entry 39).
     - The settling records in ``doc/failures.rst``, entries 16 and 39.

7. Review of the filtered twin-gate feeds
-----------------------------------------

The filters on the twin gates' bias (``doc/failures.rst``, entry 16) were
reviewed before they were built by a fresh reviewer that had the
specification, the changed plan and the cell netlists. Its decks used the
schematic core, a stand-in divider load and trim code 8 held, with runs of
60 to 80 ns. The drift that the change removes was seen on the extracted
core, where the wiring couples the tail to vb_rf. On the schematic core
vb_rf moved by only about 1 mV, so the reviewer saw little of the benefit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - T1
     - high
     - Nominal suppression at 1.0 GHz fell on the schematic core, from
       31.3 to 29.8 dBc at tt, 33.1 to 30.7 dBc at ss, 1.7 V, -40 C and
       30.9 to 28.7 dBc at ff, 1.9 V, -40 C with low R and C. Six seeds at
       that ff corner lost 1.0 to 4.3 dB each.
     - Confirmed on the extracted core: tt at 1.0 GHz fell from 31.95 to
       30.4 dBc, while ss_hot at 1.25 GHz rose from 36.8 to 42.4 dBc. The
       twin gates' ripple at f had been part of the neutralisation's
       balance. A sweep of the neutralising MIMs shows that a 7.4 um side
       would hold every nominal band edge of the four corners above
       32.8 dBc but drops the worst mismatch sample at ss_hot from 24.3 to
       21.4 dBc, so the MIMs stay at 8.25 um. Halving the lo_ref MIM (T2)
       lets a little ripple back onto the quad's twin gates, and CI at
       commit 2b9beef gives a nominal worst of 31.6 dBc (tt, 1.0 GHz). The
       mismatch row stays open.
     - fund_supp and fund_supp_mismatch at four corners;
       ``doc/failures.rst``, entry 16; the grid in ``doc/corners.rst``.
   * - T2
     - medium
     - vb_lo's weak-inversion mirror charges the new MIMs as well. At ss,
       1.7 V, -40 C vb_lo came within 1 mV of its final value 6.1 us after
       the supply ramp (4.0 us before the change). The start-up bench
       loaded the bias cell with nothing, so it could not see this.
     - The start-up bench now brings up the whole doubler with the input
       static and times the gates too: start_us is the later of the unit
       current reaching 25 uA and rf, rf_ref, lo and lo_ref coming within
       5 mV of their final values. It read 5.01 us at ss_cold, so the
       lo_ref MIM was halved to 32 x 32 um, which leaves well under 0.1 mV
       of quad offset from vb_lo's drift. CI at commit 2b9beef gives
       4.13 us at ss_cold.
     - startup at four corners; the startup_disabled fault.
   * - T3
     - low
     - The two new MIMs add 4,729 um2, 36 % more MIM area.
     - Accepted at 3,728 um2 after the lo_ref MIM was halved (T2). The rf_ref
       MIM matches the rf coupling MIM so that both gates of the lower pair
       follow a drift with the same time constant, and the specification
       sets no area limit.
     - None; the area is stated in the README.
   * - T4
     - low
     - Found outside the change: at ff, 1.7 V, 105 C with low R and C and
       1.0 GHz, the driven lower-pair device reaches 6 mV into triode at
       the rf peak, taking its own Vdsat at that instant.
     - The function bench takes the lower pair's Vdsat from its replica at
       the static current. At the rf peak the driven device's overdrive is
       higher, so the bench's margin is the static one. The excursion lasts
       a small part of the period and costs no row. The grid's worst static
       margin is 10 mV, at ss, 1.7 V, 105 C with low R and C, after the
       stack was shared anew (``make corners`` at commit 4506705, gilbert
       extracted, rest schematic; ``doc/failures.rst``, entry 18).
     - headroom_lower_1v7_hot; the grid's headroom_lower row in ``make
       corners``.

8. Review of the third landing
------------------------------

The landed design was run again on a fresh clone with an empty HOME, tried
with ``make typical`` as a new user would, and run at ss, 1.7 V, 105 C with
low R and C through the project's own benches with the 20 CI seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - H1
     - high
     - At ss, 1.7 V, 105 C with low R and C the held typical code leaves up
       to 10.35 mV of offset (sample 19, 5 of 20 over 6 mV), because the
       buffer's DC gain from bp,bn rises to 1.27 to 1.87 there (CI at
       commit eaab8ae, core extracted, rest schematic).
     - That point is the fifth locked corner, ss_hot_lowrc. The buffer's
       vbcm now comes from a divider of vdd and its tails keep their
       saturation there, so its DC gain from bp,bn stays within 0.83 to
       1.09 over the five corners, and the held code leaves at most 4.25 mV
       (``make test`` at commit 0364b7c).
     - offset and offset_typical at five corners with 20 seeds; the trim
       bench prints ``buffer_dc_gain``.
   * - H2
     - high
     - At the same point one of the 20 samples gave 213 mVpp of 2f output
       at 1.0 GHz in the review's own run, because the lo gate keeps 78 mV
       and the lower pair 10 mV of margin, so a sample's bias offset pushes
       the stack into triode. The nominal output there is 295 mVpp (CI at
       commit eaab8ae, core extracted, rest schematic).
     - The stack's headroom is budgeted at ss_hot_lowrc with the larger
       gate swing. The first grid run of the differential design still
       left the lower pair at -22 mV there, so vb_rf and vb_lo were split
       again (``doc/failures.rst``, entry 35): the tail, lower pair and
       quad keep at least 52, 20 and 63 mV over the 37 grid points
       (``make corners`` started at commit 697628f). The own row
       ``vout_2f_every_sample`` holds every sample to 250 mVpp at every
       locked corner.
     - ``vout_2f_every_sample`` at five corners with 20 seeds; the band
       bench prints the core's saturation margins per tone.
   * - H3
     - high
     - fund_supp_mismatch misses 25 dBc in 1 of 100 CI samples (23.70 dBc,
       CI at commit eaab8ae) and 5 of 200 typical seeds, and 21 of 37 grid
       points are under 32 dBc nominal (``make corners`` at commit 7018e6d),
       all with the core extracted and the rest schematic.
     - Six recorded attempts on the single-ended drive are in
       ``doc/records/``. The differential drive of sections 9 and 10 is the
       fix.
     - fund_supp and fund_supp_mismatch at five corners; ``make corners``.
   * - H4
     - high
     - ``make typical`` failed on a fresh clone because it did not draw the
       layout before the function bench.
     - ``make typical`` now draws the layout first, and ``.ci/run`` runs it
       on its clean clone before ``make test``.
     - ``.ci/run``.

9. Findings on the differential-drive plan
------------------------------------------

The plan to put an active balun ahead of a differential RC-CR splitter was
reviewed by hand calculation and small numerical checks before it was
built. The table gives each finding with the part that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - D1
     - high
     - The lo gates divide against the CR branch's series capacitor, so with
       the landed quad they keep 0.36 of inp - inn, not 0.62.
     - The lo swing is won in the network: the series MIM drives the quad's
       gates directly, the shunt resistor returns to vb_lo as the gates'
       feed, and both branches' time constants sit below the band so both
       ports keep their swing. The quad keeps its size.
     - Own row ``gate_swing`` (180 mV at the rf and lo gates, worst of the
       band's three tones, every locked corner); the band bench prints
       ``rf_mv`` and ``lo_mv`` per tone.
   * - D2
     - high
     - A balun tail on vbn moves its swing by -3.9 and +3.4 dB over corners.
     - Both balun stages' tails mirror vbt, a V/R current, so the loads'
       I R holds over resistor and temperature corners. The splitter's
       input impedance, not the loads, sets most of the swing, so the swing
       still falls with the current at high R: 420 against 577 mV at the
       balun's outputs at ff, 1.7 V, 105 C with high R and C and 1.25 GHz,
       where the 2f output misses 250 mVpp on the grid
       (``doc/failures.rst``, entry 36, and ``signoff/pending``).
     - The function and band benches print ``balun_mv``; the function bench
       prints ``margin_balun_tail_v``; vout_2f and gate_swing on the grid.
   * - D3
     - high
     - 8.03 mW plus the balun's 2.5 mA exceeds 12 mW with two buffer stages.
     - The core went from 1.6 to 0.7 mA and the buffer from 2.4 to 1.44 mA,
       and the balun takes 4.0 mA. The power row reads 11.43 mW at typical
       (``make test`` at commit 0364b7c), and the README gives the block
       currents.
     - power row at typical and the README's power table.
   * - D4
     - medium
     - The offset formula reads 4 to 6 dB optimistic against simulation.
     - The ports were sized from whole-doubler runs with mismatch, and the
       decomposition of the final design is in ``doc/failures.rst``.
     - fund_supp_mismatch at five corners; the mismatch decomposition.
   * - D5
     - low
     - Five corners with 20 seeds need 25 to 30 CPU-minutes more than planned.
     - CI measured, and its time is in the README with each bench's runs
       and CPU seconds. CI at commit 4e8bae6 took 32 min 4 s on 8 cores,
       over the 30 minutes aimed at. The band bench then ran its three
       tones in one transient at 6 ps (``doc/failures.rst``, entry 39), and
       CI at commit 134b040 took 12 min 4 s on an 8-core machine on which
       commit ac19906 took 15 min 47 s.
     - The CI time in the README.

10. Review of the built differential drive
------------------------------------------

The first build departed from the plan in four places: a second, limiting
balun stage, the CR branch's shunt resistor returned to vb_lo as the lo
gates' feed, a splitter corner below the band, and a smaller lower pair and
core current. That changed plan was given to a reviewer with no part in it,
who read the specification and the plan, worked cases by hand and with an
own deck of the balun, splitter and core at the stated sizes, and reported
the faults below. Each was answered on the design before the final runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - E1
     - high
     - The first balun stage was one pair driven on one gate, so it made
       1.3 to 2.1 % of differential 2f, and with the plan's 31.9 dBc
       nominal at ss_hot_lowrc the worst of 20 samples would have a median
       near 26.5 dBc.
     - The first stage has split tails with 200 ohm between the sources,
       1.2 mA and 1 kohm loads, so the second stage limits at every corner
       (``doc/failures.rst``, entries 27 and 28). The 0.3 % budget that the
       review asked for was not made a row. The benches print the share,
       and fund_supp_mismatch holds 30.6 dBc in the worst of 100 samples
       (ss_hot, ``make test`` at commit 0364b7c, core extracted). The share
       is 0.23 % at tt but reaches 0.62 % at ss, 1.7 V, 105 C with low
       resistors, where the limiting stage's tail dips under Vdsat
       (entry 37), and the grid's least nominal suppression, 38.9 dBc, is
       at that point (``make corners`` started at commit 697628f, core
       extracted).
     - fund_supp_mismatch at five corners with 20 seeds; the function and
       band benches print ``balun_2f_pct`` and ``gate_2f_pct``.
   * - E2
     - medium
     - The rf gates kept 170 mV at ss_hot and 1.25 GHz and the lo gates 147
       to 153 mV at the low R and C corners, against 180 mV.
     - The second stage went to 2.6 mA, and the two time constants were set
       to share the margin between the high and low R and C corners. The
       row is met at every locked corner, worst 180.3 mV at ff_hot
       (``make test`` at commit 0364b7c, core extracted), so its margin is
       thin. On the grid it misses at 7 of 37 points, all at 105 C, down to
       148.2 mV at ff, 1.7 V with high R and C, where the 2f output is
       242.7 mVpp (``make corners`` started at commit 697628f). The V/R
       tail loses current at high R while the splitter's impedance sets
       the swing (entry 36); both stand in ``signoff/pending``.
     - Own row ``gate_swing`` at five corners and on the grid; vout_2f on
       the grid.
   * - E3
     - medium
     - vb_in feeds four gates from a node of about 22 kohm, and its ripple
       cost leak.
     - vb_in has 2 pF of MIM decoupling, the reviewer's better case.
       Separate, lower-impedance nodes for the two stages were not built,
       and the leak that the ripple feeds is judged by the suppression rows.
     - fund_supp at five corners.
   * - E4
     - medium
     - Settling in the band bench's 30 ns: vb_in's time constant is long
       and the rf coupling's was 8.6 ns at high R and C.
     - The interstage coupling is 0.45 pF (about 1.5 ns), the rf feed 2
       kohm against 2 pF, and the twin gates settle with the driven ones.
       A two-window comparison in the band bench was not added; the
       settling was checked with own runs of 30 and 80 ns at ss_hot
       (``doc/failures.rst``, entry 29). That check missed what the
       finding named: the rf coupling still settles with about 9 ns at
       ss_hot, and 30 ns left the suppression up to 2.6 dB off in a
       mismatch sample. The band bench now runs its three tones in one
       transient, the first settled 45 ns and each later one 20 ns, and
       reads within 0.12 % of the 2f in leak and 0.10 mV in running DC of
       tones settled 100 ns at the five corners and 13 samples (entry 39).
     - fund_supp_mismatch at five corners; the startup bench waits for the
       balun's gates and the core's four gates; the settled comparison of
       entry 39 (own probe decks).
   * - E5
     - low
     - The 1 kohm rf feed made the RC branch second order, so rf and lo were
       79 to 85 degrees apart.
     - The rf feed is 2 kohm behind a 2 pF coupling and both time
       constants count it; the gates are 88 to 91 degrees apart
       (``doc/failures.rst``, entry 30).
     - The function and band benches print ``quad_error_deg``.
   * - E6
     - low
     - The first stage's driven device reached triode on its peaks at 1.7 V.
     - Its loads went from 1.6 kohm under 300 ohm to 1 kohm under 100 ohm,
       with the stage's current at 1.15 mA. Its own saturation is not a
       printed figure. The printed margin is that of the limiting stage's
       tail, which is negative at ss_hot (-50 mV) and ss_hot_lowrc (-76 mV)
       in the CI run at commit 4e8bae6 and at 14 of the 37 grid points, all
       at 105 C (entry 37, core extracted).
     - The function bench at 1.7 V (``margin_balun_tail_v``).

11. Review of the differential design
-------------------------------------

The landed differential design was run again on a fresh clone and probed
with own decks at twelve corners and both band edges. Its findings are the
next design step; only G5 is fixed here, and the others are open and stand
in ``signoff/pending``. The figures given for them come from the band runs
of CI at commit 134b040 (locked corners) and of ``make corners`` at commit
23456b8 (grid), core extracted, read from the runs' tone records with the
project's extractor.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - G1
     - high
     - The gates sit 88 to 91 degrees apart, but inside the core the rf
       path lags, so gp - gn carries a running DC of 121 to 178 mV and the
       product is formed far from quadrature.
     - Open. The running DC at gp - gn is 119 to 174 mV at the locked
       corners and 65 to 176 mV over the 37 grid points and three tones.
       The splitter is to set the ports' phase for quadrature at the
       product, after less capacitance at da and db.
     - Not yet covered. The planned own row holds the running DC at
       gp - gn to 60 mV at both band edges; ``review_G1`` in
       ``signoff/pending``.
   * - G2
     - high
     - With R high and C low at ff, 1.7 V, 105 C the 2f output is 194 mVpp
       at 1.25 GHz, and the grid takes R and C only together.
     - Open. The grid still takes R and C only together; its one miss with
       both high is ``grid_vout_2f`` (242.3 mVpp).
     - Not yet covered. The 16 grid points with R and C apart are to join
       ``corners/grid.toml``; ``review_G2`` in ``signoff/pending``.
   * - G3
     - high
     - The output's duty error, +0.8 to +3.1 %, is deterministic jitter
       that the datasheet's jitter table leaves out.
     - Open. The duty error is +0.86 to +2.98 % at the locked corners and
       +0.86 to +3.14 % over the grid, over 1.5 % at 72 of its 111 points
       and tones. The datasheet prints it at the band edges but its jitter
       table has no duty-cycle term.
     - Not yet covered. The planned own row holds it to 1.5 %;
       ``review_G3`` in ``signoff/pending``.
   * - G4
     - medium
     - The balun's limiting-stage tail sits 50 and 76 mV under its Vdsat at
       ss_hot and ss_hot_lowrc, and gate_swing passes at ff_hot by 0.55 mV.
     - Open. The tail margin is -50 and -76 mV at those corners in CI at
       commit 134b040 and negative at 14 of the 37 grid points
       (``doc/failures.rst``, entry 37); gate_swing passes by 0.48 mV.
     - ``margin_balun_tail_v`` printed by the function bench; the planned
       own rows for the tail and pair margins; ``review_G4`` in
       ``signoff/pending``.
   * - G5
     - low
     - The datasheet's header and its table of runs named a temporary
       folder of the machine that made the run.
     - Each run is named by its command and commit only.
     - ``make datasheet``; ``tests/test_datasheet.py`` checks that the runs
       table names no folder.

12. Findings on the product-quadrature plan
-------------------------------------------

A fresh reviewer read the changed plan by hand calculation. The plan is not
built yet, so every finding below stands open except the CI time of P4.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - P1
     - high
     - No fixed network holds the running DC at gp - gn within 40 mV at
       both band edges, because the core's lag grows by about 7 degrees at
       ss_hot.
     - Open. The plan reduces the lag at da and db first and holds the DC
       to 60 mV.
     - With G1; ``review_G1`` in ``signoff/pending``.
   * - P2
     - high
     - A 1 % duty row fails at ss_cold, where about 0.9 % remains at exact
       quadrature from the ports' compression.
     - Open. The planned row is 1.5 %, aiming at 1 %.
     - With G3; ``review_G3`` in ``signoff/pending``.
   * - P3
     - medium
     - A smaller RC resistor lightens the balun's load and takes back the
       lo swing that a larger CR capacitor gives, at high R.
     - Open. The lo swing is to be recovered in the splitter or the
       buffer's 2.5 GHz gain, not by more balun current at typical.
     - With G2 and G4; ``grid_gate_swing`` and ``review_G4`` in
       ``signoff/pending``.
   * - P4
     - medium
     - CI took 32 to 33 minutes and the plan adds two configurations and two
       extracted blocks.
     - The band bench runs its three tones in one transient at 6 ps and
       the long transients use KLU (``doc/failures.rst``, entry 39). CI at
       commit 134b040 took 12 min 4 s on an 8-core machine on which commit
       ac19906 took 15 min 47 s. The added configurations are not built.
     - The CI time and the bench table in the README.
   * - P5
     - low
     - The plan's block currents summed to 6.52 mA, over its own 11.5 mW.
     - The plan's table was corrected to 6.40 mA. The design is unchanged,
       and the power row reads 11.41 mW at typical in CI at commit 134b040.
     - power row at typical; the README's block-current table.
