* pi_loop: behavioural loop of the pi bench (bench-only, not a block).
* Holds the span tap 0 to tap 4 at T/2, rising differential crossings to
* rising, as the line bench's loop does: two copies of tap 0's differential
* voltage, delayed by T/2 - tw and T/2 + tw (ideal matched transmission
* lines), open a window 2 tw wide centred T/2 after each rising crossing of
* tap 0; inside it a current kpd x (tap4p - tap4n) flows out of the
* integrator cint on vctrl: tap 4 late (still below zero) lowers vctrl and
* speeds the line. en (0 or 1, a bench source) gates the current: a run that
* starts from a saved state (.ic) has empty delay lines for T/2, so its
* bench holds en at 0 for the first cycle. rleak (1 Gohm to vc0) only gives
* vctrl a DC path; its time constant (1 ms) is far beyond the run.
.subckt pi_loop d0p d0n d4p d4n vctrl en thalf=1.25n tw=20p vc0=0.9 kpd=2e-4 cint=1p
Ein a 0 d0p d0n 2
Rin1 a b1 50
T1 b1 0 c1 0 Z0=50 TD={thalf-tw}
Rout1 c1 0 50
Rin2 a b2 50
T2 b2 0 c2 0 Z0=50 TD={thalf+tw}
Rout2 c2 0 50
Bpd 0 vctrl I = v(en)*kpd*(v(d4p)-v(d4n))*0.25*(1+tanh(v(c1)/0.01))*(1-tanh(v(c2)/0.01))
Cint vctrl 0 {cint}
Vc0 vc0n 0 {vc0}
Rleak vctrl vc0n 1e9
.ends pi_loop
