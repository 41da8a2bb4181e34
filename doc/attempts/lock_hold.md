# lock_hold: attempts

The row asks for no loss of lock over 50 us locked at 400 MHz, with the
model's drift of the line towards V_hi (20 C), the detector's offset drift
(10 ps) and sampler and arbiter noise (doc/notes/model.md). It is met at tt
and ss and missed at ff on this branch. Each attempt below names its run.

## 1. The model as the core stands: V_hm = V_hi

dll_bias has no drift-margin output, so the model, like the logic's cosim
wrapper, takes V_hm = V_hi. `make model` at ff (model/fits/ff.svh): the
search accepted band 2 at 400 MHz with vctrl 1.1678 V, 1.3 mV below V_hi
(1.1691 V); 5.9 us into the hold the drift took vctrl above V_hi and the
logic lost lock once, then relocked in band 3. lol_events = 1. Whether the
search stops in band 2 or 3 there depends on the samplers' noise, since
band 2's lock point lies within their noise of V_hi. This is review R12's
case.

## 2. A revised dll_bias and dll_pump (V_hm = V_hi - 85 mV at ff)

A copy of this branch with a revision of blocks/dll_bias.spice and
blocks/dll_pump.spice that was not yet merged (their new ports vclamp and
vhm, and line_delay.cir's dll_bias line given the two ports),
`signoff sim signoff/dll.toml model --corner ff`: V_hm 1.0841 V, V_hi
1.1691 V. The 400 MHz hold locked in band 5 at 1.0799 V and kept lock
(lol_events 0), but at 300 MHz every start ended in FAIL in band 7:
band 7's lock point at 300 MHz is 1.1088 V, above V_hm, so the search
steps up out of every band. lock_time = 20 us (no lock).

## 3. The drift margin swept on the model at ff

The parameters of attempt 2, with V_hm set to V_hi less a margin, one
start at 300 MHz and the 400 MHz hold (model/sim.py, seed 1 and 101):

| Margin | 300 MHz from reset | 400 MHz hold |
|---|---|---|
| 0 mV | lock in 4.05 us, band 5 | band 3, no loss |
| 20 mV | lock in 4.31 us, band 6 | band 3, no loss |
| 40 mV | lock in 4.55 us, band 7 (1.1093 V) | band 4, no loss |
| 60 mV | FAIL in band 7 | band 4, no loss |
| 85 mV | FAIL in band 7 | band 5, no loss |

At ff the margin must stay below V_hi less band 7's lock point at 300 MHz
(60 mV) by the samplers' noise and the loop's settling, and above the
drift of a lock point: 20 to 40 mV served here. The row stays pending until
V_hm comes from dll_bias with a margin in that range at every corner.
