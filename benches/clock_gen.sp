* clock_gen.sp  phase widths and gaps at 45 % clock duty, loaded

.include ../circuits/clock_gen.sp

.param high=22.5n

vsupply  vdd   0     {vdd}
vclock   clks  0     pulse(0 {vdd} 0 1n 1n {high-1n} 50n)
rclock   clks  clk   50
vreset   reset 0     0

xdut     clk reset p1 p1b p2 p2b p1e p1eb p2e p2eb p1pc p1pcb p1m p1mb p2a p2ab rst rstb vdd 0 clock_gen

* switch gates of the filter and wires, estimate
cp1   p1   0 0.4p
cp1b  p1b  0 0.3p
cp2   p2   0 0.3p
cp2b  p2b  0 0.2p
cp1e  p1e  0 0.3p
cp1eb p1eb 0 0.2p
cp2e  p2e  0 0.3p
cp2eb p2eb 0 0.2p
cpc   p1pc 0 0.2p
cpcb  p1pcb 0 0.15p
cpm   p1m  0 0.3p
cpmb  p1mb 0 0.2p
cpa   p2a  0 0.4p
cpab  p2ab 0 0.3p

.tran 0.1n 160n
.meas tran p1_rise   when v(p1)={vdd/2}   rise=2
.meas tran p1_fall   when v(p1)={vdd/2}   fall=2
.meas tran p1e_fall  when v(p1e)={vdd/2}  fall=2
.meas tran p2_rise   when v(p2)={vdd/2}   rise=2
.meas tran p2_fall   when v(p2)={vdd/2}   fall=3
.meas tran p2e_fall  when v(p2e)={vdd/2}  fall=3
.meas tran p1pc_rise when v(p1pc)={vdd/2} rise=2
.meas tran p1pc_fall when v(p1pc)={vdd/2} fall=2
.meas tran p1m_rise  when v(p1m)={vdd/2}  rise=2
.meas tran p1m_fall  when v(p1m)={vdd/2}  fall=2
.meas tran p2a_rise  when v(p2a)={vdd/2}  rise=2
.meas tran p2a_fall  when v(p2a)={vdd/2}  fall=2
.meas tran p1_next   when v(p1)={vdd/2}   rise=3
.meas tran gap12_ns    param='(p2_rise-p1_fall)*1e9'
.meas tran gap21_ns    param='(p1_next-p2_fall)*1e9'
.meas tran early1_ns   param='(p1_fall-p1e_fall)*1e9'
.meas tran early2_ns   param='(p2_fall-p2e_fall)*1e9'
.meas tran p1pc_ns     param='(p1pc_fall-p1pc_rise)*1e9'
.meas tran p1m_ns      param='(p1m_fall-p1m_rise)*1e9'
.meas tran pcgap_ns    param='(p1m_rise-p1pc_fall)*1e9'
.meas tran p2a_ns      param='(p2a_fall-p2a_rise)*1e9'
.meas tran p2after_ns  param='(p2_fall-p2a_fall)*1e9'
.meas tran iavg_ua     avg par('-i(vsupply)*1e6') from=50n to=150n
.end
