Design review
=============

The design was reviewed four times: the first review of the plan (R1 to
R8), a second review of the plan (R9 to R13, cases worked through the plan
and the specification, nothing simulated), a review of the first closed
loop on transistors (R14 to R19, with recorded runs), and a review of the
calibrated loop at commit ef1c6e8 (R20 to R25, from its recorded runs,
short decks cut from the benches and cases worked through the change).
R26 came from a power-up run after those reviews. Each finding below has its failing case, its severity, the fix in the
design, the test or run that covers it, and its status. A finding whose
test is not built or not yet passing is also on ``signoff/pending``.

Severity is one of three grades. High means the IP would fail to lock, lock
wrongly or miss a row at some corner. Medium means a row is at risk at a
corner or crossing, or a figure would be measured wrongly. Low means cost,
run time or a figure printed but not judged.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 23 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A two-flop PFD keeps the edge pairing it starts in. From minimum
       delay it can pair each reference edge with the next feedback edge
       and rail vctrl.
     - High
     - dll_pfd's reset is held by the logic's pfd_rst. After release, the
       reference flop stays reset until an arming flop has seen a feedback
       edge. Early feedback raises vctrl.
     - Row pfd_start (pfd bench, 18 starts of both signs, every corner and
       both crossings). Fault "PFD arming removed" (caught by pfd_start).
     - Met
   * - R2
     - The bang-bang sampler's null sat a converter delay away from lock.
     - High
     - dll_bbpd is a symmetric arbiter on the outputs of converters A and
       B, the PFD's own inputs, equally loaded. Converter C drives the
       divider and the samplers.
     - Row bb_null (bbpd bench, every corner). The fault "arbiter fed from
       converter C" is not built: the bbpd bench builds its own converters
       and does not carry converter C, so the patch must add them.
     - Row met. The fault is left out (Planned faults, below)
   * - R3
     - Loss of lock on 64 equal bang-bang decisions fired on a good lock.
     - High
     - The trim moves on equal decisions only in LOCKED. Loss of lock comes
       only from the window, the false-lock pattern, or the trim leaving
       codes 2 to 29.
     - Row lock_hold (model bench, 50 us locked with drift). Logic bench
       case with 10,000 equal decisions each way. Fault "loss of lock on
       equal decisions".
     - Met
   * - R4
     - Band figures were taken at the vctrl ends, where the logic never
       decides, and the bandwidth was too high at V_hi.
     - Medium
     - Line figures at dll_bias's V_lo and V_hi less three sigma of the
       samplers' offset. V_hi at an overdrive of at least 0.35 V. Filter
       capacitor 3 pF. Two-way band search.
     - Rows line_fastest, line_slowest, band_overlap (line bench),
       loop_bandwidth (model bench). Logic case of the two-way search.
     - Met at tt, ss, ff and both crossings. V_hi's overdrive is at least
       0.40 V everywhere (0.437 V at ss, 1.71 V, -40 C with dll_bias's cold
       boost, commit e6f94ee). Open: the boost widens V_hi's and V_hm's
       spread under mismatch at that crossing (pending
       bias_cold_boost_mismatch)
   * - R5
     - The filter capacitor to VSS put supply ripple on the loads'
       overdrive.
     - High
     - One MIM capacitor from vctrl to VDD. Thresholds referred to VDD.
       Replica amplifier bandwidth at least 250 MHz.
     - Row supply_jitter (supply bench).
     - Fix in dll_filter. Supply bench not built (pending)
   * - R6
     - Tap 0's duty cycle set the lock point and the 2x periods.
     - High
     - dll_dcc holds tap 0's crossing duty at 50 %. The benches drive
       ref_in at 45 % duty through dll_refrx.
     - Rows tap0_duty (line bench), adjacent_period (doubler bench),
       static_phase_error (loop bench), each with the 45 % reference.
     - See R14 to R16
   * - R7
     - A missing reference froze the logic, and the register port crossed
       clocks unsynchronised.
     - High
     - cfg_clk register port with a holding handshake and two-flop status
       synchronisers. Watchdog in the cfg_clk domain (R9).
     - Logic bench cases: reference stopped after lock, writes at swept
       cfg_clk phases.
     - Met
   * - R8
     - Smaller findings: the interpolator's side switched with its weight,
       its fixed-bias time constant, the MIM series switch off at the
       output's common mode, tap 4 unloaded, the 2x clock's static
       alternation counted in the supply figure, the trim residual and the
       pre-trim budget.
     - Medium
     - A side switches one cycle after its weight reaches zero. The
       interpolator is biased from vbn and vbp. The MIM bottom plate is
       switched to VSS. Every tap drives one cell's gates (a sixth cell on
       tap 4, dummy converters). The supply figure is taken as a difference
       from the run without ripple.
     - Rows pi_inl, pi_dnl (pi bench), tap_skew (line bench),
       supply_jitter (supply bench).
     - Interpolator and tap parts met. Supply part open (pending
       review_R8)
   * - R9
     - The watchdog sampled a toggle from clk_ctl with cfg_clk, which can
       alias a live clock to a constant when cfg_clk is a sub-multiple of
       clk_ctl and force hold on a good reference.
     - High
     - cfg_clk sends a request toggle that the clk_ctl domain returns.
       ref_lost is raised only when the return is missing for the timeout.
     - Logic bench cases with cfg_clk at clk_ctl/2, /4, x2.3 and x4. Fault
       "watchdog sampling a toggle from clk_ctl with cfg_clk".
     - Met
   * - R10
     - The supply-jitter column multiplied ps/mV by the 30 mV peak, but
       the limit is peak to peak, so the allocations added to 20 ps, not
       10.
     - High
     - Budget with 60 mV peak to peak. A shorter CMOS delay in the 2x path
       and a less supply-sensitive receiver.
     - Row supply_jitter (supply bench), each block's share printed from
       its delay sensitivity.
     - Open: supply and budget benches not built (pending review_R10)
   * - R11
     - After a reference outage the sequencer resumed in LOCKED with vctrl
       at V_hold and could end in FAIL on a good reference.
     - High
     - ref_lost resets the sequencer asynchronously to its start-up HOLD,
       released in clk_ctl after the forced hold ends.
     - Logic bench: outages with slow and fast cfg_clk relock.
     - Met
   * - R12
     - The search could accept a band right at V_hi, which a small
       temperature drift then crosses, dropping lock.
     - High
     - In ACQUIRE the search steps up at a threshold inside V_hi by a drift
       margin that the band overlap covers (dll_bias's vhm, a fourth
       window sampler, din[21] of the cosim map). V_hi stays for loss of
       lock and band 7.
     - Row lock_hold (model bench, 50 us at 400 MHz with drift, offset
       drift and sampler noise). Logic bench case of the step-up
       threshold.
     - Met at tt, ss and ff ("lock_hold: attempts")
   * - R13
     - A reference too fast for band 0 makes the armed PFD head for a span
       of 3T/2, and the search walks up through the bands without end.
     - High
     - FAIL on a second false-lock failure in band 7. The band never wraps
       from 7 to 0.
     - Row logic_out_of_range (logic bench, too fast and too slow). The
       model bench's out-of-range cases with the armed PFD's model at ss.
       Fault "out-of-range flag never raised".
     - Met. Model bench: 3 of 3 out-of-range cases flagged at tt, ss and ff
   * - R14
     - The duty corrector weakened one side of cell 0's load, so tap 0's
       sides settled at low levels about 95 mV apart. Tail 1 carried a 31
       to 35 mV fundamental and the 2x periods alternated by about 120 ps
       at every corner with no mismatch.
     - High
     - Correction ahead of cell 0's differential output, so every tap keeps
       equal levels ("Delay line: design notes"). The doubler stays on
       tails 1 and 3.
     - Rows adjacent_period (30 samples at ss), tap0_duty. The line bench
       prints the taps' high times.
     - Fixed for the nominal design: tail 1's fundamental about 1 mV (from
       31 to 35 mV), adjacent_period 5.66 ps at ss with no mismatch (doubler
       bench, commit a0be3e4). Open under mismatch: 4.21 to 34.59 ps over
       the 30 samples at ss with the six-finger cell, two over 30 (doubler
       bench, commit 4a5e052; pending adjacent_period, three attempts in
       "adjacent_period: attempts")
   * - R15
     - The PFD and arbiter compared tap 0 rising with tap 4 falling, so the
       static phase error held tap 4's duty error (12 to 17 ps), which the
       trim cannot see.
     - High
     - Converter A on tap0n/tap0p and B on tap4p/tap4n: the PFD and
       arbiter compare tap 0 falling with tap 4 rising, and the rising span
       equals tap 0's high time. The benches' own loops use the same edges.
     - Row static_phase_error at every corner, with its parts printed (tap
       0 duty, converter skew, PFD and pump offset, arbiter null).
     - Fix in dll_core and the line and loop benches' own loops. Open: the
       calibrated step run is not settled before the step at any corner
       (the corrector moves on release), spe 1.51 ps (tt), 53.07 ps (ss),
       1.73 ps (ff) from unlocked runs (loop bench at commit bb19049;
       pending static_phase_error, attempts in
       "static_phase_error: attempts"). The pi bench's loop is not on
       these edges (pending pi_runtime: each try moved pi_inl by 0.1 LSB or
       more)
   * - R16
     - Under mismatch at ss the corrector left tap 0 12 to 65 ps off T/2.
       The detector's mirror (lvt, W/L 4/1.5 at about 2 uA a side)
       mismatched by several percent, about 6 ps of duty a percent.
     - High
     - A detector whose mismatch adds under 5 ps rms at ss, sized from the
       kit's mismatch figures.
     - Mismatch run of the corrector. Row adjacent_period over 30 samples
       at ss.
     - Detector sized from the kit's figures (32 um2 pair, 16 um2 mirror).
       Tap 0's high time less T/2 over 30 fixed seeds at ss: 3.85 ps rms,
       worst -9.93 ps (scratch deck of the receiver and line, commit
       b6b24fb's blocks; "Delay line: design notes"). A crossing detector
       read 18 to 180 ps rms on ideal taps and was not kept. Open: on the
       corrector of commit 868239a the same measure reads sigma 7.62 ps,
       worst +24.21 ps (30 seeds at ss, blocks of commit dc73cde, scratch
       line deck), and the test row, adjacent_period, still fails (pending
       review_R16)
   * - R17
     - With the reference held high for 50 ns or more the corrector ran to
       full scale, and at the ss lock point the line passed no edge to tap
       4. When the reference returned, lock read 1 while the span was wrong
       for 0.1 to 0.2 us.
     - High
     - A missing-edge timer on the receiver's outputs (rxp, rxn) freezes
       the integrator 2.4 (ff) to 4.7 ns (ss) after the last reference edge
       and releases it about 30 ns after edges return. Hold no longer
       freezes it (R24). At an end of its range the line passes no edge
       to tap 4, but the detector still sees the sign of tap 0's error, so
       the integrator returns by itself.
     - Outage row of the corrector's bench (R20).
     - Built; the outage row reads 7.52, 9.14 and 2.98 ps at tt, ss and ff
       (dcc bench, commit 8cea16b) and stays pending (dll:spec:dcc_outage);
       at ss, band 0, 400 MHz, lines started with x at VDD and at 0 V
       passed tap 4's edges again 2.55 and 3.65 us after the start
       (line_lock.cir on the blocks of commit 868239a, run outside the
       benches); a range that passes edges at both ends is pending
       review_R17_range
   * - R18
     - At ss, 1.71 V, -40 C the line bench ended with an error, the pump's
       up current stopped 40 mV above V_hi (inside the samplers' offset)
       and the PFD and pump offset was 45.7 ps. At ff, 1.71 V, 125 C
       tap0_duty was 14.2 ps.
     - High
     - The clamp is set from the same replica as V_hi with a margin above
       the samplers' offset. The corrector's range and gain hold at the
       fast, hot, low-supply crossing. Benches take their vctrl points from
       the corner's window.
     - Each block's shortest bench at the crossings ("Crossings of the
       ranges"). Rows of the project's configuration:
       pump_trim_monotonic_cold and _hot_low, pump_clamp, pump_clamp_cold
       and _hot_low.
     - Mended and recorded ("Crossings of the ranges"), the cases kept as
       rows. Open: the slow bands at the cold crossing (pending
       line_replica_headroom_cold), passives against transistors through
       signoff (pending passives_crossing)
   * - R19
     - The whole sign-off cost about 500 core-minutes, about 4 hours on a
       2-core machine against the 120 minutes CI allows.
     - Medium
     - Sign-off within 180 core-minutes (150 for this stage) and no run
       over 15 minutes. The transistor run from reset moves to ``make
       loop``.
     - Each bench's time and the sum from the final CI run (README,
       Results).
     - Open: the loop's step run (17.5 to 23.6 minutes a corner), the
       doubler's samples (about 90 s each), the pi bench (about 4 minutes a
       run) and the faults are the largest costs (pending ci_two_cores,
       loop_runtime, doubler_runtime, pi_runtime, line_runtime); the
       figures of the final CI run are in the README
   * - R20
     - While hold was asserted the detector's tail was off and its mirror
       gate floated to about VDD - 0.1 V. On release the mirror pulled it
       down 0.55 V and dragged the integrator 15 mV with it, so tap 0's high
       time peaked at T/2 + 77.6 ps (tt) and T/2 + 61.3 ps (ss) and was still
       7 to 15 ps high 150 to 250 ns later (scratch decks cut from
       loop_dcc.cir at commit ef1c6e8). The loop follows tap 0, so the span took the same
       excursion at every release, and the loop deck's holding switches hid
       it.
     - High
     - The detector amplifier is never switched. The integrator is frozen
       only by the missing-edge timer (R17), and while frozen the
       amplifier's output o is parked on a dummy node of its own (xd), not
       on stage 2's reference xr. Benches start the corrector by .ic with
       no holding switch.
     - Release and outage rows of the corrector's bench. Each holds the
       largest excursion of tap 0's high time over the 300 ns after the
       event (the loop's hold released after 120 ns, the reference dropped
       for 100 ns) at 5 ps or less at tt, ss and ff.
     - Built. The release row (loop bench, dcc_release) reads 2.27, 2.42
       and 4.80 ps at tt, ss and ff (``make loop``, commit 8cea16b); the
       outage row is pending (R17). No deck holds a node of the IP with an
       ideal switch
   * - R21
     - The trim's step, the reset pulse times the up LSB over the down
       current, is 5.1 ps at tt, 7.5 ps at ss and 3.5 ps at ff (model/fits
       at commit ef1c6e8) against the 3 ps booked. In LOCKED the trim moves
       after 32 equal decisions with no dead band, so a residual below a
       step gives a square wave of one step every 32 clk_ctl cycles (7.5 ps
       pk-pk near 1.5 MHz at ss), which breaks the loop's 2 ps drift
       criterion whenever it falls in the window.
     - High
     - A step of 2.3 to 3.0 ps at tt, ss, ff and both crossings, with the up
       LSB derived from a replica of the reset delay. Tracking with a dead
       band, so a static residual smaller than a step leaves the code
       still while a drift of a step or more is followed.
     - Trim-step row of the pfd bench (2.3 to 3.0 ps at tt, ss and ff, run
       once at both crossings). The model bench's 50 us locked run counts
       the trim's changes after the first microsecond (none with no drift).
       Logic bench cases of a half-step residual and a steady drift.
     - Tracking built (commit c5571de): a run of 32 equal decisions along
       the last trim move steps at once, a move against it waits 255 runs
       (81.6 us at 400 MHz). trim_still reads 0 at tt, ss and ff (model
       bench, commit 52fa202; the earlier rule gave 0, 135 and 21 changes),
       and the logic bench's half-step and drift cases pass. The step is
       open (pending review_R21)
   * - R22
     - Converters A and B feed both the PFD and the arbiter, so the trim
       cannot see their skew, and tap 0's duty is held by the corrector,
       not by the trim. Their sigmas, 4.2 to 6.1 ps (A less B, 30 samples)
       and 3.84 ps (tap 0, 30 seeds at ss), reach 21.6 ps at three sigma at
       ss, over the whole 20 ps row, where the budget booked them as 5 and
       3 ps.
     - Medium
     - The budget is kept at three sigma: a whole step for the trim's
       residual (3 ps), the arbiter's null (4 ps) and converter skew and
       tap 0's duty at 2.5 ps rms each, 17.6 ps in all. Converters A and B
       and the corrector's detector are sized to fit.
     - A three-sigma row of the doubler bench on tap 0's high time less T/2
       plus converter A's delay less B's (30 samples at ss, 13 ps or less).
     - Row spe_untrimmed built in the doubler bench (commit aae067e), not
       yet run over 30 samples. Converters A less B at ss over 30 samples
       read sigma 6.45 and 7.27 ps (bbpd bench, fast and slow taps, commit
       dc73cde); two larger sizings were slower and worse. Open (pending
       spe_untrimmed, d2s_ab_mismatch, review_R16)
   * - R23
     - Cell 0 ran on vctrl, so at a fixed corrector state tap 0's high time,
       the loop's own target, followed vctrl by 1.0 ps/mV against the
       span's 2.5 ps/mV (``make loop`` at tt, commit ef1c6e8). The two
       integrators shared one target, and after release the span error
       went +85, +3.8, -8.6 and +12.5 ps at 112 to 372 ns. The calibrated
       step run read locked 0 at tt, ss and ff, and model_agreement was 40
       to 139 % (CI 985ede5).
     - High
     - Cell 0 and r0 sit in band 4 on a replica of their own (Xrepf), whose
       control input is a fixed bias vfix from dll_bias, so tap 0's
       corrected duty follows neither vctrl nor the band. At tt, band 2,
       400 MHz, with the corrector settled, tap 0's high time moved about
       0.6 ps over 60 mV of vctrl against the span's 171 ps (scratch deck of
       dll_refrx, dll_line and dll_bias, commit 9470023).
     - Row tap0_vctrl_slope of the line bench: tap 0's slope against vctrl
       over the span's, at the 300 and 400 MHz lock points, at most 0.1 at
       tt, ss and ff. The loop bench's locked rows (locks, locks_typical).
     - Met: tap0_vctrl_slope 0.0024, 0.0047 and 0.0184 at tt, ss and ff
       (line bench, commit 868239a); locked 1 at tt, ss and ff with drift
       0.29, 0.08 and 0.16 ps (``make loop``, commit 8cea16b)
   * - R24
     - The integrator x sits on 3 pF to VDD and was isolated by hold from
       reset, so it came up near VDD. With x at 1.66 V (ss, 400 MHz, band 0,
       scratch deck at commit ef1c6e8) tap 0 was high for T/2 - 257 ps, and
       the loop would acquire to that target while the corrector slewed
       back for about 0.75 us. A search ending in FAIL kept hold asserted
       and froze x again.
     - High
     - A power-on input por connects x to its reference xr, the middle of
       the range. The corrector integrates through HOLD and FAIL and is
       frozen only by the missing-edge timer (R17).
     - The model from reset with the corrector at either end of its range,
       at tt, ss and ff (model bench). A line deck started with x at VDD,
       run once and recorded.
     - Built. The model bench starts from reset with its corrector at
       either end of the model's +-250 ps; the transistor corrector's
       range is wider (R17's runs), so the range is pending
       review_R17_range
   * - R25
     - The loop's time constants at V_lo are 68, 108 and 42 ns at tt, ss and
       ff (model/fits at commit ef1c6e8), so a corrector ten times slower
       needs 1.08 to 1.5 us at ss. At ss, 300 MHz, with the 45 % reference,
       the shortest sequence flags lock at 3.15 us with tap 0 still 12 to
       25 ps off, settling within 1 ps only at 5.8 to 8.0 us, so the trim
       is decided on a moving target.
     - High
     - With R23's coupling gone the two loops are decoupled one way. The
       corrector moves the loop's target, but vctrl no longer moves the
       corrector's, so the corrector's speed is set for its own damping.
       From mid-range it settles within 1 ps of its rest in about 150 ns
       (tt), 250 ns (ss), 170 ns (ff) and 400 ns (ss, 1.71 V, -40 C), and
       more slowly at ff, 1.71 V, 125 C with a 55 % reference at 300 MHz,
       where its time constant is about 400 ns and its range is nearly
       used (scratch decks of dll_refrx, dll_line and dll_bias at a fixed
       vctrl, at 400 MHz with a 45 % reference where no other is named,
       commit 9470023).
     - lock_time (model bench), counted to tap 0's duty and the span being
       inside their rows.
     - Met: lock_time 3.88, 3.48 and 4.45 us at tt, ss and ff (model bench,
       commit 8cea16b). The corrector's fitted time constant is 96, 98 and
       73 ns there (4.6 pF and stage 2 at twice the gain since commit
       868239a)
   * - R26
     - por of 50 ns after a supply ramp: x 0.76 V high, no clock edges
       (ss, -40 C, scratch).
     - High
     - por held 20 us past 1.71 V, rst_n low until por falls.
     - startup_edges rows.
     - Met (CI 6936dfa).

Planned faults
--------------

Four of the architecture's planned faults are left out of CI. Each is
listed here with its reason; the nine built faults are in the project's
sign-off configuration, each with the row that catches it.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Fault
     - Row meant to catch it
     - Reason left out
   * - Pump's up and down swapped
     - pfd_start
     - The pfd bench runs 88 to 126 s a corner. A fault run adds one more
       corner's worth to CI, which is held for the loop and the doubler's
       mismatch samples in this stage.
   * - Dummy load removed from cell 2
     - tap_skew
     - Not caught as the line bench stands: without the dummy, tap_skew
       falls (4.4 to 1.7 ps at tt), because the bench leaves tails 1 and 3
       without the doubler's load. The bench must load them as dll_core
       does first.
   * - Arbiter fed from converter C
     - bb_null
     - The bbpd bench builds its own converters and does not carry
       converter C and its clock load, so the patch must add them first.
   * - One unit of an interpolator weight missing
     - pi_inl
     - The pi bench's run time is being brought to about 4 minutes a
       corner first.
