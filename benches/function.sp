NONDA function bench, whole doubler at 1.125 GHz
* =============================================================================
* function.sp  Whole doubler at 1.125 GHz, divider load
* =============================================================================

.include ../cells/nonda.spice
.include divider_load.spice

* KLU gives the same figures as the default solver, in less time.
.option klu

.param fin = 1e9
.param emf = 0.3

* -----------------------------------------------------------------------------
* Supplies and trim code 8
* -----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vdiv  vdiv  0 {vdd}
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

* -----------------------------------------------------------------------------
* Clock source, 50 ohm
* -----------------------------------------------------------------------------

* The clock's envelope rises with a 2 ns time constant. Switched on at full
* amplitude it kicks the rf gate's DC, which then settles for tens of ns
* through the 10 kohm feed and reads as fundamental leakage.
vsrc  src tone dc 0 ac 1
bsrc  tone 0 v = {emf}*sin(2*pi*{fin}*time)*(1 - exp(-time/2n))
rsrc  src in 50

xdut  in outp outn trim3 trim2 trim1 trim0 vdd 0 nonda
xload outp outn vdiv 0 divider_load

.save v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
+ v(xdut.xcore.tail) v(xdut.xcore.da) v(xdut.xcore.db) v(xdut.xbal.s2) i(vdd)

.control
set wr_singlescale
set wr_vecnames
set fin = 1.125e9

* operating point and saturation voltages
* The core may be extracted, which renumbers its devices, so each Vdsat is
* read from the bias replica that runs at the same length and current
* density: xmn3 for the tail, xmn4 for the lower pair, xmn5 for the quad,
* and the vbt unit xmn11 for the balun's second tail.
op
let vdsat = @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_tail = $&vdsat
let vdsat = @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_lower = $&vdsat
let vdsat = @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_quad = $&vdsat
let vdsat = @m.xdut.xbias.xmn11.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_balun = $&vdsat
let idd = -i(vdd)*1e3
echo "idd_static_ma = $&idd"

* level the source so the pin sees 400 mVpp
alterparam fin = $fin
reset
ac lin 1 $fin $fin
let emf_level = 0.2/mag(v(in))
alterparam emf = $&emf_level
reset

* settle 45 ns and step 6 ps, as the band bench's first tone does, then
* eight input periods; 20 ps more, because the linearised record can
* otherwise end a rounding step short of the eighth
let t_stop = 45n + 8/$fin + 20p
tran 6p $&t_stop 45n
linearize v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
wrdata tone_0.txt v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
echo "fin_hz $fin" > tone_0.freq

* saturation margins over the run
setplot tran1
let margin = vecmin(v(xdut.xcore.tail)) - $vdsat_tail
echo "margin_tail_v = $&margin"
let vds_lower = vecmin(v(xdut.xcore.da) - v(xdut.xcore.tail))
let vds_other = vecmin(v(xdut.xcore.db) - v(xdut.xcore.tail))
let margin = min(vds_lower, vds_other) - $vdsat_lower
echo "margin_lower_v = $&margin"
let vds_quad = min(vecmin(v(xdut.gp) - v(xdut.xcore.da)), vecmin(v(xdut.gn) - v(xdut.xcore.da)))
let vds_other = min(vecmin(v(xdut.gp) - v(xdut.xcore.db)), vecmin(v(xdut.gn) - v(xdut.xcore.db)))
let margin = min(vds_quad, vds_other) - $vdsat_quad
echo "margin_quad_v = $&margin"
let margin = vecmin(v(xdut.xbal.s2)) - $vdsat_balun
echo "margin_balun_tail_v = $&margin"
.endc
.end
