* ==========================================================================
* main_ota.sp    folded-cascode main OTA with switched-capacitor CMFB
* ==========================================================================

.subckt main_ota inp inn outp outn vcm ibias p1 p1b p2 p2b rst rstb vdd vss

* --------------------------------------------------------------------------
* Bias from the 10 uA input
* --------------------------------------------------------------------------

* NMOS unit 8/2 at 10 uA, L=2 so that the tail copies well at its low Vds
xbias    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=8      l=2    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmirpb   pbias  ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=8      l=2    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmirpc   pcas   ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=8      l=2    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* PMOS reference, one unit, cascoded so that the sources copy it at equal Vds
* Standard-Vth PMOS for the sources and their mirror: at 0.3 to 0.4 V Vds
* they give 3 to 4 times the output resistance of LVT, and they keep the
* power-down leakage at ff and 125 C to nA (the LVT sources leaked 1.1 uA).
xpref    pref   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7      l=1    nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
xprefc   pbias  pcas   pref   vdd  sky130_fd_pr__pfet_01v8_lvt w=7      l=0.35 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16

* PMOS cascode level, self-cascode replica
* The 1.5/1 triode device sets pmid 0.4 to 0.5 V under vdd, tracking the
* PMOS overdrive over corners. The boosters hold both folding nodes at pmid.
xpmid    pmid   pcas   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.5    l=1    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xpcasd   pcas   pcas   pmid   vdd  sky130_fd_pr__pfet_01v8_lvt w=7      l=0.35 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16

* NMOS cascode level, self-cascode replica fed from the PMOS reference
xpsrcn   pncas  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=7      l=1    nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58
xpsrcnc  ncas   pcas   pncas  vdd  sky130_fd_pr__pfet_01v8_lvt w=7      l=0.35 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16
xnmid    nmid   ncas   vss    vss  sky130_fd_pr__nfet_01v8     w=1      l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xncasd   ncas   ncas   nmid   vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* CMFB reference, one eighth of a half circuit
* A replica source, input device at vcm and tail leave the sink replica the
* current that balances the real sinks, so mirror errors of the tail and the
* sources cancel in cmref.
xrsrc    rfold  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=16.625 l=1    nf=1  ad=4.821  as=4.821  pd=33.83  ps=33.83
xrin     rfold  vcm    rtail  vss  sky130_fd_pr__nfet_01v8_lvt w=10     l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xrtail   rtail  ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=14     l=2    nf=1  ad=4.06   as=4.06   pd=28.58  ps=28.58
xrpc     cmref  pcas   rfold  vdd  sky130_fd_pr__pfet_01v8_lvt w=4.375  l=0.35 nf=1  ad=1.269  as=1.269  pd=9.33   ps=9.33
xrnc     cmref  ncas   cmmid  vss  sky130_fd_pr__nfet_01v8_lvt w=2.5    l=0.5  nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
xrsink   cmmid  cmref  vss    vss  sky130_fd_pr__nfet_01v8     w=3.125  l=1    nf=1  ad=0.9062 as=0.9062 pd=6.83   ps=6.83

* --------------------------------------------------------------------------
* Input pair and tail
* --------------------------------------------------------------------------

* 224/2 tail, 280 uA
xtail    tail   ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=224    l=2    nf=16 ad=32.48  as=36.54  pd=228.6  ps=257.2
* 80/0.5 LVT: low overdrive, tail above 0.15 V at ss_cold
xinp     foldn  inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=80     l=0.5  nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xinn     foldp  inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=80     l=0.5  nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9

* --------------------------------------------------------------------------
* Folding sources and PMOS cascodes
* --------------------------------------------------------------------------

* 133/1, 19 units of the reference, 190 uA
xsrcn    foldn  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=133    l=1    nf=8  ad=19.29  as=24.11  pd=135.3  ps=169.1
xsrcp    foldp  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=133    l=1    nf=8  ad=19.29  as=24.11  pd=135.3  ps=169.1
* 35/0.35 at 50 uA, the shortest LVT length, for the folding-node pole
xpcn     outn   gaten  foldn  vdd  sky130_fd_pr__pfet_01v8_lvt w=35     l=0.35 nf=8  ad=5.075  as=6.344  pd=37.32  ps=46.65
xpcp     outp   gatep  foldp  vdd  sky130_fd_pr__pfet_01v8_lvt w=35     l=0.35 nf=8  ad=5.075  as=6.344  pd=37.32  ps=46.65

* --------------------------------------------------------------------------
* Cascode gain boosters
* --------------------------------------------------------------------------

