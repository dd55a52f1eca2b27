.. ============================================================================
.. failures.rst  Design failures met during bring-up
.. ============================================================================

NONDA design failures
=====================

Each entry gives what failed, its cause and its fix. Figures are from the
schematic at typical unless stated otherwise.

1. Tail out of saturation at the planned gate bias
--------------------------------------------------

With the lower-pair gates at 1.1 V and the quad gates at 1.35 V, the Gilbert
tail sat at 0.30 V against a Vdsat of 0.25 V, a margin of 47 mV before the
65 mV swing at f. The bias unit (W = 2 um, L = 0.5 um at 50 uA) runs at a
higher overdrive than the plan assumed. The replica bias now sets vb_rf near
1.2 V and vb_lo near 1.6 V, which gives the tail about 0.13 V of static margin
and leaves the quad 0.5 V.

2. Buffer DC gain of 4 with shared-tail degeneration
----------------------------------------------------

The first buffer cut placed 150 ohm in each source leg above a shared tail.
Its DC gain from gp,gn to the output was 4.1, against at most 1.5, because
gm R_L of each stage is 4.6 and the degeneration that would bring it to 1
(about 560 ohm a side) drops 0.34 V and leaves the tail 0.12 V. Each stage now
has split tails with the degeneration resistor between the sources, where it
carries no bias current. The DC gain is 0.92, the gain at 2.5 GHz 6.8 and the
common-mode rejection at 2.5 GHz 42 dB (schematic, buffer alone with the
divider load).

3. Fundamental leakage without mismatch
---------------------------------------

The Gilbert core alone, driven by ideal quadrature sines, leaks the
fundamental at 31 dBc at gp,gn for 120 mV gate amplitudes at 1.0 GHz. The
leak grows as the cube of the drive (0.4, 3.4 and 12.4 mV of f for 60, 120 and
180 mV), so it is a third-order product of the single-ended drive and the
charge at the quad's source nodes, not a mismatch effect. It uses part of the
25 dBc budget before mismatch adds to it, and at the output the buffer's gain
at f is 1.7 dB above its gain at 2f. The gate amplitude is near the best
trade between this term, which rises with drive, and the mismatch term, which
falls with it. The buffer's bypass MIM was cut to 0.4 pF, so its gain rises
through the band and 2f sees 2 to 3 dB more gain than f. Doubling the lower
pair and quad areas made the leak worse (30.5 dBc at typical in a run with
10 ns of settling). After the settling fix of entry 5 and the bias change of
entry 6, the 20 samples give a worst of 22.6 dBc at tt, 20.4 dBc at ss_cold and
23.5 dBc at ff_hot (2, 11 and 2 samples under 25 dBc), so fund_supp_mismatch
stays pending.

4. Signal-dependent output DC
-----------------------------

With exact quadrature at the gates, gp,gn carry a 52 mV DC term at 1.125 GHz
while the 2f amplitude is 109 mV. The lower pair's output current lags its
gate by about 16 degrees at 1.125 GHz, mostly across the quad's source nodes,
so the product keeps a cos term. The term is 4 mV at 100 MHz and scales with
frequency. The buffer passes DC at a gain near 1 and 2f at a gain near 6, which
holds the duty-cycle error at the output near 2 percent. It is not a row of
the specification, and it does not change the static offset that the trim
removes.

5. Start-up kick read as fundamental leakage
--------------------------------------------

With 10 ns of settling before the measured periods, the function bench gave
61.8 dBc of suppression at typical, and 40.7 dBc with 5 ns. A 120 ns run showed
the rf gate 1.8 mV below vb_rf just after the clock starts, decaying with a
time constant near 11 ns through the 10 kohm feed and the coupling MIM. The
decaying offset adds to the third-order leak with its own phase, so a short
run can land on a false null, and the figure settled only after about 50 ns.
The bench clock now rises with a 2 ns envelope, which removes most of the
kick, and the benches settle 30 ns before the eight measured periods. At
typical this gives 33.9 dBc against 33.7 dBc after 52 ns. A 3 ps time step
reads 0.2 dB higher than 2 ps, so the benches keep 2 ps. The band bench then
takes about 40 s of CPU at typical, over its 30 s budget.

6. Lower pair in triode at 1.7 V, hot
-------------------------------------

At 1.7 V, 105 C with fast devices and low resistors, the function bench put
the lower pair 9 mV into triode and the suppression without mismatch fell to
27.6 dBc. The constant-gm current rises about 1.6 times there, so the load
drop rises about 1.4 times, and the vb_lo replica cannot follow it up because
its feed runs out of supply. The tail still had 0.12 V to spare, because the
vb_rf replica was fitted for equal margins at ss_cold and ff_hot only. Its
resistor was cut from 11.7 to 9.93 kohm (vb_rf 1.18 V at typical), which
leaves every device of the stack saturated there (51, 55 and 53 mV for tail,
lower pair and quad, each the worst of its branches) and at least 63 mV at the three corners.

7. Saturation margins taken on one branch
-----------------------------------------

The function bench first took the lower-pair margin on the device under pair
a only and the quad margin on one of its four branches (gp against da). At
1.7 V, ff_hot the quad's worst branch has 53 mV, not the 90 mV that the one
branch showed. The bench now takes the minimum over both lower-pair devices
and all four quad branches.

8. Running output DC through the DC-coupled buffer
--------------------------------------------------

Entry 4's signal-dependent DC reached the output at a gain near 1. With the
clock running, the output carried 24 to 66 mV of DC and a duty error of 2.6
to 6.3 % while the static offset was trimmed to 3 mV. The buffer is now
AC-coupled from gp,gn through 1 pF MIMs, its inputs are biased from a
replica level through 2.8 kohm, and the trim DAC steers into the coupled
nodes. The running DC (band bench, ``dc_running_mv``) is 0.06 to 0.87 mV at
the four corners and at most 1.5 mV over 80 samples, with the core extracted
(CI run named in the README).

