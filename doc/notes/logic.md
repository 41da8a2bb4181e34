# Logic

The logic of withinfabric_dll is synthesisable SystemVerilog in `rtl/`. It
holds the line at minimum delay after reset, searches the bands, rejects a
lock on a harmonic, calibrates the pump trim from the bang-bang arbiter,
tracks drift while locked, detects a lost reference, and places the port
clock through the interpolator code. It runs on two clocks: clk_ctl, the
reference divided by 4 (75 to 100 MHz), and cfg_clk, the host's clock of
the register port.

| File | Module |
|---|---|
| rtl/dll_ctrl.sv | top: resets, register port, crossings, watchdog, sequencer, interpolator |
| rtl/dll_regs.sv | register file and read port, cfg_clk domain |
| rtl/dll_xfer.sv | word crossing by request toggle and acknowledge, the word held meanwhile |
| rtl/dll_sync2.sv | two-flop synchroniser |
| rtl/dll_rst_sync.sv | reset synchroniser: asynchronous assertion, release on the second clock edge |
| rtl/dll_watchdog.sv | reference-loss detector |
| rtl/dll_seq.sv | sequencer, clk_ctl domain |
| rtl/dll_pi_step.sv | interpolator code stepper and map |
| rtl/dll_ctrl_cosim.sv | one input and one output vector for d_cosim |
| rtl/cosim.mk | `make cosim`: build/cosim/dll_ctrl_cosim.so by `ngspice vlnggen` |

## Ports

| Port | Dir | Meaning |
|---|---|---|
| rst_n | in | reset, active low, asynchronous assertion |
| clk_ctl | in | reference / 4 from the analog core |
| late | in | arbiter: feedback edge after reference edge |
| win_hi, win_lo | in | window samplers: vctrl above V_hi, below V_lo |
| win_hm | in | drift-margin sampler: vctrl above V_hm (V_hi less the margin) |
| fl[2:0] | in | false-lock samplers of taps 3, 2, 1 at tap 0's rising edge |
| cfg_clk, cfg_we, cfg_addr[2:0], cfg_wdata[7:0] | in | register port, written at the rising edge of cfg_clk |
| cfg_rdata[7:0] | out | register read, combinational from cfg_addr |
| hold | out | 1 ties vctrl to V_hold through the pump |
| pfd_rst | out | 1 holds the PFD reset and disarmed |
| band[2:0], trim[4:0] | out | delay band (0 fastest), pump up-current trim (16 matched) |
| sela[3:0], selb[3:0], w[7:0] | out | interpolator selects (one-hot) and weight (thermometer) |
| lock, fail, lol | out | locked; search ended failed; loss of lock (sticky) |

Every output to the analog core is a flop, except that hold and pfd_rst are
also forced by the sequencer's reset and by ref_lost through an OR, so they
read 1 from the moment either asserts.

## Registers

| Addr | Content | Reset |
|---|---|---|
| 0 | interpolator code [5:0] | 0 |
| 1 | control: bit 0 restart (reads 1 until clk_ctl has acknowledged it), bit 1 manual mode, bit 2 hold in manual mode | 0 |
| 2 | status, read only: bit 0 lock, 1 fail, 2 lol, 3 ref_lost, bits 6:4 band | 0 |
| 3 | band [2:0]: the band of manual mode and the band where the automatic search starts | 0 |
| 4 | trim [4:0]: written, the trim of manual mode; read, the written value in manual mode, else the trim in use | 16 |
| 5 to 7 | none: writes ignored, reads 0 | |

The status word (lock, fail, lol, band, trim) crosses from clk_ctl as one
word, so a read never sees a torn band or trim; it arrives about 4 clk_ctl
and 3 cfg_clk cycles after a change. lock reads 0 and lol reads 1 while
ref_lost is 1. lol is cleared by a restart. Writes in the first 2 cfg_clk
cycles after rst_n rises are lost, since the cfg_clk domain is still in
reset.

## Clocks, resets and crossings

Each domain has its own reset synchroniser fed by rst_n. The sequencer has a
third, fed by `rst_n & ~ref_lost`, so a lost reference puts it back in its
start-up HOLD at once, and it leaves reset synchronously in clk_ctl once
ref_lost has fallen (review R11). The interpolator stepper, the clk_ctl copy
of the registers and the watchdog's return path are reset by rst_n alone,
so the return path still answers while the sequencer is held.

