* =============================================================================
* divider_load.spice  CML divider clock input stage, testbench load
* =============================================================================

.subckt divider_load inp inn vdiv vss

* clock pair
xm1  d1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=11.6 ps=11.6
xm2  d2 inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=11.6 ps=11.6

* tail and its mirror, 0.6 mA
xm3  tail bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4
+ ad=1.74 as=1.74 pd=14.9 ps=14.9
xm4  bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1  vdiv bias vss sky130_fd_pr__res_high_po w=0.69 l=39

* latch loads
xr2  vdiv d1 vss sky130_fd_pr__res_high_po w=1.41 l=2.9
xr3  vdiv d2 vss sky130_fd_pr__res_high_po w=1.41 l=2.9

* route from the doubler, equal on both legs
c1   inp vss 25f
c2   inn vss 25f
.ends divider_load
