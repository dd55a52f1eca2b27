* =============================================================================
* balun.spice  Two-stage active balun, single-ended clock in
* =============================================================================

.subckt balun in inp inn vb_in vbt vdd vss

* -----------------------------------------------------------------------------
* Input coupling
* -----------------------------------------------------------------------------

* 1.25 pF against about 0.1 pF of gate keeps 90 percent of the pin. The twin
* gate gets the same MIM to vss and the same feed, so both gates settle
* together when the clock starts; 1.2 kohm keeps that under 2 ns.
xcin  in  g1  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg   g2  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrg1  vb_in g1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrg2  vb_in g2 vss sky130_fd_pr__res_high_po w=1.41 l=4

* -----------------------------------------------------------------------------
* Stage 1, single-ended drive
* -----------------------------------------------------------------------------

* 25 um2 a device keeps the pair's offset near 1.2 mV, because once the
* stages limit it moves the edges and leaks as fundamental
xm1   m_n g1 s1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.5
xm2   m_p g2 s1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.5

* 30 tail units, 0.75 mA
xm3   s1 vbt vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3
+ ad=5.8 as=5.8 pd=41.2 ps=41.2

* 2 kohm loads under a shared 300 ohm, so the stage's common mode drops
* without more load on its output pole
xrc   vdd top vss sky130_fd_pr__res_high_po w=5.73 l=4
xr1   top m_p vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr2   top m_n vss sky130_fd_pr__res_high_po w=2.85 l=16.3

* -----------------------------------------------------------------------------
* Interstage coupling
* -----------------------------------------------------------------------------

* Stage 1 rectifies: its tail moves at f with the driven gate, and the
* product leaves a DC step between m_p and m_n. Coupled through, that step
* would move stage 2's crossings and give 2f at its output, which the core
* turns into fundamental.
xcc1  m_p h_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcc2  m_n h_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrh1  vb_in h_p vss sky130_fd_pr__res_high_po w=1.41 l=8
xrh2  vb_in h_n vss sky130_fd_pr__res_high_po w=1.41 l=8

* -----------------------------------------------------------------------------
* Stage 2, limiting
* -----------------------------------------------------------------------------

* short devices for speed; 1.2 mA switches fully with about 0.2 V at the gates
xm4   inn h_p s2 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144.1
xm5   inp h_n s2 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144.1

* 96 tail units, 2.4 mA; the splitter's input impedance of about 200 ohm
* sets the swing, not the loads
xm6   s2 vbt vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=12
+ ad=13.9 as=16.2 pd=99.5 ps=116

* 600 ohm a side as two 1.2 kohm units; I R holds over corners, because the
* tail is V/R
xr3   vdd inp vss sky130_fd_pr__res_high_po w=5.73 l=19.9
xr4   vdd inp vss sky130_fd_pr__res_high_po w=5.73 l=19.9
xr5   vdd inn vss sky130_fd_pr__res_high_po w=5.73 l=19.9
xr6   vdd inn vss sky130_fd_pr__res_high_po w=5.73 l=19.9

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

cw1   in   vss 10f
cw2   g1   vss 5f
cw3   g2   vss 5f
cw4   s1   vss 5f
cw5   m_p  vss 5f
cw6   m_n  vss 5f
cw7   h_p  vss 5f
cw8   h_n  vss 5f
cw9   s2   vss 5f
cw10  inp  vss 20f
cw11  inn  vss 20f
.ends balun