9. Coupling network too slow for the settling time
--------------------------------------------------

The first cut of the coupling used 5.6 kohm and 1 pF. At ss_hot its time
constant was 8.2 ns, and a 150 ns run at 1.25 GHz showed the running DC
falling from 49 mV at 6 ns to 2.5 mV at 32 ns and to 0.1 mV at 58 ns, so
the band bench read 2.27 mV after its 30 ns of settling. The resistors were
halved to 2.8 kohm and the DAC unit doubled to 0.67 uA, which keeps the step.
The same bench then gave 0.10 mV.

10. Neutralisation tuned on the schematic, not on the drawn core
----------------------------------------------------------------

The 7 x 7 um neutralising MIMs gave 32.8 dBc at ss_hot on the schematic, but
the drawn core adds about 60 fF of wiring to da and db, and the extracted
netlist gave 28.5 dBc nominal and 20.1 dBc in the worst of 20 samples. A sweep
of the MIM on the extracted core at ss_hot gave a minimum over the band of
29.3, 32.1, 35.2, 32.1 and 29.4 dBc at 7.5, 8, 8.5 and 9 um a side (7 um:
28.5 dBc), so 8 x 8 um was chosen. The balance is sharp, about 3 dB for each
half micron, because the capacitance on da and db moves with the junction
corner while the MIM moves with its own.

11. A longer lower pair loses conversion gain
---------------------------------------------

The first try at a smaller lower-pair offset kept W=160 and doubled L to 0.7
um. The 20-sample worst at ss_hot and 1.25 GHz did not improve (20.3 dBc),
because the rf gate fell from 103 to 92 mV under the doubled gate load and the
higher overdrive cost 3 dB of 2f (0.44 against 0.62 Vpp). The pair is now
240/0.5 um, which doubles the area at the old overdrive, with a larger rf
coupling MIM to keep the gate amplitude.

12. Buffer tails in triode at ss_hot
------------------------------------

With the buffer inputs at the multiplier's output level (vdd - 0.52 V at
ss_hot), stage 1's split tails sat at 0.294 V against a Vdsat of 0.320 V and
stage 2's at 0.319 V. The tails' low output resistance shunted the
degeneration, and the buffer's DC gain rose from 1.07 at typical to 1.53 at
ss_hot. The DAC step rose with it, and two of 80 samples left 6.4 and 8.0 mV
with the typical code held. vbcm now sits 0.3 V under vdd, stage 1's loads are
680 ohm and stage 2's pair is 32 um wide, which gives the tails 105 and 30 mV
of margin at ss_hot and a DC gain of 0.90 to 1.18 over the four corners.

13. High-pass input network as a tilt toward 2f
-----------------------------------------------

An input coupling of 0.55 pF into 200 ohm would put a high-pass corner near
1.3 GHz and give 2f about 2 dB more gain than f. It loads gp,gn with about
240 ohm at 2f against the 562 ohm loads, and the 2f output fell from 0.58 to
0.31 Vpp at ss_hot. Smaller bypass MIMs in the buffer's degeneration tilt
the response by only 0.4 to 1.5 dB for 1.4 to 3 dB less 2f. Neither was kept.

14. Bias nodes still drifting after 30 ns
-----------------------------------------

Runs of 120 ns at one tone, with the same deck as the band bench and the
suppression taken over the eight periods before each time, gave the figures
below (extracted core, 8 x 8 um neutralising MIMs, 2 ps step).

.. list-table::
   :header-rows: 1

   * - Case
     - 20 ns
     - 30 ns
     - 60 ns
     - 113 ns
   * - ss_hot, 1.25 GHz, 5 kohm feeds
     - 36.8 dBc
     - 35.7 dBc
     - 34.1 dBc
     - 32.6 dBc
   * - ss_hot, 1.25 GHz, 2.3 kohm feeds
     - 36.8 dBc
     - 36.2 dBc
     - 35.5 dBc
     - 34.7 dBc
   * - tt, 1.0 GHz, 5 kohm feeds
     - 32.5 dBc
     - 33.1 dBc
     - 33.4 dBc
     - 33.6 dBc

vb_rf and vb_lo rise by about 1 mV over the first 100 ns while the clock
runs, and the rf gate follows vb_rf through its feed with a 30 ns lag, so the
lower pair sees 0.1 to 0.4 mV of transient offset. At 3.4 % of f per mV, that
moves the suppression by several dB near 35 dBc. The benches still settle
30 ns, so their suppression at ss_hot and 1.25 GHz could read up to 3 dB
optimistic against the state at 113 ns. Entry 16 gives the cause and the
fix.

15. Fundamental suppression over mismatch, final design
-------------------------------------------------------

The worst sample of CI's 80 is sample 18 at ss_hot and 1.25 GHz. It was run
again at that tone with chosen instances made mismatch-free (the kit scales
every mismatch draw by 1/sqrt(mult), so a huge mult removes it), on the
extracted core with the final 8.25 um MIMs and a 2 ps step.

.. list-table::
   :header-rows: 1

   * - Mismatch-free
     - Suppression
   * - none
     - 26.1 dBc
   * - lower pair
     - 30.8 dBc
   * - quad
     - 27.1 dBc
   * - tail
     - 26.1 dBc
   * - whole core
     - 32.4 dBc
   * - bias cell
     - 29.8 dBc
   * - buffer
     - 25.8 dBc
   * - splitter
     - 26.1 dBc
   * - every block (nominal)
     - 36.1 dBc

The lower pair's offset still sets most of the leak, and the bias cell adds
to it. Offsets of 2 mV put in series with one gate gave 3.4 % of f per mV for
the lower pair and 1.3 % per mV for one quad pair at ss_hot and 1.25 GHz,
and 2.2 % per mV for the lower pair at 1.0 GHz. Extra capacitance on da and
db (50 fF) or on the tail (100 fF) left both figures within 1 %, and so did
1.5 times the core current, so the leak is the offsets' own and not a product
of the capacitance that the MIMs cancel. Doubling the quad (attempt 2) gained
1.5 dB at ss_hot for 1.7 dB less 2f, and a 112/0.5 um quad lost 2.4 dB of
2f. The bias cell's share follows the settling of vb_rf and vb_lo (entry 14),
since a changed bias moves the transient offset that the bench sees after
30 ns.

