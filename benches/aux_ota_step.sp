* aux_ota_step.sp  precharge of a 3 pF load through a switch, both polarities

.include ../circuits/aux_ota.sp
.include ../circuits/tgate.sp

.param vcm=0.9 vin_cm=0.8

* --------------------------------------------------------------------------
* Supplies and stimulus
* --------------------------------------------------------------------------
vsupply  vdd     0       {vdd}
vcommon  common  0       {vcm}
ibias    vdd     bias    5u
btemp    temp    0       v=temper

* input steps to vcm+0.25 V, then to vcm-0.25 V, well ahead of each precharge
vin      in      0       pwl(0 {vcm} 5n {vcm} 6n {vcm+0.25} 95n {vcm+0.25} 96n {vcm} 105n {vcm} 106n {vcm-0.25} 200n {vcm-0.25})

* p1 closes at 41 ns and 141 ns, the resets open 1 ns earlier
vp1      p1      0       pulse(0 {vdd} 41n 0.2n 0.2n 49n 100n)
vp1b     p1b     0       pulse({vdd} 0 41n 0.2n 0.2n 49n 100n)
vrst     rst     0       pulse({vdd} 0 40n 0.2n 0.2n 51n 100n)
vrstb    rstb    0       pulse(0 {vdd} 40n 0.2n 0.2n 51n 100n)

* --------------------------------------------------------------------------
* Follower and its p1 load
* --------------------------------------------------------------------------
xdut     in      out     bias    vdd     0 aux_ota
vout     out     node    0

* 3 pF reset to vcm, and 3 pF already at the target
xs_pre   node    pre     p1      p1b     vdd 0 tgate
xs_held  node    held    p1      p1b     vdd 0 tgate
xr_pre   common  pre     rst     rstb    vdd 0 tgate
xr_held  in      held    rst     rstb    vdd 0 tgate
cpre     pre     0       3p
cheld    held    0       3p
cnode    node    0       50f

.control
set noaskquit
tran 0.01n 200n

* p1pc window: 2.5 ns at a high supply, 7 ns at a low supply when cold,
* 4 ns otherwise (the hot, low-supply crossings take the typical width)
let degrees = v(temp)[0]
let supply = v(vdd)[0]
let window = 4n
if supply > 1.9
  let window = 2.5n
end
if supply < 1.7
  if degrees < 0
    let window = 7n
  end
end
let window_ns = window*1e9
let vc = v(common)[0]

* The load is judged against the follower's input, the value that it must
* reach, so that a gain error of the follower counts as missing charge.
let t_up = 41n + window
let t_down = 141n + window
meas tran pre_up find v(pre) at=$&t_up
meas tran target_up find v(in) at=$&t_up
meas tran final_up find v(pre) at=89n
meas tran pre_down find v(pre) at=$&t_down
meas tran target_down find v(in) at=$&t_down
meas tran final_down find v(pre) at=189n
meas tran isource max i(vout) from=40n to=90n
meas tran isink min i(vout) from=140n to=190n

let pc_up_pct = 100*(pre_up - vc)/(target_up - vc)
let pc_down_pct = 100*(pre_down - vc)/(target_down - vc)
let pc_share_pct = min(pc_up_pct, pc_down_pct)
let isource_ma = 1e3*isource
let isink_ma = -1e3*isink
let ipeak_ma = min(isource_ma, isink_ma)
let final_up_v = final_up
let final_down_v = final_down
let settle_up_mv = 1000*(final_up - target_up)
let settle_down_mv = 1000*(final_down - target_down)
print window_ns pc_up_pct pc_down_pct pc_share_pct
print isource_ma isink_ma ipeak_ma final_up_v final_down_v settle_up_mv settle_down_mv
.endc

.end
