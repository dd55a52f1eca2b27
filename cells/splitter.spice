* =============================================================================
* splitter.spice  Differential RC-CR quadrature splitter
* =============================================================================

.subckt splitter inp inn rf_p rf_n lo_p lo_n vb_rf vb_lo vss

* -----------------------------------------------------------------------------
* RC branches, rf
* -----------------------------------------------------------------------------

* 590 ohm into the lower pair's gate, in parallel with its 2 kohm feed,
* gives the CR branches' time constant of about 0.17 ns. The quadrature
* needs only the two time constants equal, so the corner sits below the
* band and both ports keep their swing at lower balun current. The corner
* is set so the rf side, which falls at high R and C and 1.25 GHz, and the
* lo side, which falls at low R and C, keep about the same margin.
xra1  inp na_p vss sky130_fd_pr__res_high_po w=5.73 l=9.1
xra2  inn na_n vss sky130_fd_pr__res_high_po w=5.73 l=9.1

* 2 pF, four times the gate. The rf gate takes its DC through 2 kohm, which
* settles the DC step of the clock's start in about 5 ns. The feed shunts
* the gate, so it is part of the rf time constant and the quadrature.
xcm1  na_p rf_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm2  na_n rf_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrf1  vb_rf rf_p vss sky130_fd_pr__res_high_po w=1.41 l=7.4
xrf2  vb_rf rf_n vss sky130_fd_pr__res_high_po w=1.41 l=7.4

* -----------------------------------------------------------------------------
* CR branches, lo
* -----------------------------------------------------------------------------

* The series MIM drives the quad's gates directly and the shunt resistor
* is the gates' bias feed. vb_lo sees only the common mode, because the two
* polarities' currents cancel on it.
xcs1  inp lo_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcs2  inn lo_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb1  vb_lo lo_p vss sky130_fd_pr__res_high_po w=5.73 l=2.42
xrb2  vb_lo lo_n vss sky130_fd_pr__res_high_po w=5.73 l=2.42

* -----------------------------------------------------------------------------
* Wire and bottom-plate loads
* -----------------------------------------------------------------------------

cw1   na_p vss 30f
cw2   na_n vss 30f
cw3   lo_p vss 30f
cw4   lo_n vss 30f
cw5   rf_p vss 5f
cw6   rf_n vss 5f
cw7   inp  vss 10f
cw8   inn  vss 10f
.ends splitter
