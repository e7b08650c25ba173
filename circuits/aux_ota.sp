* ==========================================================================
* aux_ota.sp    Class-AB auxiliary follower, assist and precharge
* ==========================================================================

.subckt aux_ota in out ibias vdd vss
xcore in out out ibias vdd vss aux_ota_core
.ends aux_ota

* --------------------------------------------------------------------------
* Core
* --------------------------------------------------------------------------
* Every device that senses the output connects to sense, which aux_ota ties
* to out. Loop-gain benches instantiate the core and open the loop there.

.subckt aux_ota_core in out sense ibias vdd vss

* bias input, 1 uA per finger
* Every mirror is built from the same 2/1 finger as its reference, so that
* the ratios hold at the low drain voltages of the drive nodes.
xb0  ibias     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=10   l=1    nf=5  ad=2.9   as=2.9   pd=20.58  ps=20.58
xb1  pbias     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=1    nf=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xb2  pbias     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=4    l=1    nf=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* --------------------------------------------------------------------------
* Sense references
* --------------------------------------------------------------------------

* copy of the input, xr5 cancels the level shift of xr1
* Native devices keep every node here inside the ss_cold supply. Their DIBL
* is large, so xr0 holds xr1 at about the drain voltage of xr5.
xr1  mid       in        copy      vss       sky130_fd_pr__nfet_03v3_nvt w=4    l=0.9        ad=1.16  as=1.16  pd=8.58   ps=8.58
xr0  supply    up_gate   mid       vss       sky130_fd_pr__nfet_03v3_nvt w=6    l=0.9        ad=1.74  as=1.74  pd=12.58  ps=12.58
xr2  copy      ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=8    l=1    nf=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
xr5  copy_up   copy_up   copy      vss       sky130_fd_pr__nfet_03v3_nvt w=4    l=0.9        ad=1.16  as=1.16  pd=8.58   ps=8.58

* source-side gate, a third of xs1 at 2 uA
* xs1 runs at a higher drain voltage than this diode, and the native DIBL
* takes its current to about 16 uA with out within 10 mV of in at tt.
xr3  up_gate   pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=4    l=1    nf=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xr4  up_gate   up_gate   copy_up   vss       sky130_fd_pr__nfet_03v3_nvt w=8    l=0.9  nf=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
xca  up_gate   in        sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sink-side gate, one finger of xs2 at 2 uA from the output
* xr8 opens in power-down, so that down_gate can be parked at vss.
* xrg and the 0.4 pF hold capacitor keep down_gate still for about 35 ns,
* so that xs2 answers the output error of a precharge and not the signal.
xr8  sense_r   off       sense     sense     sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35       ad=2.9   as=2.9   pd=20.58  ps=20.58
xr6  down_ref  down_ref  sense_r   sense_r   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5        ad=1.16  as=1.16  pd=8.58   ps=8.58
xr7  down_ref  ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58   ps=8.58
xrg  down_ref  down_gate vss       sky130_fd_pr__res_high_po   w=0.35 l=80
xcb  down_gate in        sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bottom plates of the hold capacitors, estimated at 2 %
cpa  in        vss       12f

* start-up bypass of xrg
* hold_en is high in power-down and ramps down in about 1 us after the bias
* arrives. Until then xh2 shorts xrg, which lets down_gate settle within
* the start-up time. It carries no current once the gate has settled.
xh0  hold_en   on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xh1  hold_en   ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42 l=4          ad=0.12  as=0.12  pd=1.42   ps=1.42
xch  hold_en   vss       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xh2  down_ref  hold_en   down_gate vss       sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58

* --------------------------------------------------------------------------
* Sense pair and drive nodes
* --------------------------------------------------------------------------
* About 21 uA into drive_p and 16 uA out of drive_n at tt. xs1 carries what
* the level shift and the class-AB pair leave on drive_p.

* 24/0.9 native at about 16 uA: pulls drive_p down as the output drops
* xs0 opens in power-down, so that up_gate can be parked at in.
xs1  sense_p   up_gate   sense     vss       sky130_fd_pr__nfet_03v3_nvt w=24   l=0.9  nf=6  ad=6.96  as=6.96  pd=48.58  ps=48.58
xs0  sense_p   off       drive_p   drive_p   sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15       ad=1.16  as=1.16  pd=8.58   ps=8.58

* 5 fingers of xr6 at about 12 uA: pushes drive_n up as the output rises
xs2  drive_n   down_gate sense     sense     sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=5  ad=5.8   as=5.8   pd=40.58  ps=40.58

xt   drive_p   pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=44   l=1    nf=22 ad=12.76 as=12.76 pd=88.58  ps=88.58
xbt  drive_n   ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=38   l=1    nf=19 ad=11.02 as=11.02 pd=76.58  ps=76.58

* --------------------------------------------------------------------------
* Level shifts
* --------------------------------------------------------------------------
* The drive nodes cannot cross the output, so each output gate sits one
* diode away from its drive node. This lets pgate fall well below out and
* ngate rise well above it. The capacitors carry the fast edges around the
* diodes.

