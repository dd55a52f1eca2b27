NONDA band bench, 1.0 to 1.25 GHz input
* =============================================================================
* band.sp  Output balance and power over the band
* =============================================================================

.include ../cells/nonda.spice
.include divider_load.spice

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
+ v(xdut.xcore.tail) v(xdut.xcore.da) v(xdut.xcore.db) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
set frequencies = ( 1e9 1.125e9 1.25e9 )
set tones = ( 0 1 2 )
set megahertz = ( 1000 1125 1250 )

op
let idd = -i(vdd)*1e3
echo "idd_static_ma = $&idd"

* Vdsat of the core's tail, lower pair and quad from their bias replicas,
* which the extracted core does not renumber
let vdsat = @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_tail = $&vdsat
let vdsat = @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_lower = $&vdsat
let vdsat = @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_quad = $&vdsat
let dc_static = v(outp) - v(outn)
echo "dc_static_v $&dc_static" > static.dc

foreach position 1 2 3
  set fin = $frequencies[$position]
  set tone = $tones[$position]

  * level the source so the pin sees 400 mVpp
  alterparam fin = $fin
  reset
  ac lin 1 $fin $fin
  let emf_level = 0.2/mag(v(in))
  alterparam emf = $&emf_level
  reset

  * settle 30 ns, then eight input periods; 20 ps more, because the
  * linearised record can otherwise end a rounding step short of the eighth.
  * At tt and 1.125 GHz a 4 ps step read within 0.7 dB of 0.5 ps for the
  * suppression and 0.1 % for the 2f amplitude, at two thirds of the CPU of 2 ps.
  let t_stop = 30n + 8/$fin + 20p
  tran 4p $&t_stop 30n

  * saturation margins of the core over the tone
  set mhz = $megahertz[$position]
  let margin = vecmin(v(xdut.xcore.tail)) - $vdsat_tail
  echo "margin_tail_v_{$mhz}mhz = $&margin"
  let margin = min(vecmin(v(xdut.xcore.da) - v(xdut.xcore.tail)), vecmin(v(xdut.xcore.db) - v(xdut.xcore.tail))) - $vdsat_lower
  echo "margin_lower_v_{$mhz}mhz = $&margin"
  let vds_a = min(vecmin(v(xdut.gp) - v(xdut.xcore.da)), vecmin(v(xdut.gn) - v(xdut.xcore.da)))
  let vds_b = min(vecmin(v(xdut.gp) - v(xdut.xcore.db)), vecmin(v(xdut.gn) - v(xdut.xcore.db)))
  let margin = min(vds_a, vds_b) - $vdsat_quad
  echo "margin_quad_v_{$mhz}mhz = $&margin"

  linearize v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n) v(vdd) i(vdd)
  wrdata tone_{$tone}.txt v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
  echo "fin_hz $fin" > tone_{$tone}.freq

end

* supply power over the last tone's whole periods
let power = -mean(v(vdd)*i(vdd))*1e3
echo "power_mw = $&power"
.endc
.end
