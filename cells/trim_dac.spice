* =============================================================================
* trim_dac.spice  Bipolar 4-bit offset trim current DAC
* =============================================================================

.subckt trim_dac gp gn trim3 trim2 trim1 trim0 vbu vdd vss

* -----------------------------------------------------------------------------
* Unit current cells
* -----------------------------------------------------------------------------

* Each unit is its own instance so that it draws its own mismatch. The unit
* is the W=1 L=4 device that sets vbu, 1.9 times as long, for 0.53 uA. Its
* current through the 2.8 kohm bias resistors after the input coupling gives
* 2.9 mV per step at the doubler output at typical. The step is kept this
* small because the residual left at typical grows with the buffer's DC gain
* where the code is held, and 7.5 steps still reach the largest untrimmed
* offsets.

* bit 0, 1 unit
xu0      tail0  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 1, 2 units
xu1_1    tail1  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu1_2    tail1  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 2, 4 units
xu2_1    tail2  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu2_2    tail2  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu2_3    tail2  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu2_4    tail2  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 3, 8 units
xu3_1    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu3_2    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu3_3    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu3_4    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu3_5    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu3_6    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu3_7    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xu3_8    tail3  vbu  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=7.5   ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------

* A set bit sends its current to gp. Minimum length keeps the drain load on
* gp,gn near 1 fF per switch.
xs0p     gp     trim0    tail0  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs0n     gn     trim0_b  tail0  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs1p     gp     trim1    tail1  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs1n     gn     trim1_b  tail1  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs2p     gp     trim2    tail2  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs2n     gn     trim2_b  tail2  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs3p     gp     trim3    tail3  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xs3n     gn     trim3_b  tail3  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Complement inverters
* -----------------------------------------------------------------------------

* Minimum size, since the inputs are static and drive two gates.
xi0p     trim0_b  trim0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xi0n     trim0_b  trim0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xi1p     trim1_b  trim1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xi1n     trim1_b  trim1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xi2p     trim2_b  trim2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xi2n     trim2_b  trim2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xi3p     trim3_b  trim3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xi3n     trim3_b  trim3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

cgp      gp       vss  2f
cgn      gn       vss  2f
cvbu     vbu      vss  6f
ct0      tail0    vss  0.5f
ct1      tail1    vss  0.5f
ct2      tail2    vss  1f
ct3      tail3    vss  2f
cb0      trim0_b  vss  0.5f
cb1      trim1_b  vss  0.5f
cb2      trim2_b  vss  0.5f
cb3      trim3_b  vss  0.5f

.ends trim_dac