* HVT at 1 uA, a lower density than xmp: drive_p sits 0.12 to 0.27 V below vdd
* The diode well is tied to drive_p. drive_p is held at vdd in power-down,
* because a lower drive_p would forward-bias the pgate diffusion.
xlp  pgate     pgate     drive_p   drive_p   sky130_fd_pr__pfet_01v8_hvt w=30   l=0.15       ad=8.7   as=8.7   pd=60.58  ps=60.58
xlq  pgate     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=2    l=1          ad=0.58  as=0.58  pd=4.58   ps=4.58
xcl  pgate     drive_p   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* 60/0.5 LVT at the pair current: drive_n sits 0.1 to 0.15 V above vss
xln  ngate     ngate     drive_n   vss       sky130_fd_pr__nfet_01v8_lvt w=60   l=0.5        ad=17.4  as=17.4  pd=120.58 ps=120.58
xcm  ngate     drive_n   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bottom plates, estimated at 2 %
cpl  drive_p   vss       2f
cpm  drive_n   vss       2f

* --------------------------------------------------------------------------
* Class-AB pair
* --------------------------------------------------------------------------
* The pair current is what xbt leaves after xs2 and xln, so it sets the
* output current through the replicas below. xcp is HVT to keep its leakage
* out of the power-down current.
xcp  ngate     pclass    drive_p   drive_p   sky130_fd_pr__pfet_01v8_hvt w=4    l=0.5        ad=1.16  as=1.16  pd=8.58   ps=8.58
xcn  drive_p   nclass    ngate     vss       sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5        ad=0.58  as=0.58  pd=4.58   ps=4.58

* If the pair ever turns off with drive_p low and ngate high, both output
* devices stay on. xal conducts only in that state and pulls drive_p back.
xal  vdd       ngate     drive_p   vss       sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5        ad=0.12  as=0.12  pd=1.42   ps=1.42

* replicas at 1 uA per branch: xmp finger, xlp shift, xcp
xvp1 pa        pa        vdd       vdd       sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
xvp2 pa        pa        pb        pb        sky130_fd_pr__pfet_01v8_hvt w=30   l=0.15       ad=8.7   as=8.7   pd=60.58  ps=60.58
xvp3 pclass    pclass    pb        pb        sky130_fd_pr__pfet_01v8_hvt w=1.67 l=0.5        ad=0.48  as=0.48  pd=3.92   ps=3.92
xvp4 pa        ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=1    nf=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xvp5 pb        pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=4    l=1    nf=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xvp6 pclass    ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=2    l=1          ad=0.58  as=0.58  pd=4.58   ps=4.58

* replicas at 1 uA: xmn finger, xcn
xvn1 na        na        vss       vss       sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
xvn2 nclass    nclass    na        vss       sky130_fd_pr__nfet_01v8_lvt w=1.18 l=0.5        ad=0.34  as=0.34  pd=2.94   ps=2.94
xvn3 nclass    pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2    l=1          ad=0.58  as=0.58  pd=4.58   ps=4.58

* --------------------------------------------------------------------------
* Output stage
* --------------------------------------------------------------------------
* about 18 uA in xmp and 19 uA in xmn at tt
* 24/0.15 HVT: pgate is free to fall below out, and the HVT leakage meets the
* power-down budget without a supply switch.
xmp  out       pgate     vdd       vdd       sky130_fd_pr__pfet_01v8_hvt w=24   l=0.15 nf=12 ad=6.96  as=6.96  pd=48.58  ps=48.58
* 24/0.15 LVT: ngate rises to 0.73 V in a precharge at the low end at ss_cold
xmn  out       ngate     vss       vss       sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15 nf=12 ad=6.96  as=6.96  pd=48.58  ps=48.58

* Miller capacitor with zero resistor on ngate
* 9 fF and 21 kohm add about 2 deg at 0.5 pF and ff_hot, the lowest margin.
xcz  ngate     zero      sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xrz  zero      out       vss       sky130_fd_pr__res_high_po   w=0.35 l=20
* bottom plate, estimated at 2 %
cpz  zero      vss       0.2f

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
* off rises when ibias stops. The pull-up is a weak always-on device, about
* 0.5 uA at tt, against 2 uA of pull-down while biased.
xd0  off       vss       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=20         ad=0.12  as=0.12  pd=1.42   ps=1.42
xd1  off       ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=1    nf=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xd2  on        off       vdd       vdd       sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xd3  on        off       vss       vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42

* supply switch of the input copy, whose native devices conduct at zero bias
xd4  supply    off       vdd       vdd       sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58

* clamps
xk0  pgate     on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xk1  drive_p   on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xk2  pclass    on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xk3  ngate     off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xk4  nclass    off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xk5  up_gate   off       in        vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xk6  down_gate off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends aux_ota_core
