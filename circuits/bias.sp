* ==========================================================================
* bias.sp    constant-gm bias with latched start-up and power-down
* ==========================================================================

.subckt bias pd ibm1 ibm2 iba1 iba2 iba3 iba4 vdd vss

* --------------------------------------------------------------------------
* Core
* --------------------------------------------------------------------------

* Unit PMOS is 4/1, 5 uA at tt. Standard threshold throughout, because an
* LVT unit leaks about 30 nA at ff_hot with its gate clamped to vdd.

* diode, 2 units
xp1a  vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1b  vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerated side, 8 units (K = 4)
xp2a  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2c  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2d  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2e  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2f  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2g  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2h  vbn  vbp  src  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 17.5/0.69: 10 uA a branch at tt
xr    vdd  src  vss      sky130_fd_pr__res_high_po w=0.69 l=17.5

* NMOS mirror
* 8/4: the loop turns 1 mV of offset here into about 2 % of current
xn1   vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2   vbp  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --------------------------------------------------------------------------
* Outputs
* --------------------------------------------------------------------------

* main OTAs, 2 units each
xm1a  ibm1 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b  ibm1 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a  ibm2 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b  ibm2 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* followers, 1 unit each
xa1   iba1 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2   iba2 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3   iba3 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4   iba4 vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------

* kick is high from release until the core carries about a fifth of its
* current, then the latch flips and every start-up device is left without
* current. Nothing in here conducts once the core runs.

* injector, 0.42/2: 20 to 26 uA out of the PMOS diode
xinj  vbp   kick  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick pull-up, 0.42/4: 1.3 to 3.7 uA, outweighed by xkd as the core starts
xke   kicks pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xku   kick  kickb kicks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42
xkd   kick  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58

* kickb, high once the PMOS mirror conducts
xbu   kickb vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd   kickb kick  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42

* Latch set while the core is off. With the core off vbp sits near vdd and
* vbn near vss, so this device pulls kickb low whatever the supply ramp did
* to the latch. Running, vbp - vbn is -0.4 to +0.15 V and it stays off.
xbs   kickb vbp   vbn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------

* PMOS switches are 0.5 long: a 0.84/0.15 PMOS leaks 145 nA at ff_hot.
xip   pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xin   pdb   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamps
xcp   vbp   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn   vbn   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck   kick  pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb   kickb pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
