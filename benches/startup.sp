NONDA bias start-up from 1 us and 100 us supply ramps, doubler loads
* =============================================================================
* startup.sp  Bias start-up into the doubler from two supply ramps
* =============================================================================

.include ../cells/nonda.spice
.include divider_load.spice

* KLU gives the same figures as the default solver, in less time.
.option klu

.param trise=1u

* -----------------------------------------------------------------------------
* Ramped supplies and trim code 8
* -----------------------------------------------------------------------------

vdd     vdd   0     pwl(0 0 {trise} {vdd})
vdiv    vdiv  0     pwl(0 0 {trise} {vdd})
vt3     trim3 vdd   0
vt2     trim2 0     0
vt1     trim1 0     0
vt0     trim0 0     0

* -----------------------------------------------------------------------------
* Doubler, input static
* -----------------------------------------------------------------------------

rsrc    in    0     50
xdut    in outp outn trim3 trim2 trim1 trim0 vdd 0 nonda
xload   outp outn vdiv 0 divider_load

* -----------------------------------------------------------------------------
* Bench units on a steady supply
* -----------------------------------------------------------------------------

* The units copy the voltages of the doubler's inner bias nodes, so they load
* nothing inside it.
bvbn    vbn   0     v = v(xdut.vbn)
bvbu    vbu   0     v = v(xdut.vbu)
vbench  bench 0     {vdd}
vunit   bench dunit 0
xunit   dunit vbn   0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdac    bench ddac  0
xdac    ddac  vbu   0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* The first sample past the 90 % point with the unit above 25 uA is found by adding
* 1 s to every other sample. A core stuck at zero never crosses, and the start time
* then reads as the 10 us window observed after the 90 % point, which fails the 5 us
* limit.

* The gates count as biased after the last sample at which any gate behind a feed
* (the core's rf_p, rf_n, lo_p and lo_n, the balun's g1, g2, h_p and h_n) lies more
* than 5 mV from its value at the end of the run. vb_lo sits a
* fixed drop below vdd, so on the slow ramp it follows the last 10 % of the supply
* until 100 us, and the gates of that ramp are timed from the end of the ramp.
* A run of 40 us after the fast ramp moved no gate by more than 0.1 mV beyond the
* 20 us kept here.

* -----------------------------------------------------------------------------
* Fast ramp
* -----------------------------------------------------------------------------

tran 5n 20.9u 0 20n
let t90_fast    = 0.9u
let window_fast = 10u
let late_fast   = time ge t90_fast
let above_fast  = (i(vunit) gt 25u) * late_fast
let first_fast  = vecmin(time + (1 - above_fast) * 1)
let unit_fast   = first_fast - t90_fast
if first_fast = vecmin(time + (1 - late_fast) * 1)
  let unit_fast = 0
end
if unit_fast > window_fast
  let unit_fast = window_fast
end
let start_unit_fast_us = unit_fast * 1e6
set start_unit_fast = "$&start_unit_fast_us"
print start_unit_fast_us

let last_fast    = length(time) - 1
let outside_fast = 0*time
let outside_fast = outside_fast + (abs(v(xdut.rf_p) - v(xdut.rf_p)[last_fast]) gt 5m)
let outside_fast = outside_fast + (abs(v(xdut.rf_n) - v(xdut.rf_n)[last_fast]) gt 5m)
let outside_fast = outside_fast + (abs(v(xdut.lo_p) - v(xdut.lo_p)[last_fast]) gt 5m)
let outside_fast = outside_fast + (abs(v(xdut.lo_n) - v(xdut.lo_n)[last_fast]) gt 5m)
let outside_fast = outside_fast + (abs(v(xdut.xbal.g1) - v(xdut.xbal.g1)[last_fast]) gt 5m)
let outside_fast = outside_fast + (abs(v(xdut.xbal.g2) - v(xdut.xbal.g2)[last_fast]) gt 5m)
let outside_fast = outside_fast + (abs(v(xdut.xbal.h_p) - v(xdut.xbal.h_p)[last_fast]) gt 5m)
let outside_fast = outside_fast + (abs(v(xdut.xbal.h_n) - v(xdut.xbal.h_n)[last_fast]) gt 5m)
let gates_fast   = vecmax(time * (outside_fast gt 0) * late_fast) - t90_fast
if gates_fast < 0
  let gates_fast = 0
end
let start_gates_fast_us = gates_fast * 1e6
set start_gates_fast = "$&start_gates_fast_us"
print start_gates_fast_us

* -----------------------------------------------------------------------------
* Slow ramp
* -----------------------------------------------------------------------------

alterparam trise=100u
reset
tran 50n 120u 0 100n
let t90_slow    = 90u
let t100_slow   = 100u
let window_slow = 10u
let late_slow   = time ge t90_slow
let above_slow  = (i(vunit) gt 25u) * late_slow
let first_slow  = vecmin(time + (1 - above_slow) * 1)
let unit_slow   = first_slow - t90_slow
if first_slow = vecmin(time + (1 - late_slow) * 1)
  let unit_slow = 0
end
if unit_slow > window_slow
  let unit_slow = window_slow
end
let start_unit_slow_us = unit_slow * 1e6
print start_unit_slow_us

let last_slow    = length(time) - 1
let outside_slow = 0*time
let outside_slow = outside_slow + (abs(v(xdut.rf_p) - v(xdut.rf_p)[last_slow]) gt 5m)
let outside_slow = outside_slow + (abs(v(xdut.rf_n) - v(xdut.rf_n)[last_slow]) gt 5m)
let outside_slow = outside_slow + (abs(v(xdut.lo_p) - v(xdut.lo_p)[last_slow]) gt 5m)
let outside_slow = outside_slow + (abs(v(xdut.lo_n) - v(xdut.lo_n)[last_slow]) gt 5m)
let outside_slow = outside_slow + (abs(v(xdut.xbal.g1) - v(xdut.xbal.g1)[last_slow]) gt 5m)
let outside_slow = outside_slow + (abs(v(xdut.xbal.g2) - v(xdut.xbal.g2)[last_slow]) gt 5m)
let outside_slow = outside_slow + (abs(v(xdut.xbal.h_p) - v(xdut.xbal.h_p)[last_slow]) gt 5m)
let outside_slow = outside_slow + (abs(v(xdut.xbal.h_n) - v(xdut.xbal.h_n)[last_slow]) gt 5m)
let gates_slow   = vecmax(time * (outside_slow gt 0) * (time ge t100_slow)) - t100_slow
if gates_slow < 0
  let gates_slow = 0
end
let start_gates_slow_us = gates_slow * 1e6
print start_gates_slow_us

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let start_unit_us  = max($start_unit_fast, start_unit_slow_us)
let start_gates_us = max($start_gates_fast, start_gates_slow_us)
let start_us       = max(start_unit_us, start_gates_us)
let iunit_ua       = i(vunit)[last_slow] * 1e6
let vb_rf_v        = v(xdut.vb_rf)[last_slow]
let vb_lo_v        = v(xdut.vb_lo)[last_slow]
let iu_dac_ua      = i(vdac)[last_slow] * 1e6
let idd_ua         = -i(vdd)[last_slow] * 1e6
print start_unit_us start_gates_us start_us
print iunit_ua vb_rf_v vb_lo_v iu_dac_ua idd_ua
.endc

.end
