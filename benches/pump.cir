* pump bench, DC part: three copies of dll_pump at one trim code, swept over
* vctrl together.
*
* Run by benches/pump.py, which writes params.spice: the trim bits c0..c4
* (0 or 1) and the sweep. Each copy has its own ideal 10 uA ibias (a
* single-block bench) and its own ideal vctrl source, all at vc:
*   XA  idle (up = dn = 0): current into vctrl is the leakage; vbuf is read
*   XB  up = dn = 1 (as in the reset overlap): Iup - Idn goes into vctrl
*   XC  dn = 1, up = 0: Idn comes out of vctrl
* The script takes Idn = I(XC) - I(XA) and Iup = Idn + (I(XB) - I(XA)) out.
* The states are ones the buffer can hold: vbuf's load is zero idle and at
* most 32 uA with both on. Up alone held on (as a DC state, not a pulse)
* would ask the buffer for 100 uA and pull vbuf down; at ss the off switch
* from nu to vbuf then leaks about 1 uA (scratch run), so that state is not
* used. Down alone lets vbuf rise to near VDD, where the off switches from nd
* are cut off (gate-source below 0).
* hold = 0, vhold = 0.5 V (an ideal source, as dll_bias would give).
* The supply current of the three copies is written too (the script takes a
* third of it as one pump's).
.include header.spice
.include cells.spice
.include params.spice

vdd VDD 0 {vdd}
vvc vc 0 0.8
vh vhold 0 0.5
vhl hold 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vt0 t0 0 {c0*vdd}
vt1 t1 0 {c1*vdd}
vt2 t2 0 {c2*vdd}
vt3 t3 0 {c3*vdd}
vt4 t4 0 {c4*vdd}

* idle copy
iA VDD ibA 10u
vmA vc vcA 0
XA lo hi lo hi t0 t1 t2 t3 t4 hold vhold ibA vcA VDD 0 dll_pump
* both copy
iB VDD ibB 10u
vmB vc vcB 0
XB hi lo hi lo t0 t1 t2 t3 t4 hold vhold ibB vcB VDD 0 dll_pump
* down copy
iC VDD ibC 10u
vmC vc vcC 0
XC lo hi hi lo t0 t1 t2 t3 t4 hold vhold ibC vcC VDD 0 dll_pump

.control
run
wrdata pump_dc.dat i(vmA) i(vmB) i(vmC) v(xa.vbuf) v(xa.over) i(vdd)
.endc
.end
