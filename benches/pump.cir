* pump bench, dc: dll_pump on dll_bias, swept over vctrl in each state and code
.include header.spice
.include cells.spice
.include params.spice
.csparam vdd_c={vdd}
.csparam vstart_c={vstart}
.csparam vstop_c={vstop}
.csparam vstep_c={vstep}
.csparam cstart_c={cstart}
.csparam cstop_c={cstop}
vdd VDD 0 {vdd}
vdp VDP 0 {vdd}
.include benches/pump_biasnet.spice
vvc vc 0 {vstart}
vm vc vctrl 0
vhl hold 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
XP up upb dn dnb t0 t1 t2 t3 t4 hold vhold ib vctrl VDP 0 vclamp dll_pump

.control
* code 16: idle, then dn on, then both on (the reset overlap)
dc vvc $&vstart_c $&vstop_c $&vstep_c
wrdata pump_idle.dat i(vm) v(xp.vbuf) i(vdp)
alter vdn $&vdd_c
alter vdnb 0
dc vvc $&vstart_c $&vstop_c $&vstep_c
wrdata pump_dn.dat i(vm)
alter vup $&vdd_c
alter vupb 0

* both on at every code: only the up current moves with the code
set appendwrite
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = vdd_c*($code - 2*floor($code/2))
  let b1 = vdd_c*(floor($code/2) - 2*floor($code/4))
  let b2 = vdd_c*(floor($code/4) - 2*floor($code/8))
  let b3 = vdd_c*(floor($code/8) - 2*floor($code/16))
  let b4 = vdd_c*floor($code/16)
  alter vt0 $&b0
  alter vt1 $&b1
  alter vt2 $&b2
  alter vt3 $&b3
  alter vt4 $&b4
  dc vvc $&vstart_c $&vstop_c $&vstep_c
  wrdata pump_both.dat i(vm)
end
unset appendwrite

* clamp level: both on at code 16, fine steps
alter vt0 0
alter vt1 0
alter vt2 0
alter vt3 0
alter vt4 $&vdd_c
dc vvc $&cstart_c $&cstop_c 1m
wrdata pump_clamp.dat i(vm) v(xp.over)
.endc
.end
