* =============================================================================
* gilbert.spice  Quadrature-fed CMOS Gilbert cell doubler core
* =============================================================================

.subckt gilbert rf_p rf_n lo_p lo_n gp gn vbn vdd vss

* -----------------------------------------------------------------------------
* Tail
* -----------------------------------------------------------------------------

* 14 bias units, 0.7 mA. The differential drive gives more 2f at gp,gn
* than the buffer can take without rectifying it into a running DC, and the
* balun takes the current.
xm0  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4
+ ad=4.06 as=6.09 pd=29.2 ps=43.7

* -----------------------------------------------------------------------------
* Lower pair
* -----------------------------------------------------------------------------

* 60 um2 each. The pair's gate load sets the splitter's RC branch and the
* balun current; at the larger differential swing its offset still leaks
* less than the quad's.
xm1  da rf_p tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144.1
xm2  db rf_n tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144.1

* -----------------------------------------------------------------------------
* Quad
* -----------------------------------------------------------------------------

* 28 um2 each; gp takes lo_p of pair a and lo_n of pair b. A smaller quad
* doubles its offset and switches less, so the lo drive is won in the
* splitter instead.
xm3  gp lo_p da vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103
xm4  gn lo_n da vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103
xm5  gn lo_p db vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103
xm6  gp lo_n db vss sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.3 ps=103

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* 700 ohm a side as four parallel 2.8 kohm units, 0.25 V of drop at 0.35 mA.
* Narrow units, because the bodies' capacitance to the substrate set the
* pole at gp,gn below 2f; the buffer's AC coupling keeps their mismatch out
* of the output's offset.
xr1  vdd gp vss sky130_fd_pr__res_high_po w=2.85 l=23.3
xr2  vdd gp vss sky130_fd_pr__res_high_po w=2.85 l=23.3
xr3  vdd gp vss sky130_fd_pr__res_high_po w=2.85 l=23.3
xr4  vdd gp vss sky130_fd_pr__res_high_po w=2.85 l=23.3
xr5  vdd gn vss sky130_fd_pr__res_high_po w=2.85 l=23.3
xr6  vdd gn vss sky130_fd_pr__res_high_po w=2.85 l=23.3
xr7  vdd gn vss sky130_fd_pr__res_high_po w=2.85 l=23.3
xr8  vdd gn vss sky130_fd_pr__res_high_po w=2.85 l=23.3
.ends gilbert
