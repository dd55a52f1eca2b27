<!-- ========================================================================
     README.md  NONDA clock frequency doubler IP
     ======================================================================== -->

# NONDA clock frequency doubler

NONDA is a clock frequency doubler IP on SKY130 at 1.8 V. It takes a 1.0 to
1.25 GHz single-ended clock and gives the phase interpolators of a 10 Gb/s
receiver a balanced differential 2.0 to 2.5 GHz clock of at least 250 mVpp.
A two-stage active balun turns the clock into a differential one. A
differential RC-CR splitter then drives both gates of the lower pair and of
the quad of a CMOS Gilbert cell, in quadrature, so the product carries no DC
term, the quad's source nodes carry no fundamental, and the 2f component is
differential. A two-stage source-coupled buffer, AC-coupled from the
multiplier, rejects the common-mode 2f left by LO feedthrough and drives the
input stage of a CML divider. A constant-gm bias with start-up feeds the
tails, V/R currents feed the balun and the trim DAC, and a 4-bit current DAC
steering into the buffer's coupled inputs removes the output DC offset from
static trim pins. Every block is hand-written SPICE on the kit's devices,
and the Gilbert core is drawn in Magic and simulated extracted. A Verilog-A
model fitted from block simulations at each corner runs the records that
are too long for transistors, and the datasheet is `doc/datasheet.rst`.

The balun is a sixth block where the specification names five. It was added
because the five-block form, with the Gilbert cell driven single-ended,
missed the fundamental suppression over mismatch after six recorded
attempts (`doc/records/`, `doc/failures.rst` entries 15 to 19). The
splitter still drives the multiplier's ports in quadrature.

## 1. Block diagram

The CML divider input stage is part of every testbench and not part of the IP.

```
           +-----------+ inp,inn +-------------+ rf_p,rf_n +-----------+ gp,gn      +------------+ outp,outn +-------------+
 in -50R-->|   balun   |-------->|  splitter   |---------->|  gilbert  |--||------->|   buffer   |---------->| CML divider |
  (pin)    | 2 stages, |         | RC x2, CR x2|lo_p,lo_n  | both gates|  ^         | 2 stages,  |           | input stage |
           | split 1st |         | + rf MIMs   |---------->| driven    |  |         | split tails|           | (testbench) |
           +-----------+         +-------------+           +-----------+  |         +------------+           +-------------+
              ^ vbt, vb_in           ^ vb_rf, vb_lo            ^ vbn      |             ^ vbn
              |                      |                         |          |             |
           +-------------------------------------------------------------------------------+
           | bias: constant-gm, start-up, replicas for vb_in, vb_rf, vb_lo; V/R for vbt   |--> vbu --> trim_dac --> bp,bn
           +-------------------------------------------------------------------------------+           (trim3..trim0)
```

## 2. Results

