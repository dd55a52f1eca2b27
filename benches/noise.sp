NONDA noise bench, differential output noise at the static operating point
* =============================================================================
* noise.sp  Output noise of the whole doubler, input static
* =============================================================================

* ngspice has no periodic noise analysis and its devices are silent in a
* transient run, so this is .noise at the operating point with the input
* static. The running doubler mixes its noise, which this leaves out, so
* every figure here is an estimate.

.include ../cells/nonda.spice
.include divider_load.spice

* KLU refuses .noise
.options sparse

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
* Static clock source, 50 ohm
* -----------------------------------------------------------------------------

vsrc  src 0 dc 0 ac 1
rsrc  src in 50

xdut  in outp outn trim3 trim2 trim1 trim0 vdd 0 nonda
xload outp outn vdiv 0 divider_load

.control
op
let idd = -i(vdd)*1e3
echo "idd_static_ma = $&idd"

* Integrated from 1 MHz, below which the receiver's clock recovery tracks
* wander, to 5 GHz, twice the highest output clock. At tt the rest up to
* 50 GHz adds 6 % to the rms, and 100 points a decade read within 0.3 %
* of 200.
noise v(outp,outn) vsrc dec 100 1e6 5e9 1
let vn_rms = onoise_total*1e6
echo "vn_out_rms_uv = $&vn_rms"

* estimate for a 500 mVpp differential sine at 2.25 GHz
let jitter = vn_rms*1e-6/(2*pi*2.25e9*0.25)*1e15
echo "jitter_fs_at_500mvpp = $&jitter"

print all > noise_summary.txt

* The kit's poly resistors carry isnoisy=0, which ngspice does not read
* today. A silent buffer load or an empty total voids the run.
let noise_ok = (onoise_total gt 0) * (onoise_total lt 1)
let poly_ok = onoise_total_r.xdut.xbuf.xr13.rbody gt 0
if noise_ok lt 0.5
  echo "Error: the integrated output noise is zero, negative or not finite"
end
if poly_ok lt 0.5
  echo "Error: the poly resistors make no noise"
end

* density at the band centre
noise v(outp,outn) vsrc lin 1 2.25e9 2.25e9
let vn = onoise_spectrum*1e9
echo "vn_out_2g25_nv = $&vn"
.endc
.end
