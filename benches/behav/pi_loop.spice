* pi_loop: behavioural loop of the pi bench (bench-only, not a block).
* Holds the span tap 0 to tap 4 at T/2, rising differential crossings to
* rising. c is a copy of tap 0's differential voltage (x2) delayed by T/2
* (an ideal matched transmission line). Near each rising crossing of c, a
* current kpd x (tap4p - tap4n) x exp(-(c/a)^2) flows out of the
* integrator cint on vctrl; the factor (1 + tanh(dc/dt / s0))/2 keeps the
* rising crossings and drops the falling ones. Tap 4 late (still below zero
* where c crosses) lowers vctrl and speeds the line. Every factor is smooth
* (the window is about +-a / (dc/dt) wide, about 150 ps for a = 0.3 V), so
* the loop rests at the same point for any time step that follows the
* taps' edges (a window with sharp edges moved the lock point with the
* step: doc/notes/pi.md, failure 8).
* en (0 or 1, a bench source) gates the current: a run that starts from a
* saved state (.ic) has an empty delay line for T/2, so its bench holds en
* at 0 for the first cycle. rleak (1 Gohm to vc0) only gives vctrl a DC
* path; its time constant (1 ms) is far beyond the run.
.subckt pi_loop d0p d0n d4p d4n vctrl en thalf=1.25n vc0=0.9 kpd=2e-4 cint=1p a=0.3 s0=1
Ein e 0 d0p d0n 2
Rin e b 50
T1 b 0 c 0 Z0=50 TD={thalf}
Rout c 0 50
Bsl sl 0 V = ddt(v(c))*1e-9
Bpd 0 vctrl I = v(en)*kpd*(v(d4p)-v(d4n))*exp(-(v(c)/a)*(v(c)/a))*0.5*(1+tanh(v(sl)/s0))
Cint vctrl 0 {cint}
Vc0 vc0n 0 {vc0}
Rleak vctrl vc0n 1e9
.ends pi_loop
