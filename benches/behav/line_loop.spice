* line_loop: behavioural loop of the line bench (bench-only, not a block).
* Holds tap 4's rising crossing on tap 0's falling crossing, the edges that
* the PFD compares, so the rising span equals tap 0's high time. Two copies
* of tap 0's inverted differential voltage, delayed by T - tw and T + tw
* (ideal matched transmission lines), open a window exactly 2 tw wide
* centred one period after each falling crossing of tap 0 (first copy
* above zero, second still below: true only after a falling crossing).
* Inside the window a current kpd x (tap4p - tap4n) charges the integrator
* cint on vctrl: tap 4 late (still below zero) lowers vctrl and speeds the
* line. Tap 4 is near linear over the window, so the loop rests where tap 4
* crosses at the window's centre. en (0 or 1, a bench source) gates the
* current, and with en at 0 cint holds vctrl. rleak (1 Gohm to vc0) only
* gives vctrl a DC path; its time constant (1 ms) is far beyond the run.
.subckt line_loop d0p d0n d4p d4n vctrl en thalf=1.25n tw=20p vc0=0.9 kpd=2e-4 cint=1p
Ein a 0 d0n d0p 2
Rin1 a b1 50
T1 b1 0 c1 0 Z0=50 TD={2*thalf-tw}
Rout1 c1 0 50
Rin2 a b2 50
T2 b2 0 c2 0 Z0=50 TD={2*thalf+tw}
Rout2 c2 0 50
Bpd 0 vctrl I = v(en)*kpd*(v(d4p)-v(d4n))*0.25*(1+tanh(v(c1)/0.01))*(1-tanh(v(c2)/0.01))
Cint vctrl 0 {cint}
Vc0 vc0n 0 {vc0}
Rleak vctrl vc0n 1e9
.ends line_loop
