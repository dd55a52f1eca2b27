NONDA band bench with an edged clock, 1.0 to 1.25 GHz input
* =============================================================================
* band_edged.sp  Band bench driven by a trapezoid clock
* =============================================================================

.include ../cells/nonda.spice
.include divider_load.spice

* KLU gives the same figures as the default solver, in less time.
.option klu

.param fin  = 1e9
.param emf  = 0.3
.param ramp = 125p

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
* Trapezoid clock source, 50 ohm
* -----------------------------------------------------------------------------

* Each edge ramps linearly over 125 ps, which is 100 ps from 10 to 90 %. The
* trapezoid is a clipped triangle in the behavioural source, because a pulse
* source's breakpoints stopped ngspice near 16 ns with a timestep too small.
* The envelope rises with the band bench's 2 ns time constant for the same
* reason (a full-amplitude start kicks the rf gate's DC).
vsrc  src   tone dc 0 ac 1
bsrc  tone  0 v = {emf}*(1 - exp(-time/2n))
+ *max(-1, min(1, (1 - 4*abs({fin}*time - floor({fin}*time) - 0.5))/(2*{ramp}*{fin})))
rsrc  src   in 50

xdut  in outp outn trim3 trim2 trim1 trim0 vdd 0 nonda
xload outp outn vdiv 0 divider_load

.save v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
+ v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
set frequencies = ( 1e9 1.125e9 1.25e9 )
set tones = ( 0 1 2 )

op
let idd = -i(vdd)*1e3
echo "idd_static_ma = $&idd"
let dc_static = v(outp) - v(outn)
echo "dc_static_v $&dc_static" > static.dc

foreach position 1 2 3
  set fin = $frequencies[$position]
  set tone = $tones[$position]

  * first level from the small-signal gain at the fundamental
  alterparam fin = $fin
  reset
  ac lin 1 $fin $fin
  let emf_level = 0.2/mag(v(in))
  set emf_first = $&emf_level
  alterparam emf = $emf_first
  reset

  * The pin's peak-to-peak holds the harmonics of the edges, so the level is
  * corrected once from a short transient. The pin load is linear.
  let t_stop = 16n + 2/$fin
  tran 4p $&t_stop 16n
  let emf_level = $emf_first*0.4/(vecmax(v(in)) - vecmin(v(in)))
  alterparam emf = $&emf_level
  reset

  * settle 45 ns, as the band bench's first tone does, then eight input
  * periods; 20 ps more, because the linearised record can otherwise end a
  * rounding step short of the eighth
  let t_stop = 45n + 8/$fin + 20p
  tran 4p $&t_stop 45n
  linearize v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n) v(vdd) i(vdd)
  wrdata tone_{$tone}.txt v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
  echo "fin_hz $fin" > tone_{$tone}.freq
end

* supply power over the last tone's whole periods
let power = -mean(v(vdd)*i(vdd))*1e3
echo "power_mw = $&power"
.endc
.end
