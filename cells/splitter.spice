* =============================================================================
* splitter.spice  RC-CR quadrature splitter with gate coupling
* =============================================================================

.subckt splitter in rf lo rf_ref lo_ref vb_rf vb_lo vss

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
* nonlinear, and relaxes through this feed. 1.2 kohm against about 6 pF
* settles it in 7 ns and costs about 0.25 dB of gate swing.
xr9  vb_rf rf vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xr10 vb_lo lo vss sky130_fd_pr__res_high_po w=1.41 l=4.2

* -----------------------------------------------------------------------------
* Reference gate filters
* -----------------------------------------------------------------------------

* The twin gates of the lower pair and the quad take their bias through the
* same resistor and capacitance as the driven gates, so a drift of vb_rf or
* vb_lo reaches both gates of a pair together instead of as an offset that
* lags by the feed's time constant. The MIMs also hold the twin gates at AC
* ground against the tail's swing, which vb_rf alone did not.
xr11 vb_rf rf_ref vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xr12 vb_lo lo_ref vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xc5  rf_ref vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* Half the lo coupling MIM, because vb_lo's weak-inversion mirror charges
* every farad on it at start-up. The lags then differ by about 3 ns, which
* leaves well under 0.1 mV of quad offset from vb_lo's drift.
xc6  lo_ref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* -----------------------------------------------------------------------------
* Wire and bottom-plate loads
* -----------------------------------------------------------------------------

cw1  na vss 15f
cw2  nb vss 15f
cw3  rf vss 5f
cw4  lo vss 5f
cw5  in vss 10f
cw6  rf_ref vss 5f
cw7  lo_ref vss 5f
.ends splitter
