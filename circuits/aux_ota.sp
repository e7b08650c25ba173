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

* bias input, 5 uA at tt, mirrors in 2.5 uA units of 4/2 NMOS and 4/2 PMOS
xb0  ibias     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xb1  pbias     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
* xb3 holds the drain of xb2 at the level of pgate, so xb2 and xtop see the
* same drain voltage. At ff_hot both sit 0.17 V under vdd, near the triode
* edge, and xtop then still carries exactly the current of xb1.
xb2  pdrain    pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=8    l=2    nf=2  ad=1.16  as=2.32  pd=8.58   ps=16.58
xb3  pbias     pclass    pdrain    vdd       sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=2  ad=1.16  as=2.32  pd=8.58   ps=16.58
* cascode gate, 1.25 uA: 0.42/1 puts the folding nodes 0.17 to 0.24 V under vdd
xb4  casc      ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
xb5  casc      casc      vdd       vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42

* --------------------------------------------------------------------------
* Input stage
* --------------------------------------------------------------------------
* Native pair, folded into PMOS cascodes. The natives keep the tail 0.41 V
* above vss at the bottom of the ss_cold range, and their drains sit on the
* folding nodes, which stay above the top of the range at ff, 1.62 V. Both
* drains see the same voltage, so the native DIBL gives no offset.
xtail tail     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=8    l=2    nf=2  ad=1.16  as=2.32  pd=8.58   ps=16.58
xi1  fold2     in        tail      vss       sky130_fd_pr__nfet_03v3_nvt w=10   l=0.9  ad=2.9   as=2.9   pd=20.58  ps=20.58
xi2  fold1     sense     tail      vss       sky130_fd_pr__nfet_03v3_nvt w=10   l=0.9  ad=2.9   as=2.9   pd=20.58  ps=20.58
xf1  fold1     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=16   l=2    nf=4  ad=2.32  as=2.9   pd=18.32  ps=22.9
xf2  fold2     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=16   l=2    nf=4  ad=2.32  as=2.9   pd=18.32  ps=22.9
xk1  mirror    casc      fold1     vdd       sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58   ps=8.58
xk2  ngate     casc      fold2     vdd       sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58   ps=8.58
* Unity mirror with separate pair sources: a 1:2 mirror turned the tail
* current's change over the input range into 0.26 % of gain error at tt.
xm1  mirror    mirror    vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xm2  ngate     mirror    vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xbot ngate     ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xtop pgate     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=8    l=2    nf=2  ad=1.16  as=2.32  pd=8.58   ps=16.58

* --------------------------------------------------------------------------
* Class-AB control
* --------------------------------------------------------------------------
* replicas of xmp+xcp and xmn+xcn at 2.5 uA, 30 uA in xmp and xmn at tt
* xcp and xvp1 are 1 um long: at 0.5 um xcp leaked 0.25 uA from pgate to
* ngate in power-down at ff_hot.
xcp  ngate     pclass    pgate     vdd       sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xcn  pgate     nclass    ngate     vss       sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xvn0 nclass    pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
xvn1 nclass    nclass    nlow      vss       sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xvn2 nlow      nlow      vss       vss       sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xvp0 pclass    ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
xvp1 pclass    pclass    phigh     vdd       sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
xvp2 phigh     phigh     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58

* --------------------------------------------------------------------------
* Output stage
* --------------------------------------------------------------------------
* Supply switch, off in power-down: the LVT output PMOS alone leaked about
* several uA at ff_hot with its gate at vdd, the stack about 0.2 nA.
xs   source    off       vdd       vdd       sky130_fd_pr__pfet_01v8     w=60   l=0.5  ad=17.4  as=17.4  pd=120.58 ps=120.58
* 12 units of the replicas. The gm of 30 uA sets the margin and the
* recovery of the heavy p1 load.
xmp  out       pgate     source    vdd       sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35 nf=12 ad=3.48  as=4.06  pd=27.48  ps=32.06
xmn  out       ngate     vss       vss       sky130_fd_pr__nfet_01v8_lvt w=12   l=0.5  nf=12 ad=1.74  as=2.03  pd=13.74  ps=16.03

* Miller capacitors with zero resistors
* about 20 kohm and 0.2 pF: the zero sits under the output pole of a 6 pF
* load behind a switch. Larger resistors raised the heavy-load crossover
* but cost the 0.5 pF margin at ss_cold.
xccp pgate     pzero     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn ngate     nzero     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrzp pzero     out       vss       sky130_fd_pr__res_high_po   w=0.35 l=20
xrzn nzero     out       vss       sky130_fd_pr__res_high_po   w=0.35 l=20
* bottom-plate parasitics, estimated at 2 %
cpzp pzero     vss       4f
cpzn nzero     vss       4f

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
* off rises when ibias stops. The pull-up is a weak always-on device, about
* 0.5 uA at tt, against 2.5 uA of pull-down while biased.
xd0  off       vss       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.12  as=0.12  pd=1.42   ps=1.42
xd1  off       ibias     vss       vss       sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
xd2  on        off       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xd3  on        off       vss       vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42

* clamps
xk3  pgate     on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xk4  pclass    on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xk5  pbias     on        vdd       vdd       sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xk6  ngate     off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xk7  nclass    off       vss       vss       sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* Output held at the input while powered down. The integrator outputs are
* reset to vcm then, so no switch of the p1 loads carries any voltage and
* the native switch devices, which conduct at zero gate voltage, draw
* nothing. Running, this device has out - in, near zero, across it.
xk8  out       off       in        vss       sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends aux_ota_core
