NONDA Gilbert core alone, 2f at gp,gn at 1.125 GHz
* =============================================================================
* gilbert_core.sp  Gilbert core at 1.125 GHz with a splitter-like drive
* =============================================================================

.include ../cells/gilbert.spice

* KLU gives the same figures as the default solver, in less time.
.option klu

.param emf = 0.112

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

* vbn, vb_rf and vb_lo are the bias block's outputs at each corner
vdd    vdd    0 {vdd}
vbn    vbn    0 {vbn}
vbrf   brf    0 {vb_rf}
vblo   blo    0 {vb_lo}

* -----------------------------------------------------------------------------
* Quadrature drive
* -----------------------------------------------------------------------------

* Every gate has its own branch: about 85 ohm into its coupling MIM (5.4 pF
* on rf, 4.1 pF on lo), with the gate fed from its bias through 5 kohm. The
* two polarities of a port are driven in antiphase, and rf lags lo by 90
* degrees. The envelope rises with a 0.5 ns time constant.
brfp   srf_p  0 v =  {emf}*sin(2*pi*1.125e9*time - pi/4)*(1 - exp(-time/0.5n))
brfn   srf_n  0 v = -{emf}*sin(2*pi*1.125e9*time - pi/4)*(1 - exp(-time/0.5n))
blop   slo_p  0 v =  {emf}*sin(2*pi*1.125e9*time + pi/4)*(1 - exp(-time/0.5n))
blon   slo_n  0 v = -{emf}*sin(2*pi*1.125e9*time + pi/4)*(1 - exp(-time/0.5n))

* rf_p
xr1    srf_p  na_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr2    srf_p  na_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr3    srf_p  na_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr4    srf_p  na_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xc1    na_p   rf_p     sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xr5    brf    rf_p   0 sky130_fd_pr__res_high_po w=0.69 l=9.3

* rf_n
xr6    srf_n  na_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr7    srf_n  na_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr8    srf_n  na_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr9    srf_n  na_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xc2    na_n   rf_n     sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xr10   brf    rf_n   0 sky130_fd_pr__res_high_po w=0.69 l=9.3

* lo_p
xr11   slo_p  nb_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr12   slo_p  nb_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr13   slo_p  nb_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr14   slo_p  nb_p   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xc3    nb_p   lo_p     sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xr15   blo    lo_p   0 sky130_fd_pr__res_high_po w=0.69 l=9.3

* lo_n
xr16   slo_n  nb_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr17   slo_n  nb_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr18   slo_n  nb_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xr19   slo_n  nb_n   0 sky130_fd_pr__res_high_po w=5.73 l=4.73
xc4    nb_n   lo_n     sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xr20   blo    lo_n   0 sky130_fd_pr__res_high_po w=0.69 l=9.3

* -----------------------------------------------------------------------------
* Core and buffer-like load
* -----------------------------------------------------------------------------

xdut   rf_p rf_n lo_p lo_n gp gn vbn vdd 0 gilbert
xcp    gp  0     sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn    gn  0     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.save v(gp) v(gn) v(rf_p) v(rf_n) v(lo_p) v(lo_n)

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* Settle 5 ns, then take the 2f component of v(gp) - v(gn) over four input
* periods. The gate bias is still settling then, so the fundamental is not
* read here; the whole-doubler benches measure it.
.control
let fin = 1.125e9
let t_start = 5n
let t_stop = t_start + 4/fin
tran 2p $&t_stop $&t_start
linearize v(gp) v(gn) v(rf_p) v(rf_n) v(lo_p) v(lo_n)
let last = length(time) - 2
let t = time[0,last]
let vd = v(gp)[0,last] - v(gn)[0,last]
let re2 = mean(vd*cos(4*pi*fin*t))
let im2 = mean(vd*sin(4*pi*fin*t))
let a2 = 2*sqrt(re2^2 + im2^2)
let vpp = 2*a2
let vrf = v(rf_p)[0,last] - v(rf_n)[0,last]
let vlo = v(lo_p)[0,last] - v(lo_n)[0,last]
let rf_mv = 2e3*sqrt(mean(vrf*cos(2*pi*fin*t))^2 + mean(vrf*sin(2*pi*fin*t))^2)
let lo_mv = 2e3*sqrt(mean(vlo*cos(2*pi*fin*t))^2 + mean(vlo*sin(2*pi*fin*t))^2)
echo "gp_gn_2f_vpp = $&vpp"
echo "rf_diff_mv = $&rf_mv"
echo "lo_diff_mv = $&lo_mv"
.endc
.end
