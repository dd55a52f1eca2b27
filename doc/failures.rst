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
falls with it. No fix is in the first cut.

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
