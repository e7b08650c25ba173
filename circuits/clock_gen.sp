* ==========================================================================
* clock_gen.sp    non-overlapping phases, subphases and switch drivers
* ==========================================================================

* --------------------------------------------------------------------------
* Gates
* --------------------------------------------------------------------------
* Plain static CMOS, one device per position, to keep the transistor count
* of the whole-circuit transients low.

* PMOS at 0.18 um, 1.4 times wider: at 0.15 um a pfet_01v8 leaks about
* 185 nA/um at ff and 125 C (1.25 nA/um at 0.18 um), which gave the block
* 17 uA in power-down. The width keeps its drive at ss and -40 C.
.subckt cg_inv a y vdd vss wn=0.65 wp=1.8 l=0.15 lp=0.18
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l}  ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cg_inv

.subckt cg_nor2 a b y vdd vss wn=0.65 wp=3.6
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b m   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cg_nor2

.subckt cg_nand2 a b y vdd vss wn=1.3 wp=1.8
xna y a m   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cg_nand2

* delay stage: two long-channel inverters
.subckt cg_delay a y vdd vss l=1
x1 a m vdd vss cg_inv wn=0.42 wp=0.42 l={l} lp={l}
x2 m y vdd vss cg_inv wn=0.42 wp=0.84 l={l} lp={l}
.ends cg_delay

* driver: a 1-2-8 buffer and a 1-4 inverter from the same node, so the
* complement leads by about one stage
.subckt cg_driver a y yb vdd vss
x1 a  m1 vdd vss cg_inv wn=1    wp=2.8
x2 m1 y  vdd vss cg_inv wn=4    wp=11.2
x3 a  m2 vdd vss cg_inv wn=0.8  wp=1.8
x4 m2 m3 vdd vss cg_inv wn=1    wp=3.2
x5 m3 yb vdd vss cg_inv wn=4    wp=11.2
.ends cg_driver

* --------------------------------------------------------------------------
* Clock generator
* --------------------------------------------------------------------------

.subckt clock_gen clk reset p1 p1b p2 p2b p1e p1eb p2e p2eb p1pc p1pcb
+ p1m p1mb p2a p2ab rst rstb vdd vss

* input buffer
xclkb  clk    clkb   vdd vss cg_inv
xclki  clkb   clki   vdd vss cg_inv

* non-overlap latch
* Each NOR waits for the other side's late phase at the driver output, so
* the gap covers the drivers and the early-phase delay.
* xf, xl, xd1_4 and xd2_2 are a little shorter than the stages around them.
* They make up for the larger driver inputs of the 0.18 um PMOS, so every
* gap, lead and width stays within 0.06 ns of its value with 0.15 um PMOS.
xnor1  clkb   p2f    p1r    vdd vss cg_nor2
xnor2  clki   p1f    p2r    vdd vss cg_nor2
xf1    p1     p1f    vdd vss cg_delay l=0.27
xf2    p2     p2f    vdd vss cg_delay l=0.27

* early phases lead by one delay stage
xl1    p1r    p1i    vdd vss cg_delay l=0.325
xl2    p2r    p2i    vdd vss cg_delay l=0.325

* p1pc: 4 delay stages
xd1_1  p1i    d1_1   vdd vss cg_delay
xd1_2  d1_1   d1_2   vdd vss cg_delay
xd1_3  d1_2   d1_3   vdd vss cg_delay
xd1_4  d1_3   d1_4   vdd vss cg_delay l=0.92
xd1_n  d1_4   d1_b   vdd vss cg_inv
xpcn   p1i    d1_b   p1pcn  vdd vss cg_nand2
xpc    p1pcn  p1pci  vdd vss cg_inv
* p1m starts a short delay after p1pc ends, so the two never overlap
xd1_d  d1_b   d1_c   vdd vss cg_delay l=0.35
xd1_g  d1_c   d1_g   vdd vss cg_inv
xmn    p1i    d1_g   p1mn   vdd vss cg_nand2
xm     p1mn   p1mi   vdd vss cg_inv

* p2a: 2 delay stages
* A longer assist lets the main OTA draw back the charge that the
* assisting capacitor has delivered.
xd2_1  p2i    d2_1   vdd vss cg_delay
xd2_2  d2_1   d2_2   vdd vss cg_delay l=0.9
xd2_n  d2_2   d2_b   vdd vss cg_inv
xan    p2i    d2_b   p2an   vdd vss cg_nand2
xa     p2an   p2ai   vdd vss cg_inv

* drivers
xdr1   p1i    p1     p1b    vdd vss cg_driver
xdr2   p2i    p2     p2b    vdd vss cg_driver
xdr1e  p1r    p1e    p1eb   vdd vss cg_driver
xdr2e  p2r    p2e    p2eb   vdd vss cg_driver
xdrpc  p1pci  p1pc   p1pcb  vdd vss cg_driver
xdrm   p1mi   p1m    p1mb   vdd vss cg_driver
xdra   p2ai   p2a    p2ab   vdd vss cg_driver
xdrr   reset  rst    rstb   vdd vss cg_driver

.ends clock_gen
