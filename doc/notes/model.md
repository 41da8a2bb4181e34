# Loop model

The model is real-number SystemVerilog in `model/`, one block a file, each
block written as the equation that its bench fits. `dll_afe` contains the
analog core's instances and wiring, with exactly the ports that
`rtl/dll_ctrl.sv` has towards the core, so the real logic closes around it in
Icarus Verilog (and in Verilator 5 with `--timing`). Times are in ps
(`timescale 1ps/1fs`), voltages in V, currents in A, charges in C.

## Ports of dll_afe

| Port | Direction | Meaning |
|---|---|---|
| hold | in | 1 ties vctrl to V_hold through the pump's hold switch, and freezes the duty-cycle corrector |
| pfd_rst | in | 1 holds the phase detector reset and disarmed |
| band[2:0] | in | delay band, 0 the fastest |
| trim[4:0] | in | pump up-current trim, 16 matched |
| clk_ctl | out | the reference divided by 4 (converter C and the divider) |
| late | out | bang-bang arbiter: 1 when the feedback edge comes after the reference edge |
| win_hi, win_lo, win_hm | out | window samplers: vctrl above V_hi, below V_lo, above V_hm |
| fl[2:0] | out | false-lock samplers of taps 3, 2, 1 at tap 0's rising edge |

## Run conditions

A testbench sets these variables of `dll_afe` hierarchically (for example
`u_afe.fref_hz = 400e6;`). Each takes effect at the next edge that uses it,
and the two drift rates within 10 ns.

| Variable | Default | Meaning |
|---|---|---|
| fref_hz | 300e6 | reference frequency |
| ref_on | 1 | 0 stops the reference after the current period |
| ref_lost_level | 1 | level at which a stopped reference is held |
| ref_duty | 0.45 | high time of ref_in over the period |
| phase_ps | 0 | reference phase; the task `phase_step(step_ps)` adds to it |
| offset_ps | 0 | delay of the feedback edge as the phase detector alone sees it (negative: of the reference edge), a detector and pump offset that the trim must cancel |
| offset_drift_ps_per_us | 0 | drift of offset_ps |
| temp_c | 0 | temperature of the line above the corner's |
| temp_drift_c_per_us | 0 | drift of temp_c |
| bbpd_sigma_ps | 0 | normal jitter of the arbiter's skew, each decision |
| sampler_sigma_v | 0 | normal noise of the window samplers, each decision |
| win_hi_offset_v, win_lo_offset_v, win_hm_offset_v | 0 | offsets of the window samplers |
| seed | 1 | seed of the arbiter's and samplers' noise |

`phase_step(step_ps)` moves every reference edge later by step_ps from the
falling edge of the first pulse that starts after the call, so the step
lands inside a high phase and the phase detector sees it for one period.

`power_up(vctrl_v, dcc_ps, div_count, pfd_flops)` sets the state before
reset: vctrl, the corrector's correction of tap 0's falling edge, the
divider's count and the detector's flops {up, dn, arm1, arm2}.

## Corner parameters

The parameters are in a package `dll_fit`, one file a corner,
`model/fits/CORNER.svh`, written by `model/fit.py` from the model bench's
runs at that corner (`make model`). `model/dll_fit.sv` includes the file
named by the macro `DLL_FIT` (default `"fits/tt.svh"`), so a compile selects
the corner with `-I model -DDLL_FIT='"fits/ss.svh"'`. The model's files are
compiled in this order: `dll_model_pkg.sv`, `dll_fit.sv`, the block files
`dll_*_model.sv`, `dll_afe.sv`.
