* =============================================================================
* bias.spice  Constant-gm, replica and V/R bias for NONDA
* =============================================================================

.subckt bias vbn vbt vb_in vb_rf vb_lo vbu vdd vss

* -----------------------------------------------------------------------------
* Constant-gm core
* -----------------------------------------------------------------------------

* pfet mirror, 25 uA per branch
xmp1a   pgate      pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2     ; 12.5 uA unit, wide and long for low Vsg and high ro
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp1b   pgate      pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp2a   ngate      pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp2b   ngate      pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* K = 4 pair
xmn1    ngate      ngate      vss        vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5         ; one tail unit, so the tails share its gm
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2a   pgate      ngate      degen      vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5         ; K = 4 as four units
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b   pgate      ngate      degen      vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c   pgate      ngate      degen      vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d   pgate      ngate      degen      vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs     degen      vss        vss                sky130_fd_pr__res_high_po w=0.69 l=7.45   ; 4.04 kohm for 25 uA per branch

* -----------------------------------------------------------------------------
* Tail bias vbn
* -----------------------------------------------------------------------------

xmp3a   vbn        pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2     ; four units for 50 uA
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp3b   vbn        pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp3c   vbn        pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp3d   vbn        pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmn3    vbn        vbn        vss        vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5         ; unit diode at 50 uA
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Lower-pair bias vb_rf
* -----------------------------------------------------------------------------

* The tail copy voltage is a core-proportional part plus a V/R part. xrt and xrtp
* split the stack at 1.7 V, 105 C with low resistors, where the load drop is
* largest and vb_lo sits 50 mV under vdd and can rise no further. At slow devices
* there the tail, the lower pair and the quad keep 52, 20 and 68 mV with the
* full gate swing.
xmp4a   vb_rf      pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2     ; two units for 25 uA
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp4b   vb_rf      pgate      vdd        vdd     sky130_fd_pr__pfet_01v8 w=40 nf=4 l=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmn4    vb_rf      vb_rf      rf_source  vss     sky130_fd_pr__nfet_01v8 w=5 l=0.5         ; pair copy at 5 uA/um and the pair's length
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5    rf_source  vr_gate    vdd        vdd     sky130_fd_pr__pfet_01v8 w=6.72 l=1        ; V/R share of the tail copy voltage
+ ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xrt     rf_source  vss        vss                sky130_fd_pr__res_high_po w=0.69 l=16.9   ; 8.40 kohm, 0.31 V at typical

* -----------------------------------------------------------------------------
* Quad bias vb_lo
* -----------------------------------------------------------------------------

* vb_lo sits only 50 to 170 mV below vdd at the corners, so the quad copy is fed
* from its own weak-inversion mirror that still saturates there.
xmn10   lo_feed    ngate      vss        vss     sky130_fd_pr__nfet_01v8 w=1 l=0.5         ; half unit, about 11 uA
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp12   lo_feed    lo_feed    vdd        vdd     sky130_fd_pr__pfet_01v8 w=160 nf=16 l=2   ; weak inversion at 11 uA
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
xmp6    vb_lo      lo_feed    vdd        vdd     sky130_fd_pr__pfet_01v8 w=160 nf=16 l=2   ; copy of xmp12, saturated at 0.1 V
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
xmn5    vb_lo      vb_lo      lo_source  vss     sky130_fd_pr__nfet_01v8 w=3.3 l=0.35      ; quad copy at 3.75 uA/um
+ ad=0.957 as=0.957 pd=7.24 ps=7.24
xmp7    lo_source  vr_gate    vdd        vdd     sky130_fd_pr__pfet_01v8 w=5.48 l=1        ; V/R share of the quad source voltage
+ ad=1.5892 as=1.5892 pd=11.54 ps=11.54
xrtp    lo_source  vss        vss                sky130_fd_pr__res_high_po w=0.69 l=75.25  ; 36.0 kohm, 0.77 V at typical

* -----------------------------------------------------------------------------
* V/R reference
* -----------------------------------------------------------------------------