The table below is the specification table of `signoff run
signoff/nonda.toml` in `make test` at commit 6376e03, on 8 cores in 20 min
30 s of wall time for both configurations, with nothing else running. The
benches that run the clock drive a sine of 400 mVpp at the pin; an edged
clock gives less suppression (`doc/corners.rst`, section 6). In
every whole-doubler bench the Gilbert core is the drawn layout, extracted
with capacitance only, and the other five blocks are schematic with
estimated wire loads. signoff's own table labels each row of this
configuration "schematic", while its run notes list only the five other
blocks as simulated from SPICE; the netlist column below follows the run
notes. The two model rows judge the Verilog-A model, fitted at each corner
from the block simulations of the model bench. Every row was met, and the
verdict of both configurations was SIGNOFF PASS. The same run on the
circuits of commit 4be25a8 gave the same table.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Differential 2f output at 2.25 GHz, typical | at least 0.25 | 0.57554 | V | tt | gilbert extracted, rest schematic | met |
| Differential 2f output at 2.25 GHz | at least 0.25 | 0.4319 | V | ff_hot | gilbert extracted, rest schematic | met |
| Differential 2f output, 2.0 to 2.5 GHz | at least 0.25 | 0.37224 | V | ff_hot | gilbert extracted, rest schematic | met |
| Fundamental suppression, 2.0 to 2.5 GHz | at least 25 | 37.687 | dBc | ss_hot | gilbert extracted, rest schematic | met |
| Fundamental suppression, every mismatch sample | at least 25 | 29.349 | dBc | ss_hot sample 6 | gilbert extracted, rest schematic | met |
| Amplitude imbalance at 2f | at most 1 | 0.45247 | dB | ss_cold | gilbert extracted, rest schematic | met |
| Amplitude imbalance at 2f, every mismatch sample | at most 1 | 0.50728 | dB | ss_cold sample 5 | gilbert extracted, rest schematic | met |
| Deviation from 180 degrees between the outputs | at most 5 | 1.9721 | deg | ss_cold | gilbert extracted, rest schematic | met |
| Deviation from 180 degrees, every mismatch sample | at most 5 | 2.8403 | deg | ss_cold sample 16 | gilbert extracted, rest schematic | met |
| Power at 2.5 GHz output, typical | at most 12 | 11.412 | mW | tt | gilbert extracted, rest schematic | met |
| Trimmed differential DC offset, input static, typical | at most 3 | 1.3839 | mV | tt sample 19 | gilbert extracted, rest schematic | met |
| Trimmed differential DC offset, input static, trim held | at most 6 | 2.6007 | mV | ss_hot_lowrc sample 4 | gilbert extracted, rest schematic | met |
| Untrimmed differential DC offset, reported | no limit | 5.4949 | mV | tt sample 1 | gilbert extracted, rest schematic | measured (stretch) |
| Bias start-up after the supply reaches 90 percent | at most 5 | 1.5846 | us | ss_cold | gilbert extracted, rest schematic | met |
| 2f amplitude, model against transistors | at most 1 | 0.0409 | dB | ff_hot | model, fitted on gilbert extracted, rest schematic | met |
| Differential 2f output over the full 2.0 to 2.5 GHz range, model | at least 0.25 | 0.37643 | V | ff_hot | model, fitted on gilbert extracted, rest schematic | met |
| Fundamental suppression, stretch | at least 35 | 29.349 | dBc | ss_hot sample 6 | gilbert extracted, rest schematic | missed (stretch) |
| Amplitude imbalance at 2f, stretch | at most 0.3 | 0.50728 | dB | ss_cold sample 5 | gilbert extracted, rest schematic | missed (stretch) |
| Trim step at the output, so every code reaches the output | at least 1.5 | 2.541 | mV | ff_hot | gilbert extracted, rest schematic | met |
| Trimmed differential DC offset, trim held, 700 mismatch samples | at most 6 | 4.846 | mV | ss_hot_lowrc sample 319 | gilbert extracted, rest schematic | met |
| Output DC with the clock running, less the static operating point | at most 3 | 1.8241 | mV | ss_hot_lowrc | gilbert extracted, rest schematic | met |
| Output DC with the clock running, every mismatch sample | at most 3 | 2.4704 | mV | ss_hot_lowrc sample 7 | gilbert extracted, rest schematic | met |
| Gilbert tail saturation margin at 1.7 V, ff_hot | at least 0 | 0.054927 | V | ff_hot vdd=1.7 | gilbert extracted, rest schematic | met |
| Lower-pair saturation margin at 1.7 V, ff_hot | at least 0 | 0.11532 | V | ff_hot vdd=1.7 | gilbert extracted, rest schematic | met |
| Quad saturation margin at 1.7 V, ff_hot | at least 0 | 0.15743 | V | ff_hot vdd=1.7 | gilbert extracted, rest schematic | met |
| Differential swing at the rf and at the lo gates, worst of the band's three tones | at least 180 | 180.48 | mV | ff_hot | gilbert extracted, rest schematic | met |
| Differential 2f output over the band, every mismatch sample | at least 0.25 | 0.29147 | V | ff_hot sample 1 | gilbert extracted, rest schematic | met |
| Phase margin of the bias V/R loop | at least 60 | 86.068 | deg | ss_cold | bias schematic | met |
| Differential output noise, 1 MHz to 5 GHz, static operating point, estimate | no limit | 1261.5 | uV | tt | gilbert extracted, rest schematic | measured (stretch) |
| Constant-gm core loop gain at its operating point, 10 Hz | at most 1 | 0.671 |  | ss_hot_lowrc | bias schematic | met |