A write marks the register file dirty. When no word is in flight, dll_xfer
takes the whole configuration word (restart toggle, trim, band, hold,
manual, interpolator code: 17 bits), toggles its request, and holds the
word until the acknowledge has come back through two flops; clk_ctl takes
the word once its own two flops have seen the request. Writes made while a
word is in flight are sent next. Restart travels as a toggle inside the
word, so a restart is delivered exactly once however writes merge. The
status word returns the same way. The samplers' decisions are taken by one
flop each at clk_ctl, a related clock.

## Sequencer

One decision a clk_ctl cycle from each sampler.

| State | Outputs | Leaves |
|---|---|---|
| HOLD | hold 1, pfd_rst 1, trim 16 | after 16 cycles (reset, restart, leaving manual mode; band from register 3) or 8 (between bands): ACQUIRE |
| ACQUIRE | hold 0 | cycles 0 to 3 grace; from cycle 4, win_hm 4 in a row: band + 1, HOLD; at cycle 24, win_lo 4 in a row: band - 1, HOLD; else FALSE-LOCK |
| FALSE-LOCK | hold 0 | 8 cycles settling, then 8 decisions: 6 or more reading the T/2 pattern: TRIM; else HOLD and retry the band once; a second failure: band + 1 |
| TRIM | hold 0 | 5 trials MSB first from 16, each 16 cycles of settling and 16 arbiter decisions; more than 8 late clears the bit; a result in 2 to 29: LOCKED, else FAIL |
| LOCKED | lock 1 | a run of 32 equal decisions moves the trim by one code (late: down) when it agrees with the last move, and the 255th run against the last move reverses it; held inside 2 to 29; loss of lock on the window crossed 4 decisions in a row (win_hi or win_lo) or the pattern broken in 8 of a block of 16 |
| FAIL | hold 1, fail 1 | restart or manual mode only |

FAIL replaces a move up from band 7, a move down from band 0, and a move
against the search's last move (a band left both ways, which a gap between
bands would cause). The band never wraps. FALSE-LOCK and TRIM return to
ACQUIRE, same band and same search, when the window is crossed 4 decisions
in a row. A loss of lock sets lol, clears lock and returns to ACQUIRE in the
same band with a new two-way search, without HOLD.

Equal arbiter decisions never drop lock (review R3). The trim's tracking
steps stop at codes 2 and 29 instead. A tracking step out of that range
would otherwise be the only way for the trim to leave it, and a constant
decision would walk it out.

A calibration whose result lies outside codes 2 to 29 means an offset
beyond the trim's reach. The search ends there in FAIL, with the result
left on trim (0, 1, 30 or 31) for the status read, rather than
re-acquiring, which would only repeat the same calibration.

The search steps up on win_hm, a sampler at V_hi less a drift margin, so a
band accepted by the search keeps that margin before V_hi when the chip
drifts after lock; LOCKED uses win_hi (review R12).

The false-lock pattern is FL_PATTERN = 3'b000. Each false-lock sampler reads
1 when its tap is high; sampled at tap 0's rising edge with the span at T/2,
taps 1 to 3 rise T/8, 2T/8 and 3T/8 later and read 0. At 3T/2 the pattern is
010.

Manual mode takes band and trim from registers 3 and 4 and hold from
control bit 2, and parks the search at its start HOLD. pfd_rst is 1 while
hold is 1 and for 2 cycles after hold falls, after manual mode is entered,
or after a restart in manual mode; the PFD then arms itself on a feedback
edge (review R1).

Lock time from the states: start HOLD 16 cycles, each band left 8 to 25
cycles of ACQUIRE and 8 of HOLD, then ACQUIRE 25, FALSE-LOCK 16 and TRIM
160 in the last band. Seven band moves at the longest give 448 cycles,
5.97 us at 75 MHz; a false-lock retry adds 49 cycles.

## Trim tracking

