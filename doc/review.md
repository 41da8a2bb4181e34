# Design review findings: tests, runs and status

Findings R1 to R8 are the first review of the plan (withinfabric_dll:
design review of the plan). R9 to R13 are the cases of the second review
of the plan (the cases read from the plan and the specification, nothing
simulated), entered here in the project's words. Each names the test that
shows it fixed, the run that showed it, and its status. A status of "open"
means the test is not built or not yet passing; such a finding is also on
`signoff/pending` under a key with no colon.

| Finding | What failed in the plan | Fix in the design | Test | Run | Status |
|---|---|---|---|---|---|
| R1 | A two-flop PFD keeps the edge pairing it starts in; from minimum delay it could pair each reference edge with the next feedback edge and rail vctrl | dll_pfd: reset held by `rst` (the logic's pfd_rst); after release, the reference flop stays reset until an arming flop has seen a feedback edge; early feedback raises vctrl | row pfd_start (pfd bench, every corner: 18 starts, both signs); fault "PFD arming removed" (not built yet) | pfd bench in the clean-clone run of 2026-12-21 21:53: start_ok 1 at tt, ss, ff (18 starts, none failed); the loop on transistors at tt started from +111 ps and locked (doc/bringup.md, step 3) | test passes; open for its planted fault |
| R2 | The bang-bang sampler's null sat a converter delay from lock | dll_bbpd: symmetric arbiter on the outputs of converters A and B, the PFD's own inputs, equally loaded; converter C drives the divider and samplers | row bb_null (bbpd bench, every corner); fault "arbiter fed from converter C" (not built yet: the bbpd bench builds its own converters, so a wiring fault in dll_core would not reach it) | bbpd bench in the clean-clone run of 2026-12-21 21:53: 0.625 ps tt, 0.875 ps ss; 0.625 ps ff in the block's own run (doc/notes/conv.md) | test passes; open for its planted fault |
| R3 | Loss of lock on equal bang-bang decisions fired on a good lock | logic: equal decisions only move the trim in LOCKED; loss of lock only on window, false-lock pattern or trim leaving codes 2 to 29 | row lock_hold (model); logic bench case with constant decisions; fault "loss of lock on equal decisions" | logic bench (`signoff sim signoff/dll.toml logic`, 2026-12-21): failures 0, including 10,000 equal decisions each way; the planted fault gives failures 8 (doc/notes/logicfaults.md) | logic part passes; open for lock_hold (model not built) |
| R4 | Band figures at the vctrl ends, where the logic never decides; bandwidth too high at V_hi | line figures at dll_bias's V_lo and V_hi less the samplers' offset; V_hi at Vov >= 0.35 V; C = 3 pF; two-way search | rows line_fastest, line_slowest, band_overlap (line bench, window narrowed by three sigma of the samplers' offset), loop_bandwidth (model); logic case of the two-way search | line bench in the clean-clone run of 2026-12-21 21:53: all three met at tt, ss, ff (fastest 166.6 / 201.8 / 126.8 ps, slowest 673.9 / 825.5 / 486.6 ps, overlap 80.7 / 81.1 / 80.4 %); logic bench: start in band 3 locks in band 2 | line rows pass; open for loop_bandwidth (model) |
| R5 | Filter capacitor to VSS put supply ripple on the loads' overdrive | dll_filter: one cap_mim_m3_1 from vctrl to VDD; thresholds referred to VDD; replica amplifier bandwidth >= 250 MHz | row supply_jitter (supply bench) | not built yet | open (the capacitor to VDD is in dll_filter) |
| R6 | Tap 0's duty cycle set the lock point and the 2x periods | dll_dcc integrates tap 0's mean difference into cell 0's offset inputs; benches drive ref_in at 45 % duty through dll_refrx | row tap0_duty (line bench); adjacent_period, static_phase_error with the 45 % reference | tap0_duty 1.70 / 3.28 / 1.46 ps (tt, ss, ff; clean-clone run, 21:53); adjacent_period 120 to 127 ps at every corner in the doubler's nominal runs (doc/notes/doubler.md): the corrector leaves tap 0's sides at unequal low levels, so tail 1 carries the fundamental | tap0_duty passes; open: adjacent_period fails, static_phase_error needs the model |
| R7 | A missing reference froze the logic; the register port crossed clocks unsynchronised | cfg_clk register port with a holding handshake and two-flop status synchronisers; watchdog in the cfg_clk domain (see R9) | logic bench cases: reference stopped after lock; writes at swept cfg_clk phases | logic bench, 2026-12-21: failures 0 | passes |
| R8 | Smaller: PI side switched with its weight; fixed-bias PI time constant; MIM series switch off at the output's common mode; tap 4 unloaded; static 2x alternation in the supply figure; trim residual and pre-trim budget | logic switches a side one cycle after its weight reaches zero; PI biased from vbn/vbp; MIM bottom plate switched to VSS; every tap equally loaded (sixth cell on tap 4, dummy converters); supply figure as a difference from the run without ripple | pi bench (pi_inl, pi_dnl at 300 and 400 MHz); line bench (tap_skew); supply bench | pi bench, `signoff sim signoff/dll.toml pi --corner C` for tt, ss, ff, 2026-12-21 from 23:07: pi_inl 0.36 to 0.58 LSB, pi_dnl 0.14 to 0.42 LSB at 300 and 400 MHz (doc/notes/pi.md, Figures); line bench: tap_skew met at every corner | interpolator part passes; open until the supply bench is built |
| R9 | Second review, case 1: the watchdog sampling a toggle from clk_ctl with cfg_clk can alias a live clock to a constant when cfg_clk is a sub-multiple of clk_ctl, and force hold on a good reference | cfg_clk sends a request toggle that the clk_ctl domain returns; ref_lost only when the return is missing for the timeout | logic bench cases with cfg_clk at clk_ctl/2 and clk_ctl/4 (and x2.3, x4) | logic bench, 2026-12-21: failures 0; the old aliasing watchdog, planted as a fault, gives failures 136 | passes |
| R10 | Second review, case 2: the supply-jitter column multiplied ps/mV by the 30 mV peak, but the limit is peak to peak: the allocations add to 20 ps, not 10 | budget with 60 mV peak to peak; shorter CMOS delay in the 2x path (about 75 ps at ss) and a less supply-sensitive receiver | row supply_jitter (supply bench); per-block ps/mV from the budget bench | not built yet | open |
| R11 | Second review, case 3: after a reference outage the sequencer resumed in LOCKED with vctrl at V_hold and could end in FAIL on a good reference | ref_lost resets the sequencer asynchronously to its start-up HOLD, released synchronously in clk_ctl after forced hold ends | logic bench: outages with slow and fast cfg_clk | logic bench, 2026-12-21: failures 0 (a 60-cfg-cycle and a 40-clk_ctl-cycle outage relock) | passes |
| R12 | Second review, case 4: the search could accept a band right at V_hi, which a small temperature drift then crosses, dropping lock | in ACQUIRE, step up at a threshold inside V_hi by a drift margin that the band overlap covers; V_hi stays for loss of lock and band 7 | model run with temperature drift; logic case | logic: step-up threshold input (win_hm) and its bench case pass; the core has no sampler for it yet (tied to win_hi in the cosim wrapper); model not built | open |
| R13 | Second review, case 5: a reference too fast for band 0 makes the armed PFD head for a span of 3T/2, and the search walks up through the bands without end (band 7 has no FAIL, and the band wraps) | FAIL on a second false-lock failure in band 7; the band never wraps from 7 to 0 | logic bench out-of-range cases, too fast and too slow | logic bench, 2026-12-21: 250 MHz ends FAIL in band 7, 500 MHz in band 0, a harmonic in every band FAIL in band 7 with no wrap; out_of_range_flagged 1. The PFD as built compares the nearest pair of edges after arming (doc/notes/pfdpump.md), so a too-fast reference drives vctrl down rather than to 3T/2; not yet run with the PFD's model at ss | logic part passes; open for the model run |