With 20 seeds at four corners the worst is 24.5 dBc with a 4 ps step (the
sign-off run at commit 03d5638) and 24.7 dBc with 2 ps (attempt 3), so the
row stays open. Three recorded
attempts are in ``doc/records/`` (fund_supp_mismatch_1 to 3). The leak is
proportional to the lower pair's offset over the rf amplitude, so the next
step is four times the lower-pair area at the same overdrive, which needs
twice the rf coupling and a lower splitter impedance.

16. Twin gates on the bias nodes
--------------------------------

The twin gates of the lower pair and the quad sat on vb_rf and vb_lo
directly, while the driven gates took the same bias through their 5 kohm
feeds. The tail and the quad's source nodes swing at f, and the twin gates'
capacitance carried that swing onto vb_rf and vb_lo, where the replica
diodes rectified it. With the extracted core at ss_hot and 1.25 GHz, vb_rf
fell 12 mV and vb_lo 3 mV over 120 ns of running clock. The driven gate
followed with the feed's 30 ns lag and the twin at once, so the pair saw a
moving offset. Sample 18 read 24.7 dBc at 30 ns and 23.7 dBc at 120 ns, which
is the drift of entry 14.

Each twin gate now takes its bias through a copy of the driven gate's feed,
1.2 kohm and a MIM of the coupling MIM's size to vss (rf_ref and lo_ref in
the splitter), and the driven gates' feeds drop to 1.2 kohm. A drift of
vb_rf or vb_lo then reaches both gates of a pair together, and the MIMs hold
the twin gates at AC ground. Runs of 80 ns at one tone gave the suppression
below over the eight periods before each time (4 ps step, extracted core).

.. list-table::
   :header-rows: 1

   * - Case
     - 36 ns
     - 56 ns
     - 76 ns
   * - tt, 1.0 GHz
     - 30.4 dBc
     - 30.4 dBc
     - 30.4 dBc
   * - ss_cold, 1.0 GHz
     - 31.8 dBc
     - 31.8 dBc
     - 31.8 dBc
   * - ff_hot, 1.0 GHz
     - 32.1 dBc
     - 32.1 dBc
     - 32.1 dBc
   * - ss_hot, 1.25 GHz, sample 2
     - 24.3 dBc
     - 24.2 dBc
     - 24.2 dBc
   * - ss_hot, 1.25 GHz, nominal
     - 42.3 dBc
     - 42.9 dBc
     - 43.0 dBc

vb_rf and vb_lo now move by less than 2 mV and 5 mV over the run, and the
band bench's window from 30 ns reads within 0.7 dB of the settled value,
so the benches keep their 30 ns of settling.

The twin gates no longer carry a ripple at f, and that moved the balance of
the neutralising MIMs. Nominal suppression at 1.0 GHz fell from 31.95 to
30.4 dBc at tt, while ss_hot at 1.25 GHz rose from 36.8 to 42.4 dBc. A sweep
of the MIM's side on the extracted netlist gave the nominal figures below
(dBc).

.. list-table::
   :header-rows: 1

   * - Case
     - 6.5 um
     - 7.0 um
     - 7.5 um
     - 8.0 um
     - 8.25 um
   * - tt, 1.0 GHz
     - 37.0
     - 34.7
     - 32.8
     - 31.2
     - 30.4
   * - tt, 1.25 GHz
     - 47.0
     - 41.0
     - 36.1
     - 32.7
     - 31.3
   * - ss_cold, 1.0 GHz
     - 51.3
     - 41.7
     - 36.5
     - 33.1
     - 31.8
   * - ss_hot, 1.25 GHz
     - 27.1
     - 30.1
     - 35.3
     - 46.2
     - 42.4
   * - ff_hot, 1.0 GHz
     - 36.9
     - 35.3
     - 33.9
     - 32.7
     - 32.1

A side near 7.4 um would hold every nominal edge above 32.8 dBc, but the
worst mismatch sample at ss_hot and 1.25 GHz needs the larger MIM. Sample 2
gave 21.4, 23.3 and 24.3 dBc at 7.4, 8.0 and 8.25 um, so the MIMs stay at
8.25 um, which serves the specification's mismatch row ahead of the nominal
margin. The lo_ref MIM was later halved to 32 x 32 um so that vb_lo settles
within 5 us at ss_cold. That lets a little ripple back onto the quad's twin
gates, and the nominal band edges at the four corners then read 31.6 to
42.2 dBc (tt at 1.0 GHz the lowest, band bench at commit 2b9beef).

The same sample was taken apart by making chosen instances mismatch-free
(mult = 1e12), or by scaling the lower pair's mismatch down as four or two
times its area would (mult = 4 and 2), at ss_hot and 1.25 GHz.

.. list-table::
   :header-rows: 1

   * - Change
     - Suppression
   * - none
     - 24.3 dBc
   * - lower pair mismatch-free
     - 45.7 dBc
   * - lower pair at twice the area
     - 27.1 dBc
   * - lower pair at four times the area
     - 29.8 dBc
   * - quad mismatch-free
     - 24.5 dBc
   * - load resistors mismatch-free
     - 24.3 dBc
   * - bias cell mismatch-free
     - 25.1 dBc
   * - buffer mismatch-free
     - 24.2 dBc
   * - whole core mismatch-free
     - 44.5 dBc

