* pi bench, shared part of pi_lock.cir and pi.cir (included by both)
.option method=trap

Vdd VDD 0 {vdd}
* dll_pimux and dll_pi on a source of their own, so their current is measured alone
Vddp VDDP 0 {vdd}
* first rising edge at 0.2 ns: a run that ends at a whole number of cycles
* leaves the reference where a run from t = 0 starts it
Vref ref_in 0 pulse(0 {vdd} 0.2n 125p 125p {0.45/fref - 125p} {1/fref})
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Xb ib_rep ib_dcc o3 o4 o5 o6 o7 o8 o9 o10 vhold vlo vhi VDD 0 vclamp vhm vfix ib_fix dll_bias

Xrx ref_in rxp rxn VDD 0 dll_refrx
Vpor pors 0 0
Rpor pors por 1k
Xline rxp rxn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n
+ tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD 0 dll_line
Xloop tap0p tap0n tap4p tap4n vctrl en pi_loop thalf={0.5/fref} vc0={vc0}

* the multiplexer: phase k = tap k (k = 0..3), tap k-4 inverted (k = 4..7),
* tap 4 on its load inputs. dll_core's converters on the taps are left out
* to keep the run short (they load every tap alike).
Xmux tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n
+ tap0n tap0p tap1n tap1p tap2n tap2p tap3n tap3p tap4p tap4n
+ sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 ap an bp bn vbn vbp VDDP 0 dll_pimux
