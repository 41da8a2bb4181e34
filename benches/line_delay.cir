* line bench, delay deck
.include header.spice
.include cells.spice
* default run length; params.spice may set ncyc again (the later .param wins)
.param ncyc=14
.include params.spice
.include levels/dll_line.spice
.option method=trap
.csparam per_c={1/fref}
.csparam ncyc_c={ncyc}
Vdd VDD 0 {vdd}
Vc vctrl 0 {vctrl}
Xb ib_rep ib_dcc o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
* complementary CMOS inputs, at vdd/2 for the operating point
Vclk clk 0 pulse(0 {vdd} 0.2n 125p 125p {0.5/fref-125p} {1/fref})
Vclkn clkn 0 pulse({vdd} 0 0.2n 125p 125p {0.5/fref-125p} {1/fref})
Vinip inp clk pwl(0 {vdd/2} 0.1n {vdd/2} 0.11n 0)
Vinin inn clkn pwl(0 {-vdd/2} 0.1n {-vdd/2} 0.11n 0)

* power-on held high: the corrector's integrator stays at its reference, the
* middle of its range, so every run starts alike (the figure is rising to
* rising and needs no correction)
Vpor por 0 {vdd}

Xline inp inn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line

.control
let stp = per_c/100
let tst = per_c*ncyc_c
tran $&stp $&tst 0 $&stp
let d0 = v(tap0p)-v(tap0n)
let d1 = v(tap1p)-v(tap1n)
let d2 = v(tap2p)-v(tap2n)
let d3 = v(tap3p)-v(tap3n)
let d4 = v(tap4p)-v(tap4n)
* td: the mean of four spans tap 0 to tap 4 from cycle ncyc - 7 on, over 4
let tsum = 0
let k = 0
while k < 4
  let tfrom = per_c*(ncyc_c-7+k)
  meas tran c0 when d0=0 rise=1 from=$&tfrom
  meas tran c1 when d1=0 rise=1 from=$&c0
  meas tran c2 when d2=0 rise=1 from=$&c1
  meas tran c3 when d3=0 rise=1 from=$&c2
  meas tran c4 when d4=0 rise=1 from=$&c3
  let tsum = tsum + c4 - c0
  let k = k + 1
end
let td = tsum/16*1e12
* supply current of line and bias over the last four cycles
let tfrom = per_c*(ncyc_c-4)
meas tran iavg avg i(Vdd) from=$&tfrom to=$&tst
let idd = -iavg*1e3
echo "td_ps = $&td"
echo "idd_ma = $&idd"
wrdata line_delay.txt d0 d1 d2 d3 d4 v(tap2p) v(tap2n) v(tail1) v(tail3)
.endc
.end
