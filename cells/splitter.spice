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

* 1.14 pF plus the coupled rf gate gives 1.66 pF, tau = 142 ps
xc1  na vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* -----------------------------------------------------------------------------
* CR branch, leads by 45 degrees at 1.12 GHz
* -----------------------------------------------------------------------------

* series C plus the coupled lo gates and neutralising MIMs to vss matches
* the RC branch's tau
xc2  in nb sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7

* shunt R returns to vss, never to a bias node
xr5  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr6  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr7  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73
xr8  nb vss vss sky130_fd_pr__res_high_po w=5.73 l=4.73

* -----------------------------------------------------------------------------
* Gate coupling and bias feeds
* -----------------------------------------------------------------------------

* about ten times each port's load (0.58 pF rf, 0.34 pF lo), so the gates
* keep about 90 percent of their nodes
xc3  na rf sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xc4  nb lo sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* The gate's DC steps when the clock starts, because its capacitance is
* nonlinear, and relaxes through this feed. 5 kohm keeps that time constant
* near 30 ns with the larger coupling MIMs, and against 6 pF it costs 0.3
* degrees at 1.1 GHz.
xr9  vb_rf rf vss sky130_fd_pr__res_high_po w=0.69 l=9.3
xr10 vb_lo lo vss sky130_fd_pr__res_high_po w=0.69 l=9.3

* -----------------------------------------------------------------------------
* Wire and bottom-plate loads
* -----------------------------------------------------------------------------

cw1  na vss 15f
cw2  nb vss 15f
cw3  rf vss 5f
cw4  lo vss 5f
cw5  in vss 10f
.ends splitter
