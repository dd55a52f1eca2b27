NONDA band bench, 1.0 to 1.25 GHz input
* =============================================================================
* band.sp  Output balance and power over the band
* =============================================================================

.include ../cells/nonda.spice
.include divider_load.spice

* KLU gives the same figures as the default solver, in less time.
.option klu

.param f0 = 1e9
.param f1 = 1.125e9
.param f2 = 1.25e9
.param e0 = 0.2
.param e1 = 0.2
.param e2 = 0.2
.param t1 = 40n
.param t2 = 80n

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
* Clock source, 50 ohm, three tones in one run
* -----------------------------------------------------------------------------

* The clock's envelope rises with a 2 ns time constant. A full-amplitude
* start kicks the DC at the rf gates, which reads as fundamental leakage
* until it settles. The tone steps to f1 at t1 and to f2 at t2 with its
* phase continuous, so each later tone starts from the state that the one
* before left. Each tone has its own level.
vsrc  src tone dc 0 ac 1
bsrc  tone 0 v = (time < {t1} ? {e0} : time < {t2} ? {e1} : {e2})
+ *sin(2*pi*(time < {t1} ? {f0}*time
+          : time < {t2} ? {f0}*{t1} + {f1}*(time - {t1})
+          : {f0}*{t1} + {f1}*({t2} - {t1}) + {f2}*(time - {t2})))
+ *(1 - exp(-time/2n))
rsrc  src in 50

xdut  in outp outn trim3 trim2 trim1 trim0 vdd 0 nonda
xload outp outn vdiv 0 divider_load

.save v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
+ v(xdut.xcore.tail) v(xdut.xcore.da) v(xdut.xcore.db) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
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

* level each tone so the pin sees 400 mVpp
ac lin 3 1e9 1.25e9
let fin = real(frequency)
let emf_level = 0.2/mag(v(in))

* The balun's running differential DC reaches the rf gates through their
* coupling MIMs and settles with about 9 ns at ss_hot, where it reads as
* fundamental leakage, so the first tone settles 45 ns from the start. A
* step between tones moves that DC less, and each later tone settles 20 ns.
* Each tone then runs eight input periods and 20 ps more, because the
* linearised record can otherwise end a rounding step short of the eighth.
let periods = 8/fin
let t_end = vector(3)
let t_end[0] = 45n + periods[0] + 20p
let t_end[1] = t_end[0] + 20n + periods[1] + 20p
let t_end[2] = t_end[1] + 20n + periods[2] + 20p
set frequencies = ( $&fin )
set levels = ( $&emf_level )
set ends = ( $&t_end )
set spans = ( $&periods )
alterparam f0 = $frequencies[1]
alterparam f1 = $frequencies[2]
alterparam f2 = $frequencies[3]
alterparam e0 = $levels[1]
alterparam e1 = $levels[2]
alterparam e2 = $levels[3]
alterparam t1 = $ends[1]
alterparam t2 = $ends[2]
reset

* Against a 1 ps step at tt, a 6 ps step reads the 2f output 0.38 % low
* and the running DC within 0.03 mV, where 4 ps reads 0.32 % and 0.03 mV
* with half as many time points again.
tran 6p $ends[3] 44.9n
linearize v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
+ v(xdut.xcore.tail) v(xdut.xcore.da) v(xdut.xcore.db) v(vdd) i(vdd)
set record = $curplot

foreach position 1 2 3
  setplot $record
  set tone = $tones[$position]
  set mhz = $megahertz[$position]
  set fin = $frequencies[$position]

  * samples of the tone's last eight periods, up to its step
  let step = time[1] - time[0]
  let last = floor(($ends[$position] - time[0])/step + 1e-3)
  let first = last - floor($spans[$position]/step) - 8
  set first = $&first
  set last = $&last

  * saturation margins of the core over the tone
  let tail = v(xdut.xcore.tail)[$first,$last]
  let da = v(xdut.xcore.da)[$first,$last]
  let db = v(xdut.xcore.db)[$first,$last]
  let gp = v(xdut.gp)[$first,$last]
  let gn = v(xdut.gn)[$first,$last]
  let margin = vecmin(tail) - $vdsat_tail
  echo "margin_tail_v_{$mhz}mhz = $&margin"
  let margin = min(vecmin(da - tail), vecmin(db - tail)) - $vdsat_lower
  echo "margin_lower_v_{$mhz}mhz = $&margin"
  let margin = min(min(vecmin(gp - da), vecmin(gn - da)), min(vecmin(gp - db), vecmin(gn - db))) - $vdsat_quad
  echo "margin_quad_v_{$mhz}mhz = $&margin"

  * supply power over the last tone's whole periods
  if $position = 3
    let power = -mean(v(vdd)[$first,$last]*i(vdd)[$first,$last])*1e3
    echo "power_mw = $&power"
  end

  * the tone's record in a plot of its own, for the extractor
  setplot new
  let time = {$record}.time[$first,$last]
  let v(in) = {$record}.v(in)[$first,$last]
  let v(outp) = {$record}.v(outp)[$first,$last]
  let v(outn) = {$record}.v(outn)[$first,$last]
  let v(xdut.gp) = {$record}.v(xdut.gp)[$first,$last]
  let v(xdut.gn) = {$record}.v(xdut.gn)[$first,$last]
  let v(xdut.inp) = {$record}.v(xdut.inp)[$first,$last]
  let v(xdut.inn) = {$record}.v(xdut.inn)[$first,$last]
  let v(xdut.rf_p) = {$record}.v(xdut.rf_p)[$first,$last]
  let v(xdut.rf_n) = {$record}.v(xdut.rf_n)[$first,$last]
  let v(xdut.lo_p) = {$record}.v(xdut.lo_p)[$first,$last]
  let v(xdut.lo_n) = {$record}.v(xdut.lo_n)[$first,$last]
  setscale time
  wrdata tone_{$tone}.txt v(in) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.inp) v(xdut.inn) v(xdut.rf_p) v(xdut.rf_n) v(xdut.lo_p) v(xdut.lo_n)
  echo "fin_hz $fin" > tone_{$tone}.freq
end
.endc
.end
