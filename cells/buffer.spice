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

* vbcm sits 0.3 V under vdd, 0.15 V above the multiplier's output level,
* because the split tails below stage 1 reach triode at ss, 1.7 V, 105 C
* at the lower level. One tail unit sets it through 5 kohm, together with
* the DAC's 10 uA that also returns through it.
xmcm vbcm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcm vdd vbcm vss sky130_fd_pr__res_high_po w=1.41 l=20.4
xccm vbcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* -----------------------------------------------------------------------------
* Stage 1, degenerated
* -----------------------------------------------------------------------------

* gm near 9 mS at 0.6 mA, L at minimum for speed
xm1  d1n bp s1p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7
xm2  d1p bn s1n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7

* 1.06 kohm between the sources holds the DC gain near 1; it carries no
* bias current, so it costs no headroom
xr1  s1p s1n vss sky130_fd_pr__res_high_po w=2.85 l=8.0

* 0.4 pF bypass: zero near 0.37 GHz, so 2f sees about 1.5 dB more gain than
* f at the 1.0 GHz band edge, and about the same at 1.25 GHz
xc1  s1p s1n sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* split tails, 12 bias units a side
xm3a s1p vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7
xm3b s1n vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7

* 680 ohm loads, 0.41 V drop, so stage 2's tails keep their Vdsat at
* ss, 1.7 V, 105 C
xr5  vdd d1p vss sky130_fd_pr__res_high_po w=5.73 l=22.7
xr6  vdd d1p vss sky130_fd_pr__res_high_po w=5.73 l=22.7
xr7  vdd d1n vss sky130_fd_pr__res_high_po w=5.73 l=22.7
xr8  vdd d1n vss sky130_fd_pr__res_high_po w=5.73 l=22.7

* -----------------------------------------------------------------------------
* Stage 2, degenerated
* -----------------------------------------------------------------------------

* W=32 for a lower Vgs, which lifts s2p,s2n
xm4  outn d1p s2p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.2 ps=49.7
xm5  outp d1n s2n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.2 ps=49.7

* 700 ohm for a stage DC gain near 1.1
xr9  s2p s2n vss sky130_fd_pr__res_high_po w=2.85 l=4.9

xc2  s2p s2n sky130_fd_pr__cap_mim_m3_1 w=14 l=14

xm6a s2p vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7
xm6b s2n vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4
+ ad=3.48 as=5.22 pd=25.2 ps=37.7

* 667 ohm loads put the output common mode near 1.4 V
xr13 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=22.3
xr14 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=22.3
xr15 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=22.3
xr16 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=22.3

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