The lower pair's mismatch sets the leak alone, and the leak falls with the
square root of the pair's area. Its static offset is small in this sample
(7.5 uV from the pair's currents with lo held high and the tail near its
running current), and the sample's suppression falls from 31.0 dBc at
1.0 GHz to 24.3 dBc at 1.25 GHz,
so the mismatch acts through the pair's charge at f rather than through a
DC offset. Four times the lower-pair area would bring this sample near
30 dBc. It quadruples the rf port's gate load (about 2.3 pF), so the RC
branch's resistor and the coupling MIM must be redone with it. The
decompositions of entry 15 were taken before this fix, while the drift was
still in the runs.

17. Twice the lower-pair width spreads the neutralisation
---------------------------------------------------------

A lower pair of 480/0.5 um (24 fingers of 20 um) halved the part of the leak
that follows its mismatch, with the rf coupling and the RC branch redone so
that the gates kept their swing, and it raised the 2f output at tt by 12 %
(core redrawn and extracted, other blocks schematic).
It also doubled the drain junction on da and db, so the neutralising MIMs
had twice the charge to cancel, and the balance then moved too far with the
corner and the tone for any one MIM. The best side (9.9 um) left 30.0 dBc
nominal at ss_hot and 1.25 GHz, and the worst of six samples there read
23.6 dBc, against 23.3 dBc for the worst of 80 in the design of attempt 4. The
runs are in ``doc/records/fund_supp_mismatch_5.txt``, and the change was not
kept. The leak over mismatch and the spread of the neutralisation both come
from the quad's source nodes following the single-ended LO, so a further
gain needs an LO drive that leaves da and db still, for example a
differential LO from the splitter.

18. Second harmonic on the splitter's ports
-------------------------------------------

The corner grid missed its 32 dBc bar of nominal suppression at 21 of 37
points (commit 06d09d5). The worst were the cold points with fast nfets (29
to 30 dBc at both edges) and the 1.7 V, 105 C points with slow nfets and low
R and C (28.1 dBc at 1.0 GHz). Note that the kit's sf parameter file lowers
the nfet's threshold by 27 mV and raises its mobility by 5 %, more than its
ff file does, so the sf points carry the grid's fastest nfets.

Every figure in this entry and the next comes from the whole doubler with
the Gilbert core extracted and the other blocks schematic, in one-tone runs
of the band deck whose netlists and edits are named in the records, unless a
grid run is named.

A sweep of the neutralising MIMs on the grid's worst points put the null at
1.0 GHz and at 1.25 GHz far apart (``doc/records/grid_fund_supp_1.txt``), so
part of the leak does not grow with frequency. That part comes from the
ports. The core's gate current is nonlinear, its second harmonic flows into
the splitter's source impedance, and the multiplier mixes the 2f on one port
with the f on the other. At tt and 1.0 GHz the lo port carries 3.0 % of 2f
and the rf port 1.7 %, and at ff, 1.9 V, -40 C with low R and C the lo port
carries 5.0 %. With both ports copied by ideal sources, tt read 40.6 and
37.7 dBc at the band edges instead of 31.6 and 33.0 dBc. Raising vb_lo by 60
to 80 mV or vb_rf by 35 to 40 mV, or adding 5 kohm from the tail to vss,
moved it by less than 0.4 dB, and a lower pair of 0.7 um length by at most
1.2 dB for about 13 % less 2f.

A second part appears where the stack is shortest. At 1.7 V, 105 C with slow
nfets and low R and C, the lower pair sat 14 mV into triode, and with a 1.8
V supply the same point read 35.9 dBc at 1.0 GHz. xrt in the bias went from
20.0 to 18.5 um, which lowers the tail node there by about 30 mV. The tail
then keeps 14 mV and the lower pair 10 mV with their swing. The point then
reads 30.9 and 34.1 dBc instead of 28.1 and 32.1 dBc, and fs at the same
supply, temperature and R and C went from 28.4 to 31.0 dBc at 1.0 GHz. The
worst sample of the CI set (ss_hot sample 2, 1.25 GHz) went from 23.26 to
23.70 dBc. The change is kept.

Two routes at the port harmonic were measured and not kept. A lower port
impedance (50 ohm resistors in the splitter) removes most of it, and a
common-mode conductance at da and db cancels it. The conductance overshoots
at the slow, hot points, where that part is small. The lower port impedance
leaves the spread of the MIMs' null over the corners, a factor of two to
three in area between the slow, hot points and the fast, cold ones. That is
more than the MIM or a junction capacitance spreads, so the balance itself
moves with the transistor corner and temperature, and no element of fixed
size holds every point. Both routes also lower the worst mismatch sample at
ss_hot (``doc/records/grid_fund_supp_2.txt`` and ``grid_fund_supp_3.txt``).

The grid rerun on the shared stack (commit 4506705) still has 21 of 37
points under the bar, with the worst at 28.8 dBc (sf, 1.9 V, 105 C, high R
and C, 1.25 GHz), and every point under 30 dBc is an sf point. The lower
pair's worst margin over the grid is now 10 mV and the worst 2f output 295
mVpp. The points that miss the bar are listed in ``signoff/pending``.

19. The drive ratio trades the mismatch leak against the port harmonic
----------------------------------------------------------------------

At ss_hot and 1.25 GHz the worst sample's leak grows as the rf gate's swing
falls and as the lo gate's swing rises. That points to the LO's feedthrough
of a current imbalance in the lower pair, which the static offset does not
show, because with the LO static the quad splits each pair's current
equally. A larger rf coupling MIM and a smaller lo coupling MIM lift that
sample from 23.70 to 25.33 dBc. The smaller lo MIM also raises the lo gate's
impedance at 2f, so the port harmonic of entry 18 grows, the nominal leak
rises by 1 to 2 dB at the four grid points measured, and tt sample 16 falls
to 24.75 dBc (``doc/records/fund_supp_mismatch_6.txt``). The ratio was left
as it was.

20. The model's 2f read 6.8 dB low from a lag filter
----------------------------------------------------

