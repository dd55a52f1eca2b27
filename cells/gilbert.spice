* =============================================================================
* gilbert.spice  Quadrature-fed CMOS Gilbert cell doubler core
* =============================================================================

.subckt gilbert rf lo vb_rf vb_lo gp gn vbn vdd vss

* -----------------------------------------------------------------------------
* Tail
* -----------------------------------------------------------------------------

* 32 bias units, 1.6 mA
xm0  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8
+ ad=9.28 as=11.6 pd=66.3 ps=82.9

* -----------------------------------------------------------------------------
* Lower pair
* -----------------------------------------------------------------------------

* 120 um2 each, because the pair's offset sets the fundamental leak over
* mismatch. W/L stays near 460 to keep the overdrive, and so the conversion
* gain, of the 56 um2 pair it replaces.
xm1  da rf    tail vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24
+ ad=34.8 as=37.7 pd=247 ps=267
xm2  db vb_rf tail vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24
+ ad=34.8 as=37.7 pd=247 ps=267

* -----------------------------------------------------------------------------
* Quad
* -----------------------------------------------------------------------------

* 28 um2 each; gp takes the lo device of pair a and the twin of pair b
xm3  gp lo    da vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103
xm4  gn vb_lo da vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103
xm5  gn lo    db vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103
xm6  gp vb_lo db vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103

* -----------------------------------------------------------------------------
* Neutralisation
* -----------------------------------------------------------------------------

* da and db follow lo at about half its swing. Each MIM feeds from lo the
* charge that the junctions, gate edges and wiring on its node draw at f, so
* the quad pairs no longer carry it as a current that survives the product.
* 8.25 x 8.25 um comes from sweeps on the extracted core at ss_hot and at
* the 1.0 GHz edge at tt and ff_hot; the balance moves 3 dB a half micron.
xcn_a lo da sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
xcn_b lo db sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* 562 ohm a side as four parallel 2.25 kohm units, so the contact heads'
* mismatch averages down; 0.8 mA gives the 0.45 V drop
xr1  vdd gp vss sky130_fd_pr__res_high_po w=5.73 l=38.4
xr2  vdd gp vss sky130_fd_pr__res_high_po w=5.73 l=38.4
xr3  vdd gp vss sky130_fd_pr__res_high_po w=5.73 l=38.4
xr4  vdd gp vss sky130_fd_pr__res_high_po w=5.73 l=38.4
xr5  vdd gn vss sky130_fd_pr__res_high_po w=5.73 l=38.4
xr6  vdd gn vss sky130_fd_pr__res_high_po w=5.73 l=38.4
xr7  vdd gn vss sky130_fd_pr__res_high_po w=5.73 l=38.4
xr8  vdd gn vss sky130_fd_pr__res_high_po w=5.73 l=38.4
.ends gilbert