The arbiter gives the sign of the residual only, and its 1 ps of noise is
small against a trim step (3.6, 5.1 and 7.5 ps at ff, tt and ss on the
model's fits). The calibration ends on the highest code that is not late,
so the residual at lock lies anywhere from zero to a step on the side that
is not late, and the decisions lean that way by design. A rule that steps
after every run of 32 equal decisions then steps up, meets a residual on
the late side, and steps back 32 decisions later: a square wave of one step
with a period of 64 clk_ctl cycles (review R21). A residual under a step cannot be
told from a larger one of the same sign, so no rule on the decisions alone
can both hold such a residual still and follow a drift at once in both
directions.

The tracking therefore remembers the direction of its last move (down_q),
and the calibration counts as a move down, since the code above the result
read late. A run of TRACK_N = 32 equal decisions that agrees with the last
move steps the trim at once. A run against it is only counted (rev_q), and
the REVERSE_N = 255th such run since the last move steps the trim against
it and turns the direction. Every move clears the count, and a run that
agrees clears it too. So:

- a drift towards late after lock, or any drift after a first move its way,
  is followed at one code every 32 decisions;
- the first move against the last one waits 8160 decisions at the least
  (81.6 us at 400 MHz, 108.8 us at 300 MHz), then the drift is followed at
  the full rate;
- a static residual under a step leaves the code still for at least 8160
  decisions. One that completes runs against the last move all the time
  gives a move and a move back 8160 decisions apart, a square wave of one
  step at 4.6 to 6.1 kHz, far below the 1 MHz lower edge of the random
  jitter row, where the old rule's 1.2 to 1.6 MHz lay.

The tracking adds 9 flip-flops (down_q and the 8-bit rev_q). The model
bench's 50 us holds at 400 MHz read no trim change after the first
microsecond at tt, ss and ff, with no drift (row trim_still) and with the
drift of lock_hold, whose offset moves against the last move (model bench
at commit 52fa202; the rule before R21 gave 0, 135 and 21 changes with no
drift).

## Watchdog

The cfg_clk domain sends a request toggle, clk_ctl returns it through two
flops, and cfg_clk takes the return through two flops before it sends the
next (review R9). No clk_ctl signal is sampled free-running by cfg_clk, so
a cfg_clk at a sub-multiple of clk_ctl cannot alias it. ref_lost rises when
a return is missing for TIMEOUT = 32 cfg_clk cycles. A round trip takes 2 to
3 clk_ctl and 3 cfg_clk cycles, so TIMEOUT must exceed 3 + 3 f(cfg_clk) /
f(clk_ctl): 32 serves a cfg_clk up to 9 times clk_ctl.

ref_lost forces hold and pfd_rst, clears lock, sets lol and resets the
sequencer to its start HOLD. When the reference comes back, ref_lost
falls, the sequencer leaves reset and searches again; lol stays set.

The duty-cycle corrector does not depend on the logic for an outage.
dll_dcc freezes its integrator once the receiver's outputs make no edge
for 2.4 to 4.7 ns and releases it about 30 ns after the edges return, so
it keeps its value through any outage, long or short, and through the
first edges of the returning reference, which would otherwise read as
one very long period. hold does not reach it, and it integrates through
HOLD and FAIL whenever the reference is present (review R17, R20, R24).
An outage shorter than the watchdog's detection time (TIMEOUT cfg_clk
cycles, 1.28 us at a 40 ns cfg_clk) is not seen by the logic, since
clk_ctl stops with the reference; lock stays at 1 through it, with the
corrector at its rest.

## Interpolator stepper

For code c, segment s = c div 8 lies between phase s and phase s+1 (mod 8),
r = c mod 8. Side A takes the even phases, side B the odd ones; w is a
thermometer of the units on side B (r when s is even, 8 - r when s is
odd). The applied code moves toward register 0 by one LSB a clk_ctl cycle,
the shorter way round the 64 codes (63 to 0 is one LSB; a target exactly 32
codes away is reached going down). At a segment boundary all units sit on
phase s and the free side carries none. Each edge does one thing only:
switch the free side's select (only at r = 0, where its weight has been zero
since an earlier edge) or step w by one unit. So a select switches one cycle
after its side's weight reached zero, and a side gains weight one cycle
after its select was set (review R8). Crossing a boundary costs one extra
cycle.

## Assertions

