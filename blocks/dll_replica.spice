* dll_replica: replica bias of the delay cells: sets vbn so that a cell's
* output pulled down by the whole tail current sits at vctrl, and drives vbp
* at vctrl from a low impedance.
*
*   XR*  replica half cell, a sixth of dll_cell built from the cell's own
*        fingers: load (diode + biased device), the pair's conducting device
*        (gate at VDD), tail on vbn. Its output rep is compared with vctrl.
*        The biased load device takes its gate from vctrl: on vbp it would
*        close a positive loop through the buffer (vbp fell to 0.54 V for
*        vctrl 1.05 V in a scratch run).
*   XA*  amplifier: lvt PMOS input pair (vctrl sits 0.55 to 1.2 V over the
*        window and corners, about Vov + |Vtp| below VDD, so a PMOS pair
*        referred to VDD keeps its tail in saturation down to Vov 0.25 V),
*        NMOS mirror load; its output is vbn. rep above vctrl raises vbn.
*        Unity-gain bandwidth of the loop >= 250 MHz (review R5) so vbn
*        follows supply ripple: 340 to 590 MHz, phase margin about 64
*        degrees, DC loop gain 38 to 40 dB (scratch AC runs over corners and
*        the window, loop opened at XA1's gate; doc/notes/line.md).
*   XV*  vbp buffer, a sixth of dll_cell with both load devices diode-
*        connected: at the replica's current its output is at the replica's
*        output, vctrl, so vbp = vctrl (within 3 mV, scratch runs), driven
*        from about 2 kohm instead of the filter node. vctrl then carries no current from the cells' gates
*        or from the duty-cycle corrector's offset network (dll_cell).
*   XS   start-up: a weak NMOS follower from rep to vbn. If vbn sits at 0 V
*        (no tail current), rep sits near VDD and XS lifts vbn until current
*        flows. In operation rep = vctrl <= 1.2 V and vbn >= 0.55 V, so its
*        Vgs stays below its threshold (off). With vctrl inside the window
*        the amplifier alone also leaves a zero-current state; at power-up
*        vctrl starts at VDD (filter to VDD) until the pump's hold brings it
*        to V_hold.
* ibias: 10 uA into an NMOS diode (W/L 2/1), mirrored to the amplifier's
*        80 uA tail.
* Current: about 0.28 mA at tt, Vov 0.5 (replica 92 uA, buffer 92 uA,
*        amplifier 80 uA, bias 20 uA): above the plan's 0.2 mA, for the
*        bandwidth on vbn's 0.5 pF and an exact copy in the buffer.
.subckt dll_replica vctrl vbp vbn ibias VDD VSS
* replica half cell, a sixth of dll_cell
XRd rep rep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=1 $ dll_cell XLPd / 6
XRb rep vctrl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=1 $ dll_cell (XLPb + XLPt) / 6, gate on vctrl itself (a gate on vbp would close a positive loop through the buffer)
XRn rep VDD rt VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=1 $ dll_cell XM1 / 6, fully on as the pair's conducting side
XRt rt vbn VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 mult=1 $ dll_cell XMT / 6
* vbp buffer, eighth size, both load devices diode-connected
XVd vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 mult=2 m=2 $ dll_cell (XLPd + XLPb + XLPt) / 6, all diode
XVn vbp VDD vt VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 mult=1 $ dll_cell XM1 / 6
XVt vt vbn VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 mult=1 $ dll_cell XMT / 6
* amplifier bias from ibias
XBn ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ ibias diode, 10 uA
XBm pb ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=1 $ 10 uA into the PMOS diode
XBp pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 mult=1 $ PMOS diode of the tail mirror
XAt as pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 mult=8 m=8 $ 80 uA tail: sets the loop's bandwidth with the vbn node's capacitance
* input pair: rep on the diode side, vctrl on the output side
XA1 ad rep as VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 mult=1 $ lvt, near weak inversion: gm about 0.8 mS at 40 uA
XA2 vbn vctrl as VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 mult=1 $ as XA1
XA3 ad ad VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=1 $ mirror diode
XA4 vbn ad VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=1 $ mirror output: vbn
* start-up
XS VDD rep vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 mult=1 $ weak follower: only with rep near VDD (no tail current)

* --- estimated wire loads (removed once the block is drawn) ---
Cw_vbn vbn VSS 20f    $ about 100 um of route along the six cells
Cw_vbp vbp VSS 20f    $ about 100 um of route along the six cells
Cw_vctrl vctrl VSS 4f $ about 20 um to the filter and pump
.ends dll_replica
