* dll_refrx
.subckt dll_refrx ref_in outp outn VDD VSS
* input buffer: drives INVX, the TG and outn's load through the TG
XMN0 a ref_in VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 mult=1 $ strong: a's edges about 35 ps at ss
XMP0 a ref_in VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 mult=1 $ p/n 3.5: threshold raised to even out rise and fall delay from a 45 % input
* inverter path: a -> outp
XMNX outp a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=1 $ drives 10 fF pair gate plus wire
XMPX outp a VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 mult=1 $ p/n 3.25: sets the rise/fall part of the skew
* pass-gate path: a -> outn, always on
XMNT outn VDD a VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 mult=1 $ size sets the mean skew against INVX
XMPT outn VSS a VDD sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 mult=1 $ p 2x n
* weak cross-coupled pair between outp and outn: aligns the two crossings
XMNC1 outp outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 mult=1 $ weak: a fifth of INVX
XMPC1 outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 mult=1 $ weak
XMNC2 outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 mult=1 $ weak
XMPC2 outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 mult=1 $ weak

* --- estimated wire loads (removed once the block is drawn) ---
Cw_a a VSS 2f         $ about 10 um inside the block
Cw_outp outp VSS 4f   $ about 20 um of route to cell 0
Cw_outn outn VSS 4f   $ about 20 um of route to cell 0
.ends dll_refrx