Immediate assertions in the RTL, outside synthesis (`ifndef SYNTHESIS`),
sampled at the falling clock edge so that they need no reset gating: lock
excludes hold and fail, fail implies hold, hold implies pfd_rst, a lock has
its trim inside 2 to 29, the state is legal (dll_seq); the selects are
one-hot and w a thermometer (dll_pi_step); ref_lost forces hold and pfd_rst,
clears lock and sets lol (dll_ctrl). An assertion is skipped while its
signals are unknown, before the first reset; unknown outputs are the reset
test's to find. Both simulators report a failed assertion as an error line
and go on; the bench counts those lines as failures.

## Bench

`python3 tb/run.py` (the command of bench `logic`) runs, from the project's
root:

1. Verilator lint of rtl/ with -Wall (a warning is a failure).
2. tb/tb_dll_ctrl.sv, all cases, under Verilator with `--assert` and line
   coverage, on the model's tt parameters.
3. The corner cases of tb/tb_dll_ctrl.sv under Icarus (`iverilog -g2012`) on
   the model's tt, ss and ff parameters (`+group=corner`).
4. tb/tb_reset.sv, the reset test, under Icarus on the tt parameters.

It prints failures (failed checks and assertion errors of every run, and 1
for a lint failure), out_of_range_flagged (1 when every out-of-range case of
every run ended flagged), line_coverage_pct (lines of rtl/*.sv that step 2
ran), checks and run_s. It exits 1 when anything could not run: a missing
tool or fit file, a build error, a time-out or crash, a missing figure.
Failed checks exit 0, since they are the measured figure of row
logic_failures. The Icarus runs go on while Verilator builds. The script's
reading of logs and coverage is tested by tests/test_logic.py (`make
unit`).

The bench closes the loop around `dll_afe`, the analog core's model
(doc/notes/model.md), selected by `-DDLL_FIT="fits/CORNER.svh"`. Its run
conditions (reference frequency, reference on or lost, offset, arbiter
noise of 1 ps, win_hm sampler offset) are set hierarchically. No case names
a band, a vctrl or a corrector value of a particular fit. Each takes them
from the fit it is compiled with: the model's line equation
(`afe.u_line.cell_delay`), its thresholds (V_lo, V_hm, V_hi, V_hold) and the
corrector's parameters of `dll_fit`. The loop locks the span tap 0 to tap 4
to tap 0's high time, which the corrector holds at T/2 + DCC_RESIDUAL_PS,
so:

- a band's reference for a given vctrl is found by iterating
  T/2 = 4 td(band, vctrl, T) - DCC_RESIDUAL_PS;
- a band's lock point for a given reference is found by bisection on vctrl;
- the band where a search ends is found by applying the sequencer's rule
  to those lock points (up above V_hm, or V_hi in band 7; down below V_lo;
  FAIL at either end or against the search's last move).

Where a case moves the reference to make the search step, it takes the
first reference, from a given start, at which every lock point on the
search's way lies 10 mV (8 mV in the drift-margin case) or more from the
threshold that judges it, so that the samplers' noise cannot change the
band. `make model` can then rewrite model/fits and the bench follows.

| Case | What is checked |
|---|---|
| reset | hold and pfd_rst in reset; hold falls on the 18th clk_ctl edge after rst_n (2 + 16), pfd_rst 2 later; trim 16, band 0 |
| restart, manual | HOLD of 16 cycles on restart and on leaving manual mode; manual band, trim, hold; pfd_rst exactly 2 cycles after hold falls, on entering manual mode (from lock in the band where the search at 400 MHz ends, so that no band move holds the line) and on a restart in it; readback; addresses 5 to 7; the restart bit clears |
| interpolator | 0 to 5 one LSB a cycle; from every code, steps of 1, 8, 31 and 32 codes both ways; 100 targets changed while moving; every cycle: selects one-hot, w a thermometer, the code exists and moves at most one LSB, a select switches only on a side with no weight and never with w (R8) |
| crossings | writes at cfg_clk periods 40, 20, 5, 13.7, 7.3 and 31.1 ns (clk_ctl 10 ns), 4 phases each, back to back |
| lock | from reset at 400 and 300 MHz: lock within 10 us, vctrl inside the window, status, and a calibration that nulls the arbiter (the trim stays within 2 codes over 512 cycles, and the arbiter's noiseless input over the last 256 lies between 1.2 estimated steps on the side that is not late and 1 ps late; the step is estimated from the model's pump as the reset time times I_dn (1/I_up(t) - 1/I_up(t + 1))) |
| two-way search | started one band above a reference below that band's V_lo: down one band and lock (R4) |
| calibration | offsets of -30 and +30 ps lock with the arbiter nulled; twice the trim's reach estimated from those two codes, either sign, ends in FAIL from TRIM with the trim at an end, status fail |
| out of range | too slow (T/2 above band 7 at V_hi), too fast (T/2 below band 0 at V_lo): FAIL in band 7 and band 0; a loop locked mid-window whose reference moves to three times its frequency holds a span near 3T/2, is rejected by the false-lock samplers and ends in FAIL; the band must hold that span between V_lo and V_hm with tap 0's high time as the corrector leaves it at the change; no lock on the way; status; restart after FAIL locks |
| false lock | one false-lock reading (fl forced to 010 for one FALSE-LOCK pass): retry, lock in the same band; two readings: lock one band up |
| constant decisions | locked mid-window, an offset beyond the trim's reach for 10,000 cycles each way: lock kept, trim held at 2 or 29; offset back: lock kept (R3) |
| loss of lock | the reference moved so that the band's lock point lies above V_hi: lock lost, relock in the band where the search ends, lol sticky, status; restart clears lol; moved below V_lo: relock in a lower band, where the search ends |
| window crossed midway | in FALSE-LOCK and in TRIM: back to ACQUIRE, then lock |
| drift margin | the lock point between V_hm and V_hi: the search steps up to the band where it ends; locked, the reference moved so that vctrl lies between V_hm and V_hi keeps lock (R12). While the model's V_hm equals V_hi, its win_hm sampler offset of -30 mV stands in for the margin, and an info line says so |
| reference lost | cfg_clk at 2, 4, 1/2.3 and 1/4 clk_ctl periods: no ref_lost over 3000 running cycles; the reference held high for 200 cfg_clk cycles: ref_lost, lock 0, lol, hold, pfd_rst, status; the corrector within 0.01 ps of its value before the outage until its release, DCC_RELEASE_NS after the reference returns (R17); relock with lol kept; a 40-cycle outage held low: relock (R7, R9, R11) |
| outage | from lock at 400 MHz with the corrector set to its rest ((0.5 - duty) T + DCC_RESIDUAL_PS), the reference held high, then low, for 16 cfg_clk cycles (shorter than the watchdog's response) and for 100: ref_lost only for the long ones; relock within 3000 cycles of the return, then 2000 cycles locked; over both, the corrector within 1 ps of its rest and lock never read with it over 10 ps off (R17). Info lines give the corrector's largest offset from its rest and the relock time |
| tracking | locked mid-window; in manual mode the step (skew at the locked code and the next) and the skew's answer to the offset are measured, and the offset is set so that the locked code lies half a step on the side that is not late (within 0.1 step); a new search must end on that code, and then 5000 cycles give no trim move. Three steps of offset drift towards late over 3000 cycles and 500 still: the trim moves down 2 to 4 codes, the residual ends within a step. Six steps towards early over 6000 cycles and 4000 still: the trim moves up 5 to 7 codes, the residual ends within a step, and the first move up comes at least 8160 cycles after the last move down (R21) |
| corrector frozen and in range | at every tap 0 edge within DCC_RELEASE_NS of the first reference edge after a gap of more than DCC_TIMER_NS, the model's corrector has not moved (R17); at every tap 0 edge, it lies within DCC_RANGE_PS, through every case |
| cosim map | dll_ctrl_cosim against dll_ctrl bit for bit every cycle, paused from a difference of win_hm and win_hi to the next reset |

The corner group (`+group=corner`, every corner) runs lock at 400 and 300
MHz, the calibration case, the out-of-range cases, the outage case and the
tracking case.

The reset test drives rst_n unknown, then asserts it 1 ns in with the
model's reference running, and checks at every edge of either clock, 1 ps
after it, that no output is unknown or floating, and reads every address.
It checks the reset values in reset, then asserts rst_n again in the middle
of a run three times: 2.7 ns after a write, while the interpolator moves
and a word crosses (released 3 ns later, less than a clk_ctl cycle); while
locked, for 200 ns; and with the reference lost and clk_ctl stopped, where
the clk_ctl domain must reset without a clock and ref_lost and hold must
return after release. Each phase must end locked.

## Results

`signoff sim signoff/dll.toml logic` at commit c5571de, on the model's fits
of commit 8cea16b (written by the model bench at 868239a), with other
simulations on the same 8 cores.

| Figure | Value | Row |
|---|---|---|
| failures | 0 (1,641,850 checks) | logic_failures, met |
| out_of_range_flagged | 1 | logic_out_of_range, met |
| line_coverage_pct | 99.5 (365 of 367 lines) | logic_coverage, met |
| run_s | 105 | |

The two lines not run are the `$error` lines of the assertions in dll_ctrl
and dll_pi_step, which never fire.

| Run | Checks | Time |
|---|---|---|
| whole bench, tt, Verilator | 816,273 | 22 s |
| corner group, tt / ss / ff, Icarus | 286,769 / 266,649 / 267,061 | 34 / 27 / 21 s |
| reset test, tt, Icarus | 5,097 | 1 s |

The Verilator build (two jobs) takes most of the rest, while the Icarus
runs go on. The corner group's figures, same run:

| Case | tt | ss | ff |
|---|---|---|---|
| lock from reset at 400 MHz: time, band, trim | 2.59 us, 2, 15 | 2.49 us, 1, 14 | 3.07 us, 5, 15 |
| lock from reset at 300 MHz | 3.88 us, 4, 15 | 3.48 us, 2, 14 | 4.45 us, 7, 16 |
| trim at -30 / +30 ps (the trim's reach from them) | 10 / 21 (87 ps) | 10 / 18 (120 ps) | 7 / 23 (60 ps) |
| offset of twice the reach, either sign | FAIL, trim 31 / 0 | FAIL, trim 31 / 0 | FAIL, trim 31 / 0 |
| too slow: FAIL in band 7 | 165 MHz | 147 MHz | 215 MHz |
| too fast: FAIL in band 0 | 1152 MHz | 931 MHz | 1525 MHz |
| three times a locked reference: false-lock rejections, then FAIL | 1016 MHz, 4 | 1086 MHz, 8 | 1367 MHz, 4 |
| tracking: trim step measured (pump estimate) | 5.14 ps (4.96) | 7.54 ps (7.52) | 3.59 ps (3.61) |
| tracking: residual at lock, code, trim moves in 5000 cycles | -2.57 ps, 15, 0 | -3.77 ps, 14, 0 | -1.80 ps, 14, 0 |
| tracking: 3 steps of drift late: codes, moves, residual after | 15 to 12, 3, -3.73 ps | 14 to 11, 3, -5.55 ps | 14 to 11, 3, -2.72 ps |
| tracking: 6 steps of drift early: codes, moves, residual after | 12 to 19, 7, 2.60 ps | 11 to 18, 7, 3.67 ps | 11 to 18, 7, 1.54 ps |
| tracking: first move up after the last move down | 8162 cycles | 8162 cycles | 8171 cycles |

The outage case, same run. The model's corrector froze at the first
missing edge of every outage, 16 or 100 cfg_clk cycles, held high or low,
and came back to its rest exactly: its largest offset from the rest over
the outage, the relock and 2000 cycles after it reads 0.000 ps at every
corner, so lock never read 1 with the corrector off its rest. The
watchdog saw every 100-cycle outage and none of the 16-cycle ones.

| Outage | tt | ss | ff |
|---|---|---|---|
| 16 cycles, held high or low: lock kept through it | yes | yes | yes |
| 100 cycles, held high or low: relock after the return, by a new search | 2.71 us | 2.61 us | 3.19 us |

The model has no charge step at the release. On transistors the release
moves x by about 0.85 mV for a period and 0.2 mV after it (about 1 ps of
tap 0 at tt; loop_dcc.cir on the netlists of commit 9470023, tt, band 2,
400 MHz); the line bench's outage rows hold that excursion.

In the reference-loss case at tt every outage, seen or not, left the
corrector at its 124.68 ps.

The planted faults and the runs that catch them are on the page of the
logic's faults.

Synthesis check (Yosys with read_slang, `synth -flatten -top dll_ctrl`,
`check -assert`, at commit c5571de): 0 problems, no latches, 203
flip-flops, 1015 generic cells (194 and 948 before the tracking's
hysteresis). The flow on the kit's cells is not run here.

## Co-simulation

`make cosim` (rtl/cosim.mk) runs `ngspice vlnggen` with `--top-module
dll_ctrl_cosim --x-initial-edge -Wall -DSYNTHESIS`, Verilator's own -Os and
vlnggen's -fpic, no -march=native. SYNTHESIS leaves the assertions out of
the library. `ngspice -b benches/behav/cosim_demo.cir` at commit 4136006
gives the same measures as before the assertions (hold falls at 272.6 ns,
pfd_rst 20 ns later, w reaches 5 units at 1152.6 ns) in 6.4 s. `benches/behav/cosim_ctrl.spice` is the subcircuit
to copy into a deck; its bridges and the d_cosim instance have 10 ps
delays. d_cosim lists vectors MSB first, so the subcircuit wires din[20] and
dout[36] first. A deck must run one analysis a ngspice process with
d_cosim, and must check that hold moves, since a missing library is not an
error to ngspice. Outputs are 0 until the first input event. Output bits 31
to 36 (cfg_rdata[7:2]) are wrong through ngspice 45's Verilator shim, which
tests output bit i with `1 << i` on an int; the analog core uses bits 28
and lower.

## Design failures met

| What failed | Cause | Fix |
|---|---|---|
| vlnggen wrote a library named `.so` | it names its output after the first `*.v` argument | cosim.mk passes the top as a link dll_ctrl_cosim.v, and checks that the library was made, since vlnggen exits 0 after a failed step |
| d_cosim outputs 31 to 36 wrong (open) | ngspice 45's verilator_shim.cpp tests bit i with `1 << i` on an int | the map keeps the analog core's outputs at bit 28 and lower |
| A deck's measures differed between two blocks of one output | `ngspice -b` runs a `.control` block before the netlist's `.tran`; the second run starts from the shim's last outputs | one analysis, in `.control` only |
| hold_rise measured 15 ps | d_cosim's outputs are 0 until the first input event | measure the second rise |
| Lint SYNCASYNCNET on seq_rst_n | used as data and as an asynchronous reset | lol set from a two-flop copy of ref_lost |
| The trim search ended at code 31 | the decided code read the late count after the same branch had cleared it | `late_sum`, the count with this cycle's decision, read before the clear |
| A calibration beyond the trim's reach never ended | a result outside 2 to 29 was a loss of lock, so the sequencer re-acquired and repeated the same calibration, with lol set and fail never | such a calibration ends in FAIL |
| Lint SYNCASYNCNET on the resets once assertions were added | the assertions were gated by the domains' resets, a synchronous use of asynchronous resets | assertions sampled at the falling edge, ungated; the invariants hold in reset too |
| The d_cosim demo deck ran past 5 minutes instead of 7 s | the assertions compiled into the library (a negedge flop alone, an `$isunknown` alone and an assertion alone each ran in 6 to 10 s; not isolated further) | the library is built with SYNTHESIS defined |
| The reset test counted every check as an unknown output | Icarus 13 returns 1 from `$isunknown` of a function call whose value is known | the outputs are copied to a variable first |
| Assertions fired at time 0 in Icarus | a reset held from a declaration makes no edge, so state is unknown until the first clock | an assertion is skipped while its signals are unknown; the reset test asserts rst_n from unknown |
| The logic bench exited 1 on failed checks, so signoff saw a caught fault as a crash | the bench ended by `$fatal` and the script exited 1 | the bench ends by `$finish` with its figures; the script exits 0 when the bench ran |
| The trim moved by a step every 32 decisions in LOCKED with no drift (model at ss: 135 moves in 50 us at 400 MHz; 21 at ff) (review R21) | the calibration leaves a residual under a step on the side that is not late, and every run of 32 equal decisions stepped, so the code stepped up, met the late side and stepped back | direction hysteresis: a run against the last move is only counted, and the 255th reverses it (Trim tracking); model 0 moves at tt, ss and ff, planted fault logic_tracking_no_hysteresis |