The first model bench at tt put the model's 2f output at 0.29 Vpp against
0.64 Vpp in transistors. The figures of this entry and of entries 21 to 25
come from the model bench's own decks, with the Gilbert core extracted and
the other blocks schematic, and from the model fitted there. The product's DC at gp,gn with the gates driven
in quadrature is 0.92 of its 2f, and that DC was read as a lag of the rf
path of 67 degrees, modelled as a first-order lowpass. The lowpass kept
only 0.37 of the rf drive. The lag is now taken from the phase of the 2f
against the product of the gate phasors, which reads 33 degrees, and is
formed by a first-order all-pass that keeps the amplitude. The same phase
also gives the product's sign, which had come out inverted and had set
the model's leak terms against each other wrongly.

21. The model bench drove the core with the twin gates on ideal sources
-----------------------------------------------------------------------

With the twin gates held by ideal sources, the core gave 159 mVpp of 2f at
gp,gn for 125 and 100 mV at the gates, while the whole doubler gave 140
mVpp at about the same swings. The splitter's filters hold the twin gates
through 1.2 kohm and a MIM, and they still move by 5 to 6 mV at f, which
costs about 0.9 dB of conversion. The multiplier's deck now keeps the real
splitter on the twin gates, with the pin static through its 50 ohm, and
forces only the driven gates. Forcing them about v(vb_rf) and v(vb_lo)
latched the replicas through the feeds (vb_lo went to -0.71 V at a 20 mV
shift), so the driven gates are forced about the bias that the whole
doubler's operating point gives them.

22. A gate shift through the feeds is not the shift between the gates
---------------------------------------------------------------------

The port offsets come from four operating points with both driven gates
shifted by 20 mV. The feeds carry the shift into vb_rf and vb_lo, which the
twin gates follow, so the rf pair saw -1.7 mV and the quad -0.6 mV for a
+20 mV shift at the source. Read as applied, the shifts put a nominal quad
offset of -0.57 mV into the model, which leaked more than every other term.
The bench now reads the shift between the two gates of each pair back from
the operating point. The nominal offsets are then under 3 uV.

23. The model transient needs a 1 ps step
-----------------------------------------

The model's buffer is a chain of six first-order sections with time
constants down to 38 ps. At the transistor benches' 4 ps step the model's
output at 2.25 GHz read 0.8 dB low against a 1 ps step, and 0.5 ps read
the same as 1 ps. The model runs at 1 ps. It costs under a second a tone.

24. The buffer compresses at ss_cold
------------------------------------

After entries 20 to 22 the model still read 0.92 dB high at ss_cold, where
the output is largest. The buffer's small-signal gain at 2.25 GHz is 5.36
there, but with 80 mV of differential drive it gives 4.89, and in the whole
doubler it gives 4.91. The model now limits the buffer's output with a tanh
whose swing is fitted from one transient of the buffer alone at that drive.
The five locked corners then read 0.08 to 0.40 dB apart.

25. The CR branch fit failed when the series capacitor was tiny
---------------------------------------------------------------

The planted fault enters the CR series capacitor as 1.34 fF. The first fit
took the CR branch from the transfer to nb alone, which then no longer has
the form of a CR section because the lo gate's coupling from da carries
more than the capacitor, and the fit stopped on a negative time constant.
The fit now takes the series capacitor from the pin current, and R_cr and
the shunt capacitance from the current that the capacitor feeds into nb,
each held non-negative. The gates' second harmonic is injected into na and
nb as a nonlinear charge, whose incremental capacitance is negative over
half the cycle and outweighed the nearly empty branch, so the transient
stopped. Each gate's swing in that charge is now limited where its
incremental capacitance or conductance would reach a quarter of the
branch's own. At the design's own sizes the limit lies over 0.5 V, four
times the gates' swing, and moves the port harmonic by about 1 %. The fault
then reads 42 mVpp at tt.

26. The model's nominal leak follows the port harmonic through the lag
-----------------------------------------------------------------------

The model's 2f output agrees with the transistors within 0.4 dB at every
locked corner, but its nominal fundamental suppression agrees less well.
Taken apart at tt (model bench, Gilbert core extracted), the leak at gp,gn
is 0.013 of the lo swing at +57 degrees with ideal gate drive, and 0.024
at -20 degrees in the whole doubler, so the ports' second harmonic sets
most of it. A version of the model that formed the port harmonic on a copy
of the branches and added it after the rf path's lag gave 0.046 at 159
degrees (26 dBc against 32 dBc), although the harmonic itself was within
about 20 % of the transistors'. The lag belongs to the lower pair, so it
acts on the harmonic as well. With the gate current injected into na and
nb, ahead of the lag, the model gives 0.015 at -17 degrees, 36 dBc at
1.125 GHz. The port harmonic is then 1.2 % on rf and 2.2 % on lo against
1.5 and 2.8 % in the transistors, which accounts for most of the 3.7 dB
that the model reads optimistic there. The spread over the corners is in
``doc/model.rst``, and the model's suppression is used as a guide to the
spread over mismatch, not in place of the transistor runs.

27. A balun of one pair driven on one gate leaves 2f between its outputs
-------------------------------------------------------------------------

The first balun was one resistor-loaded pair with the pin on one gate. Its
tail node followed the driven gate at f, so the tail's current moved at f
and multiplied the steering into a differential 2f, and the pair's common
mode at its outputs was 16 % of the differential swing. Driving the
splitter and core from ideal differential sources through 300 ohm showed
which of the two matters (own probe decks, schematic, tt, 1.125 GHz): 4 %
of common mode at f at the gates left 58 dBc of suppression, while 3 % of
differential 2f left 31 to 34 dBc, because the core mixes the 2f with f
back into f. A second, limiting stage was added, AC-coupled from the
first so that the first stage's rectified DC cannot move its crossings.

28. The first balun stage's shared tail and bandwidth set the leak at ss
------------------------------------------------------------------------

