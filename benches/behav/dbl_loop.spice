* dbl_loop: ideal delay-locked loop for the doubler bench (bench-only,
* behavioural). It holds the line where the transistor loop locks it: tap 4
* falling (feedback) at tap 0 rising (reference), both at the differential
* zero crossing (architecture: the PFD compares tap 0 rising with tap 4
* inverted rising).
* Detector: at each rising crossing of tap 0 a narrow gate (about 50 ps: a
* Gaussian of tap 0's differential voltage, 50 mV wide, taken only while it
* rises) samples tap 4's differential voltage. Tap 4 still high there (its
* falling crossing late: line too slow) drives current out of the integrator
* and lowers vctrl (faster); tap 4 already low raises it (doc/interfaces.md:
* vctrl low = minimum delay). It has no state, so unlike a two-flop PFD it
* cannot lose its pairing of edges (a PFD model did, in one mismatch sample:
* doc/notes/doubler.md); beyond its linear range (tap 4's transition) it
* pulls with a constant sign, the right one for errors within +-T/2.
* The detector is off for the first tarm (the line's start-up edges are not
* compared). Integrator cf, clamped smoothly to vmin..vmax (the transistor pump's clamp
* keeps vctrl where the cells pass edges), then a ripple filter rr, cr.
* The caller sets vctrl's start with .ic on xloop.vi and vctrl.
.subckt dbl_loop tap0p tap0n tap4p tap4n vctrl kpd=1m cf=1p rr=10k cr=0.2p
+ vmin=0.4 vmax=1.3 tarm=5n
Bd0 d0 0 V = v(tap0p) - v(tap0n)
Bg g 0 V = (time > tarm) * exp(-(v(d0)/0.05)*(v(d0)/0.05)) * 0.5*(1 + tanh(ddt(v(d0))/2e8))
* detector current (as a voltage, A): tap 4 high at the gate lowers vctrl
Braw raw 0 V = -kpd*v(g)*(v(tap4p) - v(tap4n))
* into the integrator; rising current fades above vmax, falling below vmin
Bpd 0 vi I = max(v(raw), 0)*0.5*(1 - tanh((v(vi) - vmax)/0.002))
+ + min(v(raw), 0)*0.5*(1 + tanh((v(vi) - vmin)/0.002))
Cf vi 0 {cf}
Rr vi vctrl {rr}
Cr vctrl 0 {cr}
.ends dbl_loop