The core alone is signed off in `signoff/gilbert.toml` (SIGNOFF PASS in the
same run): zero DRC errors in KLayout and Magic, an LVS match, and its 2f
rows on the extracted netlist (section 7). The planted faults quad_uncrossed
(fails function_typical), startup_disabled (fails startup), cr_cap_in_ff
(the CR branches' series capacitors entered in fF, fails model_band) and
dummy_tied (fails LVS) were caught in that run.

Fundamental suppression over mismatch holds 29.3 dBc in the worst of the 100
samples (ss_hot, sample 6), over the 28 dBc aimed at for every corner. The
nominal suppression is 37.7 to 51.1 dBc over the five corners. The power is
11.41 mW at typical with a 2.5 GHz output. Until commit ac19906 the band
bench read each tone 30 ns after the clock started and reported 30.5 dBc
(ss_hot, sample 19) and 38.9 to 50.3 dBc, because at ss_hot the rf gates had
not settled by then (`doc/failures.rst`, entry 39).

The trim code is chosen once per sample at typical and held at every
corner. In the 20 samples of the locked rows it leaves at most 1.38 mV at
typical and 2.60 mV over the five corners. The own row offset_held_700 takes
700 samples at ss_hot_lowrc, where the held code moves most, and leaves at
most 4.85 mV (sample 319); the grid run of section 6 gives the same 700
samples at the other locked corners at most 2.64 mV. The step at the output
is 2.5 to 3.4 mV over the five corners. All these figures come from the
trim testbench with the Gilbert core extracted and the other blocks
schematic, in the `make test` run above and the grid run. Until commit 4be25a8 the held code
left up to 8.58 mV at ss_hot_lowrc (`doc/failures.rst`, entry 40).

The running output carries a differential 4f, the second harmonic of the
doubled clock, at about 10 % of the 2f, which widens the positive half
period: the duty error of outp - outn is +0.9 to +3.0 % over the locked
corners at the band edges (band bench, core extracted, `make test` run above) and
reaches +3.1 % at the cold grid points (grid run of section 6)
(`doc/datasheet.rst`, section 5, and `doc/failures.rst`, entry 38). The
specification sets no limit on it.

The supply current splits over the blocks as below, at typical, from the
operating point of the whole doubler with the input static (own deck on the
netlist of the grid run at commit 697628f, core extracted, 6.40 mA in all,
11.5 mW). With a 2.5 GHz output the band testbench reads 11.41 mW.

| Block | Current | Content |
|---|---|---|
| balun | 3.99 mA | first stage 1.24 mA, limiting second stage 2.76 mA, both V/R |
| gilbert | 0.72 mA | tail on vbn |
| buffer | 1.45 mA | two split-tail stages on vbn and the vbcm divider, which also carries the trim DAC's current into bp,bn |
| bias | 0.23 mA | constant-gm core, replicas, V/R branches |

## 3. Ports

The top cell `nonda` (`cells/nonda.spice`) has the ports below.

| Port | Direction | Description |
|---|---|---|
| in | input | 1.0 to 1.25 GHz clock, 400 mVpp at the pin from a 50 ohm source, AC-coupled inside, 50 % duty cycle. Duty-cycle error leaks to the output as fundamental, and a 52 % or 45 % duty fails the 25 dBc suppression at ss_hot. |
| outp, outn | output | 2.0 to 2.5 GHz differential clock, common mode near 1.4 V |
| trim3 to trim0 | static input | offset trim code, offset binary, code 8 nearest to zero |
| vdd, vss | supply | 1.7 to 1.9 V, -40 to 105 C |

## 4. Use

Two commands do all set-up on a fresh machine, from the project root:

    make typical    # tests, layout, then the whole doubler at typical
    make test       # tests, layout, signoff run on every configuration, pending list

`make typical` draws the Gilbert core's layout into `build/` and prints the
function bench's figures at the tt corner. `make test` is what CI runs
(`.ci/run`, which also installs the Debian packages that it uses, and runs
`make typical` on its clean clone first). `make layout` draws the layout
alone, and `make picture` redraws `doc/gilbert_layout.png`. The longer
records are make targets whose results are committed:

| Target | Content | Record |
|---|---|---|
| `make corners` | supply, temperature, process and R and C grid, 200 seeds at typical, 700 seeds of the held trim code at four locked corners, edged clock | `doc/corners.rst` |
| `make model` | model bench at the five locked corners and 20 seeds, then amplitude, frequency and 1000 mismatch draws on the model | `doc/model.rst` and its plots |
| `make datasheet` | datasheet from the last runs of the three jobs above and of `make test` | `doc/datasheet.rst` and its plots |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which runs the benches at every corner and mismatch sample and judges each row |
| ngspice 45 | circuit simulation, with OSDI for the model |
| OpenVAF | compiles `model/nonda.va`, called by the model bench |
| sky130A in `$PDK_ROOT` | device models (`libs.tech/combined`) |
| Python 3 with venv | the extractor, the command benches, the model fit and the records, in `.venv` from `requirements.txt` (numpy, scipy, matplotlib, pytest) |
| Magic, netgen, KLayout | layout, DRC, LVS and extraction, all called by `make layout` and `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run
that ends in `SIGNOFF OPEN` has every failing item on the pending list and is
not signed off.

## 5. Testbenches

Each bench drives the whole doubler from a 50 ohm source whose EMF is levelled
per tone and corner so that the pin sees 400 mVpp, and loads it with the
divider input stage on its own supply.

| Bench | Kind | Content | Rows |
|---|---|---|---|
| function | deck and post | 1.125 GHz, trim code 8, 45 ns settling then eight periods, Vdsat from the bias replicas; prints the gate swings, the common mode and 2f at the gates, the balun's swing and 2f, and the saturation margins | function_typical, function, own headroom rows |
| band | deck and post | operating point, then 1.0, 1.125 and 1.25 GHz in one transient, the first tone settled 45 ns and each later one 20 ns after the clock steps to it with its phase continuous, worst of the three, supply power at 1.25 GHz, running DC against the operating point, duty error, gate swings and the core's saturation margins per tone | vout_2f, fund_supp, imbalance, phase, power, own dc_running, gate_swing and vout_2f_every_sample rows, and their mismatch and stretch rows |
| trim | command | input static, all 16 codes searched at typical with the run's seed, code held at the run's corner; prints step, reach and the buffer's DC gain from bp,bn | offset_typical, offset, offset_untrimmed, own trim_step and offset_held_700 rows |
| startup | deck | whole doubler, input static, trim code 8, from a 1 us and a 100 us supply ramp; later of the unit current reaching 25 uA and every gate behind a feed (rf_p, rf_n, lo_p, lo_n and the balun's four gates) within 5 mV of final | startup |
| stability | command | bias alone, V/R loop broken at the gate of xmp9 and constant-gm loop at the gates of xmn2a to xmn2d, voltage and current injection from 10 Hz to 10 GHz | own bias_loop_pm and bias_cgm_loop_gain rows |
| model | command | block characterisation at the run's corner, the fitted Verilog-A model at seven tones from 1.0 to 1.25 GHz, and the whole doubler at 1.125 GHz for the agreement, see section 8 | model_agreement, model_band |
| noise | deck | `.noise` at the static operating point, differential output from 1 MHz to 5 GHz; an estimate, because ngspice has no periodic noise analysis | none, figures for the datasheet |
| core | deck | extracted Gilbert core alone at 1.125 GHz, see section 7 | core_2f in `signoff/gilbert.toml` |

The band bench runs its three tones in one transient. The first tone
settles 45 ns after the clock starts, and the clock then steps to the next
tone with its phase continuous, which moves the coupled DCs much less than a
start does, so each later tone settles 20 ns. Against tones settled 100 ns,
at the five locked corners and 13 mismatch samples, every tone's leak reads
within 0.12 % of its 2f, its running DC within 0.10 mV and its 2f output
within 0.25 % (`doc/failures.rst`, entry 39). The band, function and model
whole-doubler transients step at 6 ps, which in the band bench at tt reads
the 2f output 0.38 % under a 1 ps step, where 4 ps reads 0.32 %. The decks
with long transients use the KLU solver, which gives the same figures.

The runs of each bench in one CI run and the CPU time of one run at typical
are given below. A run is one corner or one mismatch sample, and the
planted faults rerun their rows. signoff's logs do not record CPU time, so
each figure is the median user plus system time of `signoff sim
signoff/nonda.toml BENCH --corner tt --samples 0 -j 1` (the core bench from
`signoff/gilbert.toml`), taken four times for the function, band and model
benches and twice for the others, at commit 5d0c1fd on an otherwise idle
8-core machine. Each figure includes signoff's own start-up and the core's
extraction, about 4 s, which a CI run spends once for each configuration.
The function call also runs the function bench at 1.7 V for the headroom
rows, so its figure is half of the call's. Measured the same way at commit
ac19906, interleaved with two of these calls, the band bench took 50 and
55 s, the function call 33 and 36 s and the model bench 43 and 50 s. The
680 further trim runs of offset_held_700 are costed at 3.7 s each, the user
plus system time of `signoff sim signoff/nonda.toml trim --corner
ss_hot_lowrc --samples 700 -j 8` on the circuits of commit 4be25a8 divided
by its 701 runs.

| Bench | Runs in one CI run | CPU s of one run at tt | CPU s in one CI run |
|---|---|---|---|
| function | 6 and 1 for quad_uncrossed | 16 | 115 |
| band | 5 corners and 100 samples | 32 | 3371 |
| trim | 5 corners, 100 samples and 680 more samples at ss_hot_lowrc | 5.8 | 3120 |
| startup | 5 and 5 for startup_disabled | 7.0 | 70 |
| stability | 5 | 2.1 | 11 |
| noise | 5 | 4.6 | 23 |
| model | 5 and 5 for cr_cap_in_ff | 50 | 498 |
| core | 3 | 7.1 | 21 |
| all | | | 7229, 15.1 min on 8 cores |

The `make test` run of section 2 took 20 min 30 s of wall time on 8 cores
with nothing else running. signoff's spec check of `signoff/nonda.toml`
took 1072 s and its planted faults 132 s, and the tests, the layout and the
core's configuration took the rest. The spec check took 557 s more than in
the CI run of commit 134b040 (515 s, 12 min 4 s in all on the same
machine), mostly for the 680 further trim runs of offset_held_700. The
faults' time is set by cr_cap_in_ff, which reruns the model bench at the
five locked corners: signoff runs the three faults side by side, and this
one ran its five model runs two at a time, in three rounds.

The stability bench simulates a copy of the bias cell in which each loop is
broken by a zero-volt source in series and a zero-current source into the
break, so the operating point is that of the closed cell. The loop gain is
combined from one voltage and one current injection (Middlebrook's double
injection). The bench fails on any ngspice error or failed operating point,
when the core current lies outside 12.5 to 50 uA, and when the V/R loop gain
does not cross 0 dB or its phase does not reach -180 degrees below 10 GHz.
The figures below come from the schematic, from the `make test` run of
section 2 (commit 6376e03), and match those of the CI run of commit
134b040, since the bias cell did not change.

| Figure | Name | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| V/R loop phase margin | vr_pm_deg | 86.1 | 86.1 | 86.7 | 86.6 | 86.3 | deg | schematic |
| V/R loop gain margin | vr_gm_db | 32.9 | 33.2 | 34.6 | 32.4 | 32.5 | dB | schematic |
| V/R loop unity-gain frequency | vr_ugf_mhz | 18.8 | 18.4 | 13.8 | 19.9 | 19.7 | MHz | schematic |
| V/R loop gain at 10 Hz | vr_dc_gain_db | 50.1 | 48.2 | 47.3 | 40.0 | 47.0 | dB | schematic |
| Constant-gm loop gain at 10 Hz | cgm_loop_gain | 0.622 | 0.594 | 0.626 | 0.671 | 0.653 |  | schematic |
| Core current | core_ua | 25.0 | 16.7 | 25.0 | 42.2 | 38.3 | uA | schematic |

## 6. Corner grid

`make corners` runs the doubler over a grid that CI does not run and writes
the generated record `doc/corners.rst`. The grid is set in
`corners/grid.toml`, outside `signoff/`, so CI never runs it. Its rows copy
the figures and limits of `signoff/nonda.limits.toml` and the own rows of
`signoff/nonda.toml`. It does not include the locked file, because the locked
corners and 20-sample rows would then join the grid.

The grid is made of the parts below.

| Corners | Count | Runs | Benches |
|---|---|---|---|
| ss, ff, sf and fs at 1.7 and 1.9 V, -40 and 105 C, R and C both low or both high | 32 | nominal | function, band, trim, startup, stability |
| tt at 1.7 and 1.9 V, -40 and 105 C, nominal R and C | 4 | nominal | function, band, trim, startup, stability |
| tt at 1.8 V, 27 C | 1 | nominal and 200 seeds | the same, with the band and trim mismatch rows on the seeds |
| ss_1v7_m40_rchigh, ss_1v7_105_rchigh, ss_1v7_105_rclow and ff_1v9_105_rclow, the locked corners other than tt | 4 | 700 seeds | trim, the code held from typical |
| tt, ss_1v7_105_rchigh and ff_1v9_105_rclow | 3 | nominal | band_edged |

The band_edged bench is the band bench driven by a trapezoid clock through
the same 50 ohm source. Each edge ramps linearly over 125 ps (100 ps from 10
to 90 %). The level is first set from the AC gain and then corrected once
from a short transient, so that the pin sees 400 mVpp peak to peak, and the
post command checks that swing within 1 %. Its rows are stretch rows with no
limit and gate nothing.

The record gives every row's worst figure with its corner, sample and
netlist, the nominal suppression at 1.0 and 1.25 GHz and the 2f output at
every corner, the yield of each mismatch row, the edged-clock figures and
every failure. A grid point whose nominal suppression is under 32 dBc at
either band edge, or whose 2f output is under 250 mVpp, is listed in the
record as pending.

The last run (`make corners CORNERS_JOBS=8`, started at commit 4be25a8, core
extracted and the other blocks schematic, although the record labels every
figure "schematic") took 77 min 30 s of wall time on 8 cores, with the
model record running beside it for 43 minutes. Its results are below.

| Bar | Result | Worst | Status |
|---|---|---|---|
| nominal suppression of at least 32 dBc at both band edges | 37 of 37 points | 37.7 dBc at ss, 1.7 V, 105 C, high R and C, 1.25 GHz | met |
| 2f output of at least 250 mVpp | 36 of 37 points | 239.4 mVpp at ff, 1.7 V, 105 C, high R and C, 1.25 GHz | pending |
| fund_supp_mismatch of at least 25 dBc in the 200 seeds at typical | 200 of 200 | 31.5 dBc, sample 127 | met |
| own offset_held_700 row, 6 mV, code held from typical | 2800 of 2800 seeds at four corners | 4.85 mV at ss, 1.7 V, 105 C, low R and C, sample 319; at most 2.64 mV at the other three | met |
| own gate_swing row, 180 mV | 30 of 37 points | 148.0 mV at ff, 1.7 V, 105 C, high R and C | pending |
| own dc_running_mismatch row, 3 mV | 199 of 200 seeds | 3.39 mV, sample 102 | pending |

Every other row of the grid is met, the headroom rows included, although
the running output DC at ss, 1.9 V, 105 C with low R and C is 2.96 mV against
its 3 mV row (2.83 mV before the buffer's tails grew, `doc/failures.rst`,
entry 40). The misses stand in `signoff/pending`. The 2f output and the gate swing fall at 105 C
with high resistors because the balun's V/R tail loses current there while
the splitter's input impedance sets its swing (`doc/failures.rst`, entry
36). The first run on the differential design (started at commit b23f201)
also left the lower pair 22 mV into triode at ss, 1.7 V, 105 C with low R
and C, and the stack's bias was split again before the run at commit
697628f (entry 35). That run read each band tone 30 ns after the clock
started, and its worst nominal suppression, 38.9 dBc at ss, 1.7 V, 105 C
with low R and C, was read before the rf gates had settled (entry 39).
The limiting stage of the balun dips under its Vdsat at 14 of the 37
points, all at 105 C, which raises its 2f (entry 37). Note that the kit's
sf parameter file carries a faster nfet than its ff file.
`make corners` returns the status of `signoff sim` after the record is
written, so a missed row fails the command and still leaves the record.

The variables below select a subset, for trying the machinery.

| Variable | Default | Use |
|---|---|---|
| CORNERS_JOBS | 3 | cores given to `signoff sim` |
| CORNERS_BENCHES | every bench of the grid | benches to run |
| CORNERS_AT | each row's corners | corners to run, with commas between them |
| CORNERS_SAMPLES | each row's samples | seeds of the mismatch rows |

The subset below runs in under 2 min on 3 cores. Its record says that it
covers a subset and is not committed.

    make corners CORNERS_BENCHES="band trim" CORNERS_AT=tt,ss_1v7_105_rchigh CORNERS_SAMPLES=3

## 7. Layout

![Drawn Gilbert core](doc/gilbert_layout.png)

The Gilbert core is drawn by `layout/gilbert.tcl` in Magic with the kit's
device generators, and `signoff/gilbert.toml` checks it alone: DRC in KLayout
and Magic, LVS in netgen, extraction of capacitance, and the core_2f row on
the extracted netlist. The cell measures 44.3 by 92.0 um, with a substrate
ring around its devices. Its rows are listed below from the bottom up.

| Row | Content |
|---|---|
| tail | xm0 as two units of two fingers side by side, centred on the axis |
| lower pair | xm1 and xm2 interdigitated in units of two fingers with a dummy at each end, with shared tail strips |
| quad | two rows of xm3 to xm6 in units of four fingers, each pair side by side on its shared source, the second row mirrored so that each device has its halves on a diagonal |
| loads | xr1 to xr8, 2.85 um wide, interleaved gp gn gn gp |

Each row has a dummy at both ends with gate, source and drain on vss, so that
LVS drops it. The lower row maps into itself when mirrored with xm1 and xm2
exchanged, so rf_p and rf_n have the same neighbours. The gate buses of each
pair run the full width of the cell between two vss buses, and every gate
riser climbs past both buses of its pair. The quad rows stack lo_p and lo_n
in opposite order and join at both ends through columns of equal length.
Every size is set in the table at the top of the script, and placement
follows from the generated cells, so a size change is a one-line edit there
and in `cells/gilbert.spice`.

The core bench drives rf_p, rf_n, lo_p and lo_n from four 112 mV sources,
the two polarities of a port in antiphase and rf 90 degrees behind lo. Each
gate sees 85 ohm and a coupling MIM (5.4 pF on rf, 4.1 pF on lo) and takes
its bias through 5 kohm, and gp and gn are loaded with 100 fF MIMs. Each
port then sees about 200 mV of differential amplitude. The bias voltages
are those of the bias block in an operating point of the whole doubler at
each corner. The rows hold the core's budget for the 2f at gp,gn: at least
150 mVpp at typical and 90 mVpp at every corner. The results below are for
the extracted core, from `signoff run signoff/gilbert.toml` in the `make
test` run of section 2 (commit 6376e03).

| Corner | 2f at gp,gn (mVpp) | Source |
|---|---|---|
| tt | 220 | extracted |
| ss_cold | 168 | extracted |
| ff_hot | 264 | extracted |

## 8. Model

`model/nonda.va` is a continuous-time Verilog-A model of the whole doubler
with the ports of the top cell (in, outp, outn, vdd, vss, and the trim code
as a parameter), compiled with OpenVAF. It has one section for each block:

| Section | Content |
|---|---|
| balun | pin load, a pole and one tanh limiter as a Norton source into R parallel C, its common mode at f, and its differential 2f |
| splitter | differential RC and CR branches as real R and C between the balun's output and the gates, with the gates' load and feeds, port gain and phase error |
| multiplier | Gilbert product of tanh pairs with the rf, quad-a and quad-b offsets, conversion gain and both ports' compression, the lower pair's lag as an all-pass, the lo leak of the single-ended drive, the differential load at gp,gn and the common-mode 2f |
| buffer | AC coupling, two equal degenerated stages with their load poles, output compression, common-mode path, output load mismatch, offset and trim step, output common mode and supply current |

No `cross`, `timer`, `transition`, `idtmod` or `absdelay` is used, because
they compile in OpenVAF but give wrong results in ngspice. Each filter is an
RC section written with `ddt`.

The model bench (`benches/fit_model.py`) takes every parameter from block
simulations at the run's corner: the balun by AC and by one transient under
the splitter and core load, the splitter by AC from an ideal differential
drive with the core on its gates, the multiplier's load by AC,
its port offsets from four operating points and its conversion from three
short transients with all four gates driven about their bias, and the buffer by AC, three operating points over the trim code and
one large-signal transient. It then runs the model at seven tones from 1.0
to 1.25 GHz, with the pin levelled to 400 mVpp, and the whole doubler in
transistors at 1.125 GHz. A fit that cannot take a parameter stops the bench.
The agreement rows are met at the five locked corners, where the model's 2f
output lies within 0.041 dB of that of the whole doubler with the core
extracted (`make test` run of section 2).

The nominal leak comes mostly from the balun's differential 2f, which the
core mixes with the clock into f at gp,gn. The model takes that 2f from the
transient under load as a share of the fundamental and a phase (2f phase less
twice the fundamental's) at inp,inn, and turns it into the Norton current that
gives this voltage on the model's own balun load. The splitter then carries it
to the gates. The bench prints the 2f share at the balun's output and at both
gates for the model and the transistors, and the nominal suppression at
1.125 GHz of both (`model_supp_dbc`, `transistor_supp_dbc`). The model's
suppression is a guide only, because its lo leak term is fitted from the
core's f output under an ideal drive, which also holds the drawn core's own
feedthrough. `doc/model.rst` gives the figures.

`make model` runs the model bench at the five locked corners and at 20 seeds
at typical, then the long records on the model alone: the pin amplitude from
200 to 600 mVpp, the input from 0.9 to 1.4 GHz, and 1000 mismatch draws at
each corner, with sigmas from the 20 seeds. `model/report.py` writes
`doc/model.rst` and its plots from the results, failures included.

## 9. Documents

| File | Content |
|---|---|
| `doc/datasheet.rst` | datasheet, generated by `make datasheet` with its plots `doc/datasheet_*.png` |
| `doc/model.rst` | model record, generated by `make model` with its plots `doc/model_*.png` |
| `doc/corners.rst` | corner grid record, generated by `make corners` |
| `doc/design_review.rst` | review findings, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met on the way, with cause and fix |
| `doc/records/` | the recorded attempts at the fund_supp_mismatch row and at the grid's 32 dBc bar |
| `signoff/pending` | every row that is not met yet and every part not built yet |
| `doc/gilbert_layout.png` | picture of the drawn Gilbert core |
