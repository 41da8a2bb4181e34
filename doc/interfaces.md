# Block interfaces and conventions

The ports, signal senses and electrical conventions that every leaf block in
`blocks/` keeps, so that the levels (`levels/dll_line.spice`,
`levels/dll_core.spice`) only instance and wire. The architecture's block
table (withinfabric_dll: architecture and budgets, section "Blocks") is the
source; where a port list here differs from it, the reason is given.

## Conventions

- Supply `VDD` (1.8 V nominal, 1.71 V at ss, 1.89 V at ff), ground `VSS`.
  Bulk of every NMOS on VSS and of every PMOS on VDD, unless a block's
  comment says why not.
- Devices: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (and their
  `_lvt` variants, `l` >= 0.35 um for lvt), `sky130_fd_pr__cap_mim_m3_1`,
  kit standard cells `sky130_fd_sc_hd__*` (VGND VNB VPB VPWR pins tied to
  VSS VSS VDD VDD). Sizes are in um (the kit's `scale=1u`). In this kit's
  device subcircuits `mult=` only scales mismatch: a multiple device is
  written `mult=N m=N`; `mf=` does not multiply a cap_mim_m3_1.
- Every size has its reason in a short comment beside the device.
- Each block ends with a marked wire-load section:

      * --- estimated wire loads (removed once the block is drawn) ---
      Cw_out out VSS 4f   $ about 20 um of route to the next block

  0.2 fF per um of estimated route, 2 fF at least.
- Digital control inputs (band bits, trim bits, hold, selects, weights) are
  CMOS levels, 1 = VDD. They come from the logic through 10 ps bridges.
- `ibias`: every block that needs a bias current takes 10 uA flowing *into*
  its `ibias` port, to a diode-connected NMOS inside the block (W/L stated
  there). `dll_bias` sources these currents from PMOS mirrors. Benches of a
  single block may feed `ibias` from an ideal 10 uA source.

## Senses

- `vctrl` low = minimum delay. The filter capacitor is from `vctrl` to VDD,
  so the PMOS loads' overdrive `VDD - vctrl - |Vtp|` is held through supply
  ripple. vbp = vctrl.
- Band `b = {b2 b1 b0}`: band 0 switches no MIM unit in (fastest), band 7
  all (slowest).
- PFD: `up` is high from a feedback edge until the matching reference edge
  (feedback early, line too fast); `up` makes the pump raise vctrl, which
  slows the line. `dn` is high from a reference edge until its feedback edge
  and lowers vctrl. `rst` high holds both flops reset and disarms the PFD;
  after `rst` falls the PFD arms on the second falling feedback edge, so the
  first pair it compares is the nearest pair of edges: out of hold the line
  is at minimum delay and the feedback early, so there the first edge
  compared is a feedback edge (review R1; "PFD, charge pump, filter and bias").
- Bang-bang detector: `late` = 1 when the feedback edge (inverted tap 4,
  after converter B) comes after the reference edge (tap 0, after converter
  A): the span is too long.
- Pump trim `t[4:0]`: the up current is `Idn x (0.68 + 0.02 x code)`;
  code 16 matches up to down, code 0 is -32 %, code 31 is +30 %. More up
  current moves the lock point so that feedback comes later.
- `hold` = 1: the pump's hold switch ties vctrl to `vhold` (below V_lo,
  minimum delay), and the logic holds the PFD in reset. hold does not
  reach the duty corrector, which integrates through HOLD and FAIL.
- Window samplers: `win_hi` = 1 when vctrl is above V_hi, `win_lo` = 1 when
  vctrl is below V_lo.

## Ports

| Block | Ports (in this order) |
|---|---|
| dll_refrx | ref_in outp outn VDD VSS |
| dll_cell | inp inn outp outn tail vbp vbn b0 b1 b2 ofp ofn VDD VSS |
| dll_dummy | tail VDD VSS |
| dll_replica | vctrl vbp vbn ibias VDD VSS |
| dll_dcc | tap0p tap0n rxp rxn ofp ofn por ibias VDD VSS |
| dll_doubler | tail1 tail3 ibias clk2x VDD VSS |
| dll_d2s | inp inn out ibias VDD VSS |
| dll_pfd | ref fb rst up upb dn dnb VDD VSS |
| dll_bbpd | ref fb late VDD VSS |
| dll_pump | up upb dn dnb t0 t1 t2 t3 t4 hold vhold ibias vctrl VDD VSS vclamp |
| dll_filter | vctrl VDD |
| dll_pimux | p0p p0n p1p p1n ... p7p p7n t4p t4n sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 ap an bp bn vbn vbp VDD VSS (t4p t4n: tap 4's equal load, never selected; vbn vbp: the line's bias, so the stages track the cells) |
| dll_pi | ap an bp bn w0 ... w7 vbn vbp clk1x VDD VSS |
| dll_bias | ib_rep ib_dcc ib_dbl ib_d2sa ib_d2sb ib_d2sc ib_d2sf1 ib_d2sf2 ib_d2sf3 ib_pump vhold vlo vhi VDD VSS vclamp vhm vfix ib_fix (vclamp: the pump's clamp; vhm: the drift-margin threshold, review R12) |
| dll_div4 | clk clk_ctl VDD VSS |
| dll_sampler | clk inp inn q VDD VSS |

The levels dll_line and dll_core have these ports.

| Level | Ports (in this order) |
|---|---|
| dll_line | inp inn vctrl vfix b0 b1 b2 por ib_rep ib_fix ib_dcc tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tail1 tail3 vbp vbn VDD VSS |
| dll_core | ref_in clk2x clk1x clk_ctl hold pfd_rst por b0 b1 b2 t0 t1 t2 t3 t4 sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 w0 w1 w2 w3 w4 w5 w6 w7 late win_hi win_lo win_hm fl1 fl2 fl3 vctrl VDD VSS |

The ports that the duty corrector's redesign added (review R17, R23, R24)
are these.

| Port | Meaning |
|---|---|
| vfix | fixed control voltage of cell 0's replica, from dll_bias, with no path from vctrl |
| ib_fix | bias current of cell 0's replica, from dll_bias |
| por | power-on reset, high at power-on, which connects the corrector's integrator to its reference, the middle of its range. por must stay high for at least 20 us after VDD has reached 1.71 V, and rst_n must stay low until por has fallen |
| rxp, rxn | the receiver's outputs (dll_line's inp and inn), whose edges the corrector's missing-edge timer watches |

Between cell 0 (the corrected cell) and cell 1, dll_line has two restoring
cells, so tap 0 is the output of the second, which runs on vbp and vbn in
the selected band and gives tap 0 the other taps' levels. Cell 0 and the
first restoring cell sit in band 4 on a replica of their own at vfix, so
tap 0's corrected duty follows neither vctrl nor the band.

`dll_bias` names each of its current outputs by the block it feeds (the
architecture lists them as "ibias outputs").

## Phases and the interpolator code

Phase k (k = 0..7, 45 degrees apart) is tap k for k = 0..3 and tap k - 4
with p and n exchanged for k = 4..7. Side A of the multiplexer takes the even
phases (sela one-hot: 0, 2, 4, 6), side B the odd ones (selb: 1, 3, 5, 7).
For PI code c (0..63), segment s = c div 8 lies between phase s and phase
s + 1 (mod 8), and r = c mod 8. The weight `w` is a thermometer count of the
eight units steered to side B: `r` when s is even (A = phase s, B = phase
s + 1), `8 - r` when s is odd (B = phase s, A = phase s + 1).