* Without boosting the gain is 53 to 59 dB over corners, because the short
* LVT cascodes and the sources at 0.4 V Vds leave the folding node near
* 20 kohm. Each PMOS cascode gate is therefore driven by a booster that
* holds its folding node at pmid.
* Input 1/2 standard-Vth NMOS: its high Vgs keeps the tail below the
* cascode gate, which sits 0.8 V under the folding node at ss_cold.
xbtailn  btailn ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=16     l=2    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
xbinn    gaten  foldn  btailn vss  sky130_fd_pr__nfet_01v8     w=1      l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbrefn   bmirn  pmid   btailn vss  sky130_fd_pr__nfet_01v8     w=1      l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbloadn  gaten  bmirn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4      l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xbdiodn  bmirn  bmirn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4      l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

xbtailp  btailp ibias  vss    vss  sky130_fd_pr__nfet_01v8     w=16     l=2    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
xbinp    gatep  foldp  btailp vss  sky130_fd_pr__nfet_01v8     w=1      l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbrefp   bmirp  pmid   btailp vss  sky130_fd_pr__nfet_01v8     w=1      l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbloadp  gatep  bmirp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4      l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xbdiodp  bmirp  bmirp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4      l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Gate capacitors, 0.1 pF
* Without them the cascode gate follows its source through Cgs above the
* booster bandwidth, and the folding-node pole cost about 10 deg of margin.
xcgaten  gaten  vdd    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcgatep  gatep  vdd    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* --------------------------------------------------------------------------
* NMOS cascodes and CMFB-controlled sinks
* --------------------------------------------------------------------------

xncn     outn   ncas   sinkn  vss  sky130_fd_pr__nfet_01v8_lvt w=20     l=0.5  nf=8  ad=2.9    as=3.625  pd=22.32  ps=27.9
xncp     outp   ncas   sinkp  vss  sky130_fd_pr__nfet_01v8_lvt w=20     l=0.5  nf=8  ad=2.9    as=3.625  pd=22.32  ps=27.9
* 25/1 at 50 uA, the whole sink under CMFB control for the smallest
* common-mode error
xsinkn   sinkn  cmfb   vss    vss  sky130_fd_pr__nfet_01v8     w=25     l=1    nf=8  ad=3.625  as=4.531  pd=27.32  ps=34.15
xsinkp   sinkp  cmfb   vss    vss  sky130_fd_pr__nfet_01v8     w=25     l=1    nf=8  ad=3.625  as=4.531  pd=27.32  ps=34.15

* --------------------------------------------------------------------------
* Output compensation
* --------------------------------------------------------------------------
* 0.25 pF a side: in p1pc the first OTA's output is almost unloaded, because
* C2 hangs on the follower, and the loop crossed at 400 to 550 MHz with
* 54 to 56 deg. The extra load costs about 8 % of GBW into the ADC.
xcop     outp   leadp  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcon     outn   leadn  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 1.2 kohm in series puts a zero near 0.5 GHz. It keeps the margin of the
* p1pc loop, where the output is nearly unloaded, and costs no GBW into the
* heavy p1 load.
xrlp     leadp  vss    vss    sky130_fd_pr__res_high_po w=1.41 l=4
xrln     leadn  vss    vss    sky130_fd_pr__res_high_po w=1.41 l=4

* --------------------------------------------------------------------------
* Switched-capacitor CMFB
* --------------------------------------------------------------------------

* Cc 0.1 pF, bottom plates on the outputs
xccp     cmfb   outp   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn     cmfb   outn   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Cs 0.05 pF
xcsp     ctopp  cbotp  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn     ctopn  cbotn  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* p1: Cs across Cc
xs1np    outp   p1     cbotp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1pp    outp   p1b    cbotp  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1nn    outn   p1     cbotn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1pn    outn   p1b    cbotn  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1tp    cmfb   p1     ctopp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1tn    cmfb   p1     ctopn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* p2: Cs charged to vcm - cmref
xs2np    vcm    p2     cbotp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2pp    vcm    p2b    cbotp  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2nn    vcm    p2     cbotn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2pn    vcm    p2b    cbotn  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2tp    cmref  p2     ctopp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2tn    cmref  p2     ctopn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Reset preset
* cmfb is held at cmref while rst is high. With the outputs held at vcm by
* the integrator reset, Cc then carries its nominal charge at release.
xsrn     cmref  rst    cmfb   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsrp     cmref  rstb   cmfb   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends main_ota