With the second stage in place the whole doubler gave 55 dBc at tt but 30
to 33 dBc nominal at ss_hot, ss_cold and ss_hot_lowrc at 1.25 GHz, and 26
to 29 dBc for mismatch samples at ss_hot (own probe decks, schematic). The
balun's output still carried 1.5 to 2.5 % of differential 2f there,
because the second stage did not limit: the first stage's output pole,
set by its 1.6 kohm loads and the second stage's gates, sat near 0.7 GHz
at ss_hot. Splitting the first stage's tail with 200 ohm between the
sources removed the tail-times-steering product, and a 1.2 mA first stage
with 1 kohm loads drives the second into limiting at every corner. The
nominal suppression at ss_hot_lowrc rose from 30 to 39 dBc and at ss_hot
from 35 to 44 dBc at 1.25 GHz (own probe decks, schematic). The current
came from the buffer (1.7 to 1.3 mA) and the core (1.6 to 0.9 mA), whose
2f at gp,gn is two to four times the single-ended design's.

29. The interstage coupling settled too slowly for the band bench
-----------------------------------------------------------------

With 1.25 pF and 2.1 kohm between the balun's stages, the first stage's
DC step at the clock's start decayed with about 7 ns at ss_hot, and the
rf gates, whose coupling is a high-pass of about 5 ns, followed its
decay. A mismatch sample then read 27.2 dBc after the bench's 30 ns of
settling and 30.3 dBc after 80 ns (own probe decks, schematic, ss_hot,
1.25 GHz, seed 2). A 0.45 pF coupling settles in about 1.5 ns and gave
28.9 dBc at 30 ns for the same sample.

30. The rf gate's feed made the RC branch lead by 12 degrees
------------------------------------------------------------

The rf gate took its DC through 1 kohm, which shunts the gate's 0.45 pF
and so shortens the RC branch's time constant to that of R_a in parallel
with the feed. The gates were 77.4 degrees apart at tt and 1.125 GHz
(function bench, core extracted) against the 90 that the RC-CR network is
there to give. The feed is now 2 kohm behind a 2 pF coupling, and R_a and
the CR branch's shunt resistor are set for equal time constants with the
feed counted. The gates are 88 to 91 degrees apart over the five corners.

31. The buffer rectified the larger 2f into a running DC
--------------------------------------------------------

With two to four times the 2f at gp,gn the buffer compressed it, and the
2f's own even harmonic made the compression leave a DC at the output: 5.3
mV at tt and up to 7.3 mV over 20 samples against 3 mV (band bench at tt,
core extracted). The DC did not follow the DC at gp,gn, which moved from
55 to 246 mV as the gates' phase was swept from 74.5 to 97.8 degrees
while the output's stayed between 4.5 and 6.2 mV (own probe decks,
schematic). More degeneration at 2f cured it, but first cost the buffer's
DC gain from bp,bn (0.61 to 0.81 over the corners, trim bench), which the
held trim code needs near 1. The degeneration resistors were brought back
for a DC gain of 0.83 to 1.09 with the small bypass capacitors kept, so the
degeneration at 2f stays, and the core's current went from 0.9 to 0.7 mA to
take the rest of the 2f at gp,gn away. The worst running DC over 20 samples
at ss_cold then fell from 4.6 to 1.9 mV (band bench, core extracted).

32. The core's loads set a pole under 2f
----------------------------------------

The core's 5.73 um wide loads, 69 um long for 1 kohm, put about four times
the capacitance of 2.85 um units on gp and gn through the poly's own
capacitance to the substrate, which the kit models. The pole at gp,gn then
sat near 1 GHz, and the 2f at 2.5 GHz fell with it: 0.217 Vpp at ss_hot and
1.25 GHz against 0.301 Vpp with 2.85 um units (own probe decks, schematic).
The loads are now 2.85 um wide. Their mismatch does not reach the output's
offset, because the buffer is AC-coupled, and the layout shrank from 73 by
121 um to 44 by 92 um.

33. Mismatch decomposition of the differential design
------------------------------------------------------

A mismatch sample at ss_hot and 1.25 GHz was taken apart by giving chosen
instances a mult of 1e12, which the kit's mismatch expressions turn into no
mismatch without changing the device. Seed 6 was the worst of 20 in an own
probe deck with the schematic core (33.4 dBc, nominal 43.9 dBc), at the
circuits of commit 0364b7c. The suppression with each group made
mismatch-free is given below.

.. list-table::
   :header-rows: 1

   * - Group without mismatch
     - Suppression (dBc)
   * - none
     - 33.4
   * - lower pair
     - 36.6
   * - quad
     - 35.8
   * - bias block
     - 35.4
   * - balun transistors
     - 33.8
   * - balun and splitter resistors and MIMs
     - 33.4
   * - core tail
     - 33.3
   * - core loads
     - 33.3
   * - buffer
     - 33.4

The lower pair's and the quad's offsets and the bias block's mismatch, which
moves every current and so the swings, share the leak. The balun's own
offset adds little, and the passives, the core's loads and the buffer add
nothing that this sample shows.

34. The model fault stopped the model bench instead of failing its row
-----------------------------------------------------------------------

With the CR branches' series capacitors entered in fF the lo gates keep
almost none of the clock, and the model bench, which drove the core at the
gate swings of the balun-under-load run, could no longer fit the
multiplier's conversion (its drive points missed by 2.09 dB). The bench
stopped, model_band got no value, and signoff did not count the planted
fault as caught (first CI run at commit 49a7e47). A port whose swing is
under 50 mV is now characterised at 50 mV, and the model then applies the
collapsed swing: a patched copy gives 1.3 mVpp of model 2f at tt, and the
unpatched model still agrees with the transistors within 0.09 dB
(``signoff sim signoff/nonda.toml model --corner tt`` at commit 4f45466).

35. The lower pair left saturation at 1.7 V, 105 C with low resistors
---------------------------------------------------------------------