* The loop forces the Vsg of xmp8 across xru. The core current through xmp8 adds
* the PTAT part that cancels the falling Vsg.
xmn6    vr_gate    ngate      vss        vss     sky130_fd_pr__nfet_01v8 w=3 l=4           ; about 8 uA of core current
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8    vr_gate    vss        vr_top     vr_top  sky130_fd_pr__pfet_01v8 w=4 l=1           ; Vsg sense, well tied to its source
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp9    vr_top     vr_gate    vdd        vdd     sky130_fd_pr__pfet_01v8 w=10 l=1          ; loop driver, 17 uA
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xru1    vr_top     vr_mid1    vss                sky130_fd_pr__res_high_po w=0.69 l=72.5   ; 139 kohm in four segments
xru2    vr_mid1    vr_mid2    vss                sky130_fd_pr__res_high_po w=0.69 l=72.5
xru3    vr_mid2    vr_mid3    vss                sky130_fd_pr__res_high_po w=0.69 l=72.5
xru4    vr_mid3    vss        vss                sky130_fd_pr__res_high_po w=0.69 l=72.5
xcc     vr_gate    vdd                           sky130_fd_pr__cap_mim_m3_1 w=20 l=20      ; 0.9 pF, dominant pole of the loop

* -----------------------------------------------------------------------------
* Balun tail bias vbt
* -----------------------------------------------------------------------------

* V/R current, so the balun's I R and its swing hold over resistor corners
xmp13   vbt        vr_gate    vdd        vdd     sky130_fd_pr__pfet_01v8 w=14.7 l=1        ; 25 uA
+ ad=4.263 as=4.263 pd=30.58 ps=30.58
xmn11   vbt        vbt        vss        vss     sky130_fd_pr__nfet_01v8 w=1 l=0.5         ; tail unit at 25 uA/um
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Balun gate bias vb_in
* -----------------------------------------------------------------------------

* A copy of the first stage's device on 0.33 V of V/R drop, so both balun
* tails keep about 0.35 V at every corner
xmp14   vb_in      vr_gate    vdd        vdd     sky130_fd_pr__pfet_01v8 w=10 l=1          ; 17 uA
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn12   vb_in      vb_in      in_source  vss     sky130_fd_pr__nfet_01v8 w=4.5 l=0.25      ; stage-1 copy at 3.75 uA/um
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xrin    in_source  vss        vss                sky130_fd_pr__res_high_po w=0.69 l=39     ; 19.4 kohm

* -----------------------------------------------------------------------------
* DAC unit bias vbu
* -----------------------------------------------------------------------------

xmp10   vbu        vr_gate    vdd        vdd     sky130_fd_pr__pfet_01v8 w=1.66 l=1        ; 4 uA into the DAC units
+ ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xmn7a   vbu        vbu        vss        vss     sky130_fd_pr__nfet_01v8 w=1 l=4           ; four DAC units at 1 uA
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7b   vbu        vbu        vss        vss     sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7c   vbu        vbu        vss        vss     sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7d   vbu        vbu        vss        vss     sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

xmp11   start      vss        vdd        vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=10       ; weak pull-up, about 1 uA
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn8    start      ngate      vss        vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5         ; unit size, sinks 25 uA once running
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn9    pgate      start      vss        vss     sky130_fd_pr__nfet_01v8 w=1 l=0.5         ; start-up device, pulls the pfet gates low
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Decoupling and wiring
* -----------------------------------------------------------------------------

xc1     vbn        vss                           sky130_fd_pr__cap_mim_m3_1 w=34 l=34      ; 2.06 pF at cap low
xc2     vb_rf      vss                           sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xc3     vb_lo      vss                           sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xc4     vbu        vss                           sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xc5     vbt        vss                           sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xc6     vb_in      vss                           sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* estimated routing
cw1     vbn        vss                           60f
cw2     vb_rf      vss                           30f
cw3     vb_lo      vss                           30f
cw4     vbu        vss                           30f
cw5     pgate      vss                           10f
cw6     ngate      vss                           5f
cw7     vr_gate    vss                           5f
cw8     lo_feed    vss                           5f
cw9     vbt        vss                           30f
cw10    vb_in      vss                           30f
.ends bias
