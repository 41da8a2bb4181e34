# Crossings of the ranges

The specification's ranges allow two crossings that no corner covers: slow
devices at the low supply and -40 C, and fast devices at the low supply and
125 C. Each block's shortest bench was run once at both, with `signoff sim
signoff/dll.toml BENCH --corner ss --at vdd=1.71 --at temp=-40` and
`--corner ff --at vdd=1.71 --at temp=125`. A case that failed and was
mended is kept as a row of signoff/dll.toml where its bench can carry it.
The block pages hold the full tables.

## Results

| Bench | Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | Run | Rows kept |
|---|---|---|---|---|---|
| line | tap0_duty_ps (limit 5) | 0.108 | 1.610 | commit a0be3e4 | tap0_duty_cold, tap0_duty_hot_low |
| line | tap_skew_ps (limit 10) | 5.302 | 2.783 | commit a0be3e4 | |
| line | line_fastest_ps, line_slowest_ps, band_overlap_pct | 197.75, 887.49, 81.56 | 153.37, 510.79, 78.52 | commit a0be3e4 | |
| pump | trim_monotonic, clamp_margin_mv | 1, 96.7 | 1, 90.2 | commit 90bdc0f | pump_trim_monotonic_cold, _hot_low, pump_clamp_cold, _hot_low |
| pfd | start_ok, deadzone_ok | 1, 1 | 1, 1 | commit 90bdc0f | |
| pfd | offset at V_lo / mid / V_hi, ps (budget 30) | 3.4 / 19.9 / 32.0 | -21.6 / -27.4 / -26.3 | commit 90bdc0f (before it: -21.3 / 3.2 / 22.6 at e6f94ee, -17.9 / -24.8 / -26.9 at b56cae5) | |
| pfd | trim_step_ps (row trim_step at tt, ss, ff: 2.3 to 3.0), trim_reach_ps (13 codes) | 2.850, 36.69 | 2.606, 33.77 | commit 90bdc0f | |
| bbpd | null_ps (limit 8) | 1.5 | 2.5 | commit b56cae5 | |
| sampler | hm_margin_mv (drift margin, nominal) | 49.9 | 96.1 | commit e6f94ee | |
| model | lock_time_us, bw_max_mhz, trim_margin_codes, lol_events | 4.05, 16.7, 11, 0 | 4.67, 7.8, 14, 0 | commit e6f94ee | |
| doubler | adj_period_ps, no mismatch (limit 30 over the samples at ss) | 8.065 (400 MHz 8.065, 300 MHz 7.914) | 2.964 (400 MHz 2.411, 300 MHz 2.964) | commit 3db2842 | |
| pi | pi_inl (limit 1 LSB), pi_dnl (0.5 LSB) at 300 and 400 MHz | 300 MHz: ended with an error; 400 MHz: 0.256, 0.074 | 0.322, 0.168 (300 MHz); 0.550, 0.310 (400 MHz) | commit 0984f4b | |

At the cold crossing the doubler bench's first 300 MHz run ended with tap
0 still moving 2.50 ps over its window (8.991 ps); the bench ran it again
from the corrector's last state, where tap 0 moved 1.59 ps and the figure
read 7.914 ps, so the 300 MHz figure there is not settled to 1 ps. Its
400 MHz run moved 0.15 ps. At the hot crossing the corrector rests 60 mV
below its reference (x_settled -59.7 mV against the -28 mV it starts
from) and the 400 MHz run's tap 0 moved 1.35 ps over its window. Both
runs bracketed vctrl from the window's ends (six delay runs a frequency,
17 to 25 s), since the solve's start table holds ss at 1.8 V only; the
runs took 171 s (cold) and 110 s (hot).

At the cold crossing the pi bench's 300 MHz run ended with an error: its
sweep stopped with "Timestep too small" at 62.6 ns (trouble with the
branch of the output load's supply source, vddl), after a lock run that
completed (pending pi_cold_300). The bench of commit b6b24fb stopped in the
same way at 57.6 ns, and with KLU at 120.9 ns. At 400 MHz there the line sat 1.41 ps short of T/2
over the sweep, with drift -0.018 LSB. At the hot crossing the sweep's
span was 23.0 and 20.1 ps short of T/2 (tap 0's high time 12.7 and 12.6 ps
short at the lock run's end), drift -0.144 and -0.210 LSB, spread 0.039
and 0.050 LSB; the runs took 226 to 260 s.

The line figures at the cold crossing predate dll_bias's cold boost
(commit e6f94ee), which lowers V_hi there from 0.862 to 0.722 V. With the
boost the line bench at that crossing gave fastest 199.6 ps, slowest 596.5
ps, band overlap 22.2 %, tap_skew 7.8 ps and tap0_duty 8.45 ps with the
corrector of that commit (before the line's 3 pF integrator of commit
a0be3e4); the line and bias changes have not been run together at that
crossing.

## Failures found and mended

| Crossing | Failure | Mend |
|---|---|---|
| ss, -40 C | the line bench ended with an error (band 6 at V_hi 4055 ps a cell, band 7 no edges at 200 MHz) | the bench completes; the slow bands still do not settle at 200 MHz there (pending line_replica_headroom_cold) |
| ss, -40 C | the pump's up current stopped 40 mV above V_hi, inside the samplers' offset | clamp from the load replica of V_hi (dll_bias vclamp) |
| ss, -40 C | PFD and pump offset 45.7 ps at 0.80 V; the dead-zone check at a fixed 1.10 V above the clamp | up source one unit above the DC match; the pfd bench's points from the corner's window |
| ss, -40 C | loop_bandwidth 23.0 MHz against 20 (model bench, commit dbe2899): V_hi's overdrive 0.30 V | dll_bias's cold boost: V_hi's overdrive 0.437 V, 16.7 MHz |
| ss, -40 C | tap0_duty 6.12 ps, the corrector's loop ringing with a 1.5 pF integrator | 3 pF integrator: 0.108 ps |
| ff, 1.71 V, 125 C | tap0_duty 14.2 ps (corrector on cell 0's outputs) | corrector ahead of two restoring cells: 1.610 ps |
| ff, 1.71 V, 125 C | the model bench ended with an error: its pump sweep stopped below the clamp | sweep to 1.55 V |

## Not run

Passives against transistors (ss devices with low R and C, ff devices with
high R and C) cannot be set through signoff (pending passives_crossing);
the pump, pfd, bbpd and sampler benches were run outside it (PFD, charge
pump, filter and bias: Crossings). The loop bench is not run at the
crossings (over 15 minutes a corner). The logic bench has no corners.

The line, doubler and pi figures above were taken before commit 9470023,
which put cell 0 on a fixed bias and gave the duty corrector a missing-edge
timer and a power-on switch. Those benches have not been run at the
crossings since. The new corrector was run at both crossings in scratch decks
of dll_refrx, dll_line and dll_bias at a fixed vctrl. From mid-range it
settles within 1 ps of its rest in about 400 ns at ss, 1.71 V, -40 C
(400 MHz, 45 % reference). At ff, 1.71 V, 125 C with a 55 % reference at
300 MHz its time constant is about 400 ns and its range is nearly used.
