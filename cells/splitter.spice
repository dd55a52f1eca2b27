* =============================================================================
* splitter.spice  RC-CR quadrature splitter with gate coupling
* =============================================================================

.subckt splitter in rf lo vb_rf vb_lo vss

* -----------------------------------------------------------------------------
* RC branch, lags by 45 degrees at 1.12 GHz
* -----------------------------------------------------------------------------

* 85 ohm as four 340 ohm units; the pin then sees about 85 ohm
xr1  in na vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr2  in na vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr3  in na vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr4  in na vss sky130_fd_pr__res_high_po w=5.73 l=4.73

* 1.42 pF plus the coupled rf gate gives 1.675 pF, tau = 142 ps
xc1  na vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* -----------------------------------------------------------------------------
* CR branch, leads by 45 degrees at 1.12 GHz
* -----------------------------------------------------------------------------

* series C plus the coupled lo gates to vss matches the RC branch's tau
xc2  in nb sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7

* shunt R returns to vss, never to a bias node
xr5  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr6  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr7  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr8  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73

* -----------------------------------------------------------------------------
* Gate coupling and bias feeds
* -----------------------------------------------------------------------------

* 2.7 pF is ten times the 0.27 pF port load, so the gates keep 91 percent
xc3  na rf sky130_fd_pr__cap_mim_m3_1 w=36.6 l=36.6
xc4  nb lo sky130_fd_pr__cap_mim_m3_1 w=36.6 l=36.6

* 10 kohm feeds put the coupling corner near 5 MHz
xr9  vb_rf rf vss sky130_fd_pr__res_high_po w=0.69 l=20
xr10 vb_lo lo vss sky130_fd_pr__res_high_po w=0.69 l=20

* -----------------------------------------------------------------------------
* Wire and bottom-plate loads
* -----------------------------------------------------------------------------

cw1  na vss 15f
cw2  nb vss 15f
cw3  rf vss 5f
cw4  lo vss 5f
cw5  in vss 10f
.ends splitter
