* =============================================================================
* buffer.spice  Two-stage source-coupled output buffer
* =============================================================================

.subckt buffer gp gn bp bn outp outn vbn vdd vss

* -----------------------------------------------------------------------------
* Input coupling
* -----------------------------------------------------------------------------

* The multiplier's DC, static and signal-dependent alike, stops here. The trim
* DAC steers into bp,bn, so its current through the bias resistors sets the
* step. The running DC at gp,gn steps by up to 65 mV when the clock starts,
* so 2.8 kohm and 1 pF keep the time constant under 4 ns at ss_hot, and 30 ns
* of settling leaves under 0.1 mV of it.
xcc1 bp gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 bn gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb1 vbcm bp vss sky130_fd_pr__res_high_po w=1.41 l=10.8
xrb2 vbcm bn vss sky130_fd_pr__res_high_po w=1.41 l=10.8

* vbcm sits at nine tenths of vdd less the DAC's 8 uA through 4.7 kohm, 1.48 V
* at 1.7 V, so that stage 1's tails keep 0.13 V over their 0.44 V Vdsat at ss,
* 1.7 V, 105 C with low resistors. A divider holds that share at every corner,
* where a tail unit through a resistor dropped most at ss hot with low
* resistors, just where the tails need the room. 33 uA at 1.8 V.
xrct vdd vbcm vss sky130_fd_pr__res_high_po w=0.69 l=15.9
xrcb vbcm vss vss sky130_fd_pr__res_high_po w=0.69 l=168.1
xccm vbcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* -----------------------------------------------------------------------------
* Stage 1, degenerated
* -----------------------------------------------------------------------------

* gm near 4.2 mS at 0.3 mA, L at minimum for speed; the width of the old
* 0.64 mA pair keeps the load on gp,gn and a Vgs low enough for the tails
xm1  d1n bp s1p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7
xm2  d1p bn s1n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7

* 1 kohm between the sources for a DC gain that keeps the held trim code
* valid; it carries no bias current, so it costs no headroom. The bypass is
* small, because a stage that compresses the 2f at gp,gn turns the 2f's own
* even harmonic into a running DC.
xr1  s1p s1n vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* 0.13 pF bypass, zero near 1.2 GHz
xc1  s1p s1n sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2

* Split tails at twice the bias unit's length. Their current mismatch reaches
* the output through the loads alone, not through the DC gain that scales the
* trim step, so the held code cannot follow it over corners, and L = 1 halves
* it. 18.6 um carries the 0.30 mA of six units at typical.
xm3a s1p vbn vss vss sky130_fd_pr__nfet_01v8 w=18.6 l=1 nf=4
+ ad=2.70 as=4.05 pd=19.8 ps=29.6
xm3b s1n vbn vss vss sky130_fd_pr__nfet_01v8 w=18.6 l=1 nf=4
+ ad=2.70 as=4.05 pd=19.8 ps=29.6

* 730 ohm loads, 0.22 V drop at typical, so stage 2's tails keep 0.07 V over
* their Vdsat at ss, 1.7 V, 105 C with low resistors
xr5  vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=11.5
xr6  vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=11.5
xr7  vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=11.5
xr8  vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=11.5

* -----------------------------------------------------------------------------
* Stage 2, degenerated
* -----------------------------------------------------------------------------

* W=40 for a lower Vgs, which lifts s2p,s2n
xm4  outn d1p s2p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.2 ps=61.7
xm5  outp d1n s2n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.2 ps=61.7

* 1.85 kohm, for the same reasons as stage 1's; the buffer's DC gain from
* bp,bn is 0.81 to 1.06 over the five corners
xr9  s2p s2n vss sky130_fd_pr__res_high_po w=2.85 l=14.96

* 0.13 pF bypass
xc2  s2p s2n sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* split tails as stage 1's, 0.36 mA at typical
xm6a s2p vbn vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=4
+ ad=3.19 as=4.79 pd=23.2 ps=34.7
xm6b s2n vbn vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=4
+ ad=3.19 as=4.79 pd=23.2 ps=34.7

* 1.53 kohm loads put the output common mode near 1.3 V
xr13 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=25.6
xr14 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=25.6
xr15 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=25.6
xr16 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=25.6

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

cw9  bp   vss 6f
cw10 bn   vss 6f
cw11 gp   vss 15f
cw12 gn   vss 15f
cw13 vbcm vss 5f
cw1  d1p  vss 8f
cw2  d1n  vss 8f
cw3  outp vss 15f
cw4  outn vss 15f
cw5  s1p  vss 4f
cw6  s1n  vss 4f
cw7  s2p  vss 4f
cw8  s2n  vss 4f
.ends buffer