The first corner grid run of the differential design (``make corners``
started at commit b23f201, record committed at cf5522b) gave the lower pair a
saturation margin of -22 mV at ss, 1.7 V, 105 C with low resistors and
-4.7 mV at fs at the same point, while the tail kept 90 mV and the quad
82 mV there. The stack had been split for the single-ended drive, and
vb_lo was later lowered (f163841) for the quad's margin by more than the
quad needed. The larger differential gate swing then took the lower pair's
share. At that point vb_lo sits about 50 mV under vdd and rises little
further, so most of the lower pair's margin had to come from the tail.
xrt went from 18.5 to 16.9 um (vb_rf 33 mV lower at typical) and xrtp from
62 to 75.25 um (vb_lo 148 mV higher at typical and 32 mV higher at that
point). The tail, lower pair and quad then keep 52, 20 and 68 mV there,
and 55, 115 and 157 mV at ff_hot and 1.7 V (``signoff sim`` of the function
bench on the circuits of commit 697628f, core extracted, other blocks
schematic). fund_supp_mismatch at ss_hot and ss_hot_lowrc over 20 seeds
each read 30.49 dBc worst against 30.55 dBc before (``make test`` at commit
0364b7c), and the power at tt 11.42 mW, from band runs on the same
circuits; the CI run at commit 4e8bae6 gave the same figures.

A first attempt raised vb_in by about 70 mV (xrin from 39 to 47 um) as
well, to keep the balun's limiting stage's tail out of triode (entry 37).
It did so at ss, 1.7 V, 105 C, low resistors (margin -76 to -16 mV), but
the limiting pair's drains then ran short of headroom there: the balun's
differential 2f went from 0.61 to 1.12 % of its swing, the suppression at
1.25 GHz from 39.2 to 35.0 dBc, and the power at tt rose by 0.24 mW. That
part was not kept.

36. The balun's swing falls with high resistors
-----------------------------------------------

