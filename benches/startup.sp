NONDA bias start-up from 1 us and 100 us supply ramps
* =============================================================================
* startup.sp  Bias start-up from fast and slow supply ramps
* =============================================================================

.param trise=1u

* ramped supply
vdd     vdd   0     pwl(0 0 {trise} {vdd})
xdut    vbn   vb_rf vb_lo vbu vdd 0 bias

* bench units on a steady supply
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

* -----------------------------------------------------------------------------
* Fast ramp
* -----------------------------------------------------------------------------

tran 5n 10.9u 0 20n
let t90    = 0.9u
let window = 10u
let late   = time ge t90
let above  = (i(vunit) gt 25u) * late
let first  = vecmin(time + (1 - above) * 1)
let start  = first - t90
if first = vecmin(time + (1 - late) * 1)
  let start = 0
end
if start > window
  let start = window
end
let start_fast_us = start * 1e6
set start_fast = "$&start_fast_us"
print start_fast_us

* -----------------------------------------------------------------------------
* Slow ramp
* -----------------------------------------------------------------------------

alterparam trise=100u
reset
tran 50n 110u 0 200n
let t90    = 90u
let window = 10u
let late   = time ge t90
let above  = (i(vunit) gt 25u) * late
let first  = vecmin(time + (1 - above) * 1)
let start  = first - t90
if first = vecmin(time + (1 - late) * 1)
  let start = 0
end
if start > window
  let start = window
end
let start_slow_us = start * 1e6
print start_slow_us

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let start_us  = max($start_fast, start_slow_us)
let last      = length(time) - 1
let iunit_ua  = i(vunit)[last] * 1e6
let vb_rf_v   = v(vb_rf)[last]
let vb_lo_v   = v(vb_lo)[last]
let iu_dac_ua = i(vdac)[last] * 1e6
let idd_ua    = -i(vdd)[last] * 1e6
print start_us iunit_ua vb_rf_v vb_lo_v iu_dac_ua idd_ua
.endc

.end
