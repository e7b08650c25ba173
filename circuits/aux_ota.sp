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

* bias input, 5 uA in, 4 uA reference for the PMOS sources
* Mirrors use L=1 rather than longer devices to keep the gate load on ibias
* and pbias small, so the follower does not slow the bias start-up.
xb0  ibias     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=10   l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
xb1  pbias     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xb2  pbias     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* --------------------------------------------------------------------------
* Sense gate references
* --------------------------------------------------------------------------
* copy of the input, xr5 cancels the level shift of xr1
* Native devices keep every node here inside the ss_cold supply. Their DIBL
* is large, so xr0 holds xr1 at about the drain voltage of xr5.
xr1  mid       in        copy      vss       sky130_fd_pr__nfet_03v3_nvt w=4    l=0.9  ad=1.16  as=1.16  pd=8.58   ps=8.58
xr0  supply    up_gate   mid       vss       sky130_fd_pr__nfet_03v3_nvt w=6    l=0.9  ad=1.74  as=1.74  pd=12.58  ps=12.58
xr2  copy      ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xr3  up_gate   pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
* 12/0.9: sets the offset of xs1 near zero at tt
xr4  up_gate   up_gate   copy_up   vss       sky130_fd_pr__nfet_03v3_nvt w=12   l=0.9  ad=3.48  as=3.48  pd=24.58  ps=24.58
xr5  copy_up   copy_up   copy      vss       sky130_fd_pr__nfet_03v3_nvt w=4    l=0.9  ad=1.16  as=1.16  pd=8.58   ps=8.58

* sink-side reference, one finger of xs2 at 0.2 uA
xr6  down_gate down_gate sense     sense     sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xr7  down_gate ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=2    l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58

* hold capacitors to the input
* Both gates follow the input through these capacitors, while xr6 pulls
* down_gate towards the output only with a time constant of tens of ns,
* so that xs2 answers the output error of a precharge and not the signal.
xca  in        up_gate   sky130_fd_pr__cap_mim_m3_1 w=7  l=7
xcb  in        down_gate sky130_fd_pr__cap_mim_m3_1 w=7  l=7
* bottom-plate parasitics, estimated at 2 %
cpa  up_gate   vss       2f
cpb  down_gate vss       2f

* --------------------------------------------------------------------------
* Sense pair
* --------------------------------------------------------------------------
* 16/0.9 at about 9 uA: pulls pgate down as the output drops
xs1  pgate     up_gate   sense     vss       sky130_fd_pr__nfet_03v3_nvt w=16   l=0.9  ad=4.64  as=4.64  pd=32.58  ps=32.58
* 20 fingers of xr6, 4 uA: pushes ngate up as the output rises
xs2  ngate     down_gate sense     sense     sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=20  ad=2.9   as=2.9   pd=25.8   ps=25.8

* --------------------------------------------------------------------------
* Output gate network
* --------------------------------------------------------------------------
* About 15 uA in and 10 uA out at tt. xs1 carries the difference plus the
* current of xs2, which leaves a fixed 6 uA in xcp and xcn whatever the
* sense pair does, so the class-AB bias does not move with it.
xt   pgate     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=34   l=1    ad=9.86  as=9.86  pd=68.58  ps=68.58
xbt  ngate     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=20   l=1    ad=5.8   as=5.8   pd=40.58  ps=40.58
xcp  ngate     pclass    pgate     vdd       sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xcn  pgate     nclass    ngate     vss       sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58

* --------------------------------------------------------------------------
* Output stage
* --------------------------------------------------------------------------
* 50/0.35: pgate cannot fall below out, so Vsg is short at the top of the
* ss_cold range. Longer devices leak less at ff_hot but lose that headroom.
xmp  out       pgate     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt w=50   l=0.35 ad=14.5  as=14.5  pd=100.58 ps=100.58
xmn  out       ngate     vss       vss       sky130_fd_pr__nfet_01v8_lvt w=20   l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58

* Miller capacitors with zero resistors
* 42 kohm: 6 pF behind the switch puts a low pole in the loop, and the zero
* keeps the phase margin above 45 deg from 0.05 to 6 pF.
xccp pgate     pzero     sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xccn ngate     nzero     sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xrzp pzero     out       vss       sky130_fd_pr__res_high_po   w=0.35 l=45
xrzn nzero     out       vss       sky130_fd_pr__res_high_po   w=0.35 l=45
* bottom-plate parasitics, estimated at 2 %
cpzp pzero     vss       0.8f
cpzn nzero     vss       0.8f

* --------------------------------------------------------------------------
* Class-AB bias
* --------------------------------------------------------------------------
* replicas of xmn+xcn and xmp+xcp at 2 uA, about 20 uA in xmp and xmn at tt
xvn0 nclass    pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xvn1 nclass    nclass    nclass_lo vss       sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
xvn2 nclass_lo nclass_lo vss       vss       sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.15 ad=1.02  as=1.02  pd=7.58   ps=7.58
xvp0 pclass    ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xvp1 pclass    pclass    pclass_hi vdd       sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xvp2 pclass_hi pclass_hi vdd       vdd       sky130_fd_pr__pfet_01v8_lvt w=7    l=0.35 ad=2.03  as=2.03  pd=14.58  ps=14.58

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
* off rises when ibias stops. The pull-up is a weak always-on device, about
* 0.5 uA at tt, against 2 uA of pull-down while biased.
xd0  off       vss       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.12  as=0.12  pd=1.42   ps=1.42
xd1  off       ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xd2  on        off       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xd3  on        off       vss       vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42

* supply switch of the input copy, whose native devices conduct at zero bias
xd4  supply    off       vdd       vdd       sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58

* clamps
* down_gate parks at vss, not at the output level: from there xr7 alone took
* about 1 us to pull it down to its working level after power-down, while
* xr6 lifts it from vss within tens of ns. It is not clamped above sense,
* because xr6 and xs2 have their wells on sense.
xk0  pgate     on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xk1  pclass    on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xk2  down_gate off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xk3  ngate     off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xk4  nclass    off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xk5  up_gate   off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends aux_ota_core