The 2f output missed 250 mVpp at one grid point, ff, 1.7 V, 105 C with
high resistors and capacitors, where it reads 243 mVpp at 1.25 GHz (grid
run of entry 35, and 242.7 mVpp in the grid run started at commit 697628f
after its fix). The gate swings at the rf and lo gates fall under the
own 180 mV bar at seven grid points, all at 105 C and six of them with
high resistors, down to 147 mV (148.2 mV after the fix) at the same point. The core's conversion
holds there (gp,gn 2f over the product of the gate swings within 3 % of
tt), so the loss is in the drive. The balun's limiting stage carries
2.00 mA there against 2.76 mA at tt (own operating-point deck on the grid
run's netlists), because its tail is V/R and R is at its high corner. The
V/R tail holds the swing only where the stage's own loads set it, but
the splitter's input impedance, about 200 ohm and partly capacitive, sets
most of it, so the swing falls with the current: 420 against 577 mV at
the balun's outputs and 147 against 229 mV at the rf gates at 1.25 GHz.
The RC branch adds its own loss at that point, because its time constant
is high there. The raised vb_in of entry 35 gave 250.1 mVpp at the point
but was dropped for the reasons given there. More stage-2 current would
cost about 0.5 mW for 10 %, over the 11.5 mW that the power budget keeps
at typical, and a tail reference that holds the current against the
splitter's impedance is a change to the bias scheme that has not been
reviewed. The point stays in ``signoff/pending``.

37. The balun's limiting-stage tail dips under Vdsat at 105 C
-------------------------------------------------------------

The function bench prints the minimum of the limiting stage's source node
less the Vdsat of the vbt diode. It is negative at the locked corners
ss_hot (-50 mV) and ss_hot_lowrc (-76 mV) in the CI run at commit 4e8bae6,
and at 14 of the 37 grid points, every one at 105 C, worst at ss, 1.7 V,
low resistors (both grid runs of entry 35, -76 mV there in each; core
extracted, other blocks schematic). vb_in sets the stage's sources from a copy of the first stage's
device at 3.75 uA/um, while the limiting pair runs near 17 uA/um at its
crossing, so their Vgs part at high temperature. The tail's current then
dips at each crossing, and the balun's differential 2f at 1.25 GHz grows
from 0.23 % of its swing at tt to 0.62 % at that point (grid run started
at commit 697628f), over the 0.3 % that review finding E1 set as a budget.
The suppression at that point is still 38.9 dBc nominal, the lowest of the
grid. Raising vb_in moves the
margin from the tail to the pair's drains (entry 35), so the figure is
printed and has no row. A vb_in replica at the limiting pair's own current
density would track it, and has not been tried.

38. The running output's duty cycle is 1 to 3 % off
---------------------------------------------------

The datasheet's band-edge tables show a duty error of outp - outn of +0.9
to +3.0 % at the locked corners and up to +3.2 % at the cold grid points,
with no limit in the specification. In the grid run's band record at tt
and 1.0 GHz (started at commit 697628f), the output carries a differential
4f at 10.2 % of its 2f, phased 139 degrees from twice the 2f's phase, and
gp,gn carry it at 14 % with a duty error of +4.4 % against +2.8 % at the
output (own harmonic read of the run's waveform). The multiplier makes it:
with 180 to 260 mV at both ports, the product of the two compressed pairs
holds a fourth harmonic of the clock beside the second. A 4f of relative
amplitude a moves the rising and the falling crossing of the 2f apart or
together, each by up to a / (2 pi) of its period, so the duty error is up
to a / pi, 3.2 % for a = 10 %. The measured phase gives 2.8 %. The larger
gate swings that the mismatch suppression needed raised it, and the
coldest corners, with the largest swings, have the most. It is printed in
the datasheet and has no row.

39. The band bench read the suppression 30 ns after the clock started
---------------------------------------------------------------------

Each tone of the band bench ran alone and was read after 30 ns. At ss_hot
that is about three time constants of the rf gates' coupling, so the
figures still held part of the start. The balun's running differential DC
(-6.5 mV at inp - inn in ss_hot sample 6) reaches the rf gates through the
2 pF coupling MIMs, and their DC settles through the feed and the series
resistor with about 9 ns at ss_hot, where every resistor is high. Until it
has settled it acts as an offset of the lower pair and leaks fundamental.
Against tones settled 100 ns (own probe decks on the netlists of the band
runs at commit ac19906, core extracted, 4 ps step), the bench read ss_hot
sample 6 at 32.2 dBc where the settled tone gives 29.5 dBc at 1.25 GHz,
and nominal ss_hot at 39.1 against 37.7 dBc. Over the five corners and 13
samples (ss_hot 1, 6, 9, 17, 19 and 20, ss_cold 2, 5, 16 and 18,
ss_hot_lowrc 5, ff_hot 3 and tt 7) the leak was off by up to 0.87 % of the
2f, the running DC by up to 0.17 mV and the 2f output by up to 0.11 %.

The bench now runs the three tones in one transient. The first settles
45 ns, and the clock then steps to the next tone with its phase
continuous, which moves the coupled DCs much less than a start does, so
each later tone settles 20 ns. The step is 6 ps, which reads the 2f output
0.38 % under a 1 ps step at tt against 0.32 % at 4 ps, and every deck with
a long transient uses the KLU solver, which gives the same figures. The
function bench and the model bench's whole-doubler run settle 45 ns at
6 ps, as the band's first tone does. Against the same settled tones, the
band runs of CI at commit 134b040 read the leak within 0.12 % of the 2f,
the running DC within 0.10 mV and the 2f output within 0.25 %, and a run
takes 17,800 time points instead of 27,900. In CI the worst suppression
over the 100 samples fell from 30.5 dBc (ss_hot sample 19) to 29.4 dBc
(ss_hot sample 6), which still holds the 28 dBc aimed at for every locked
corner, and the worst nominal suppression from 38.9 dBc at ss_hot_lowrc to
37.7 dBc at ss_hot (CI runs at commits ac19906 and 134b040, core
extracted).

40. The held trim code left up to 9.4 mV at ss_hot_lowrc
--------------------------------------------------------

With the code chosen at typical and held, the trim bench left more than
6 mV at ss_hot_lowrc in about one sample in 150: 5 of 700 samples with the
core extracted, worst 8.58 mV in sample 558 (``signoff sim
signoff/nonda.toml trim --corner ss_hot_lowrc --samples 700`` at commit
6f98354), and on the schematic 9.40 mV in seed 446, whose held code is 15. The
other four locked corners kept under 4 mV, and the 20 samples of the locked
rows drew no such sample.

The untrimmed offset is the buffer's own, since the coupling blocks the
multiplier's. It was split over device groups by giving every other device
a mult of 1e12, which removes its mismatch draw and nothing else (own probe
decks on the trim bench's deck, schematic, seeds 1 to 40). At typical the
output offset had a sigma of 4.2 mV from stage 2's split tails, 3.5 mV from
stage 1's pair, 2.2 mV from stage 2's pair, 2.1 mV from stage 1's tails and
1.2 mV from each stage's loads. Between typical and ss_hot_lowrc the trim
step grew 1.21 times, as the buffer's DC gain from bp,bn did, and the
pairs' offsets 1.22 and 1.13 times. Stage 2's tail mismatch reaches the
output through its loads alone and came to 0.86 times its typical value,
while the loads' offsets follow the tail current times the resistance and
rose 1.44 to 1.64 times. A
sample whose offset is mostly tail mismatch and needs several codes is
therefore over-corrected there. Even at 2.1 V the step grew 1.20 times and
the tails' share 0.99 times, so headroom is not the whole cause.

The rms of the held offset less the typical residual scaled by the step,
at ss_hot_lowrc over seeds 1 to 100 (own probe decks, schematic), was
1.54 mV as built. The attempts below were measured the same way.

- The DAC steering into stage 2's source nodes, so that its step follows
  the tails' path, gave 1.20 mV, because the pairs' offsets then no longer
  follow it.
- The buffer's tails fed from a V/R current through a diode of their own
  at L = 1 gave 0.54 mV, but the 2f output at ff, 105 C with high R and C fell
  from 276 to 253 mVpp at 1.9 V and from 242 to 223 mVpp at 1.7 V, where the
  grid is weakest, because the V/R current falls at high R.
- Wide tails at L = 1 and a quarter of the unit's current density, fed
  from a constant-gm diode of their own, gave 0.69 mV, but the extra
  capacitance at the
  source nodes lowered the rejection of the common-mode 2f, and imbalance
  and phase at ss_cold rose from 0.40 to 0.82 dB and from 1.4 to 4.4
  degrees.

The fix keeps the tails on vbn and makes them twice the unit's length, at
widths that carry the same currents at typical (18.6 and 22 um). That
halves the tails' current mismatch, and the rms above fell to 0.74 mV. The
DAC's unit went from 6 to 7.5 um long, so the step at typical is 2.9
instead of 3.6 mV and the residual that the held code scales is smaller,
while 7.5 steps still reach the largest untrimmed offset of the 700 samples
at ss_hot_lowrc (22.1 against 25.2 mV, core extracted). Over seeds 1 to 700
on the schematic (own probe decks) the held offset is at most 4.15 mV at
ss_hot_lowrc, 2.67 mV at ss_cold, ss_hot and ff_hot and 1.54 mV at
typical. With the core
extracted the own row offset_held_700 reads at most 4.85 mV (sample 319) in
``make test`` on the circuits of commit 4be25a8, and ``make corners`` at that
commit holds the same 700 samples to 2.64 mV at ss_cold, ss_hot and ff_hot.
The price, in the same runs, is a little balance from the larger tails'
capacitance (imbalance 0.45 against 0.40 dB and phase 1.97 against 1.44
degrees at ss_cold nominal), 1 % of 2f output at ff_hot, 242.3 to 239.4 mVpp
at the grid's weakest point, the running output DC at ss, 1.9 V, 105 C with
low R and C up from 2.83 to 2.96 mV, and 0.07 instead of 0.10 V over Vdsat
for stage 2's tails at ss_hot_lowrc.
