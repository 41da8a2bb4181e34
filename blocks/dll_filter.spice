* dll_filter: the loop filter, one MIM capacitor of 3 pF from vctrl to VDD.
*
* Ports (doc/interfaces.md): vctrl VDD
* Top plate (c0, first pin) on vctrl, bottom plate on VDD (review R5): above
* the loop bandwidth vctrl follows VDD, so the PMOS loads' overdrive
* VDD - vctrl - |Vtp| holds through supply ripple.
* Size from the kit's model (libs.tech/combined/continuous/
* models_capacitors.spice, parameters_cap_*.spice): C = ca x (w + dw) x
* (l + dw), ca = 2.0 fF/um2 and dw = 0.15 um at nominal; w = l = 38.58 um
* gives 38.73 um x 38.73 um = 1500 um2 and 3.00 pF (nominal), 3.35 pF with
* the high corner's ca (2.23 fF/um2, ss) and 2.67 pF with the low one
* (1.78 fF/um2, ff).
.subckt dll_filter vctrl VDD
XC1 vctrl VDD sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 mf=1 $ 3.00 pF nominal, 1500 um2
.ends dll_filter
