* Behavioural stand-ins for the leaf blocks, used only by the bring-up bench
* (benches/bringup.py): same names and ports as blocks/*.spice, so that the
* loop can be closed on them first and each swapped for its transistors one
* at a time. Not product circuits: B sources, ideal elements and XSPICE.
* Digital parts use XSPICE with 10 ps delays, never the 1 ns default.

* smooth logic level of a node against VDD/2 (0..1)
.func lvl(x, vd) {0.5*(1+tanh((x - vd/2)/0.05))}

* ---- reference receiver: complementary CMOS copies of ref_in, 20 ps edges
.subckt dll_refrx ref_in outp outn VDD VSS
Bp xp VSS V = V(VDD,VSS)*lvl(V(ref_in,VSS), V(VDD,VSS))
Bn xn VSS V = V(VDD,VSS)*(1 - lvl(V(ref_in,VSS), V(VDD,VSS)))
Rp xp outp 1k
Rn xn outn 1k
Cp outp VSS 20f
Cn outn VSS 20f
.ends dll_refrx

* ---- delay cell: tanh-steered tail current into resistive loads whose
* conductance rises with the load overdrive VDD - vbp - 0.45, so the delay
* goes as C / (k Vov); the swing is VDD - vbp (symmetric load). Band b adds
* b x 40 fF a side. ofp - ofn adds to the input difference (the DCC's trim);
* cells 1 to 4 tie both to VSS.
.subckt dll_cell inp inn outp outn tail vbp vbn b0 b1 b2 ofp ofn VDD VSS
.param kg=700u c0=185f cu=40f vs=0.12
Bg gl VSS V = {kg}*max(V(VDD,vbp) - 0.45, 0.05)
Bsw sw VSS V = V(VDD,vbp)
Bln VDD outn I = V(gl)*V(VDD,outn) - V(gl)*V(sw)*0.5*(1+tanh((V(inp,inn)+V(ofp,ofn))/{vs}))
Blp VDD outp I = V(gl)*V(VDD,outp) - V(gl)*V(sw)*0.5*(1-tanh((V(inp,inn)+V(ofp,ofn))/{vs}))
Bcn outn VSS I = {cu}*(lvl(V(b0),V(VDD)) + 2*lvl(V(b1),V(VDD)) + 4*lvl(V(b2),V(VDD)))*ddt(V(outn))
Bcp outp VSS I = {cu}*(lvl(V(b0),V(VDD)) + 2*lvl(V(b1),V(VDD)) + 4*lvl(V(b2),V(VDD)))*ddt(V(outp))
Cn outn VSS {c0}
Cp outp VSS {c0}
Btail tail VSS V = 0.5 - 0.05*tanh(V(inp,inn)/{vs})**2
.ends dll_cell

.subckt dll_dummy tail VDD VSS
C1 tail VSS 5f
.ends dll_dummy

.subckt dll_replica vctrl vbp vbn ibias VDD VSS
Evbp vbp VSS vctrl VSS 1
Vbn vbn VSS 0.7
Rib ibias VSS 10k
.ends dll_replica

.subckt dll_dcc tap0p tap0n ofp ofn ibias VDD VSS
* integrator of the tap's mean difference, about 100 ns, into cell 0's offset
Bi VSS x I = 10u*V(tap0p,tap0n)
Cx x VSS 1p
Rx x VSS 100meg
Ep ofp VSS x VSS -0.5
En ofn VSS x VSS 0.5
Rib ibias VSS 10k
.ends dll_dcc

* ---- bias: 10 uA into each receiver; thresholds referred to VDD
.subckt dll_bias ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2
+ ib_d2sf3 ib_pump vhold vlo vhi VDD VSS
I1 VDD ib_rep 10u
I2 VDD ib_dcc 10u
I3 VDD ib_dbl 10u
I4 VDD ib_d2sa 10u
I5 VDD ib_d2sb 10u
I6 VDD ib_d2sc 10u
I7 VDD ib_d2sf1 10u
I8 VDD ib_d2sf2 10u
I9 VDD ib_d2sf3 10u
I10 VDD ib_pump 10u
Bhold vhold VSS V = V(VDD,VSS) - 1.35
Blo vlo VSS V = V(VDD,VSS) - 1.20
Bhi vhi VSS V = V(VDD,VSS) - 0.80
.ends dll_bias

* ---- differential to CMOS converter, 20 ps edges
.subckt dll_d2s inp inn out ibias VDD VSS
Bo x VSS V = V(VDD,VSS)*0.5*(1+tanh(V(inp,inn)/0.02))
Ro x out 1k
Co out VSS 20f
Rib ibias VSS 10k
.ends dll_d2s

* ---- PFD: fb flop gives up, ref flop gives dn, reset after 150 ps; the ref
* flop is held reset until an arming flop has seen a feedback edge after rst
.subckt dll_pfd ref fb rst up upb dn dnb VDD VSS
Aad [ref fb rst] [dref dfb drst] adc1
Ahi dhi hi1
Aup dhi dfb NULL rup dup dupb dff1
Adn dhi dref NULL rdn ddn ddnb dff1
Aarm dhi dfb NULL drst darm darmb dff1
Aboth [dup ddn] dboth and1
Adly dboth dbd buf150
Aor1 [dbd drst] rup or1
Aor2 [dbd drst darmb] rdn or1
Ada [dup dupb ddn ddnb] [up upb dn dnb] dac1
.ends dll_pfd

* ---- bang-bang: late = 1 when fb rises after ref
.subckt dll_bbpd ref fb late VDD VSS
Aad [ref fb] [dref dfb] adc1
Aff dfb dref NULL NULL dq dqb dff1
Ada [dqb] [late] dac1
.ends dll_bbpd

* ---- pump: up current Idn x (0.68 + 0.02 code), down 100 uA, hold switch
.subckt dll_pump up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD VSS
Bup VDD vctrl I = 100u*(0.68 + 0.02*(lvl(V(t0),V(VDD)) + 2*lvl(V(t1),V(VDD))
+ + 4*lvl(V(t2),V(VDD)) + 8*lvl(V(t3),V(VDD)) + 16*lvl(V(t4),V(VDD))))*lvl(V(up),V(VDD))
Bdn vctrl VSS I = 100u*lvl(V(dn),V(VDD))
Bh vctrl vhold I = V(vctrl,vhold)/500*lvl(V(hold),V(VDD))
Rib ibias VSS 10k
.ends dll_pump

.subckt dll_filter vctrl VDD
C1 vctrl VDD 3p
.ends dll_filter

* ---- divide by 4
.subckt dll_div4 clk clk_ctl VDD VSS
Aad [clk] [dclk] adc1
Af1 d1b dclk NULL NULL d1 d1b dff1
Af2 d2b d1 NULL NULL d2 d2b dff1
Ada [d2] [clk_ctl] dac1
.ends dll_div4

* ---- sampler: q = (inp > inn) at the rising edge of clk
.subckt dll_sampler clk inp inn q VDD VSS
Bc c VSS V = V(VDD,VSS)*0.5*(1+tanh(V(inp,inn)/0.002))
Aad [clk c] [dclk dc] adc1
Aff dc dclk NULL NULL dq dqb dff1
Ada [dq] [q] dac1
.ends dll_sampler

* ---- doubler, multiplexer and interpolator: stand-ins that pass a clock
.subckt dll_doubler tail1 tail3 ibias clk2x VDD VSS
Bo x VSS V = V(VDD,VSS)*0.5*(1+tanh(V(tail1,tail3)/0.005))
Ro x clk2x 1k
Co clk2x VSS 20f
Rib ibias VSS 10k
.ends dll_doubler

.subckt dll_pimux p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ t4p t4n sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 ap an bp bn vbn vbp VDD VSS
Ea ap VSS p0p VSS 1
Eb an VSS p0n VSS 1
Ec bp VSS p1p VSS 1
Ed bn VSS p1n VSS 1
.ends dll_pimux

.subckt dll_pi ap an bp bn w0 w1 w2 w3 w4 w5 w6 w7 vbn vbp clk1x VDD VSS
Bo x VSS V = V(VDD,VSS)*0.5*(1+tanh(V(ap,an)/0.02))
Ro x clk1x 1k
Co clk1x VSS 20f
.ends dll_pi

* ---- XSPICE models, with explicit delays
.model adc1 adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10p fall_delay=10p)
.model dac1 dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and1 d_and(rise_delay=10p fall_delay=10p)
.model or1 d_or(rise_delay=10p fall_delay=10p)
.model buf150 d_buffer(rise_delay=150p fall_delay=10p)
.model hi1 d_pullup(load=0)
