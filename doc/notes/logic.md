# Logic: design notes, runs and failures

The logic of withinfabric_dll (`rtl/`, SystemVerilog), its co-simulation in
ngspice (`rtl/cosim.mk`, `benches/behav/cosim_*.{spice,cir}`) and its
Verilator bench (`tb/`). Figures below name the run that made them; all
runs on this machine, 2026-12-21.

## State

Phase 1 (first cut with manual mode, co-simulation, bench) was built, run
and written up first; phase 2 (the whole sequencer, the watchdog cases and
their bench cases) followed and replaced `dll_seq`'s first cut. Both are
described below; the results are of the final code.

### Files

| File | Module or content |
|---|---|
| rtl/dll_ctrl.sv | top: resets, register port, crossings, watchdog, sequencer, PI |
| rtl/dll_ctrl_cosim.sv | one input vector, one output vector, for d_cosim |
| rtl/dll_regs.sv | register file and read port, cfg_clk domain |
| rtl/dll_xfer.sv | word crossing by request toggle and acknowledge, data held |
| rtl/dll_sync2.sv | two-flop synchroniser |
| rtl/dll_rst_sync.sv | reset: asynchronous assert, synchronous release |
| rtl/dll_watchdog.sv | reference-loss detector (request toggle returned by clk_ctl) |
| rtl/dll_seq.sv | sequencer, clk_ctl domain |
| rtl/dll_pi_step.sv | interpolator code stepper and map |
| rtl/cosim.mk | `make cosim`: build/cosim/dll_ctrl_cosim.so by `ngspice vlnggen` |
| benches/behav/cosim_ctrl.spice | subcircuit: bridges + d_cosim, analog ports |
| benches/behav/cosim_demo.cir | the demo transient |
| tb/tb_dll_ctrl.sv | Verilator bench |
| tb/run.py | lint, bench, coverage; prints the figures |

### Commands (from the project's root)

    make -f rtl/cosim.mk cosim        # or `make cosim` once the Makefile includes rtl/cosim.mk
    ngspice -b benches/behav/cosim_demo.cir
    python3 tb/run.py                 # failures = N, out_of_range_flagged, line_coverage_pct; exits 0 when the bench ran to its end (read `failures`), 1 when it could not run

`tb/run.py` works in `$SIGNOFF_DIR/logic` when signoff starts it, so it can
stand as the command of the logic bench (`command = "python3 tb/run.py"`,
with `no_corners`); it prints the three figures of the rows logic_failures,
logic_out_of_range and logic_coverage.

## Design

### Clocks, resets, crossings

- clk_ctl (fref / 4) runs the sequencer, the PI stepper and the clk_ctl copy
  of the registers; cfg_clk runs the register file and the watchdog.
- One `rst_n`. Each domain has a `dll_rst_sync` (asynchronous assert, release
  on the second clock edge). The sequencer has its own synchroniser fed by
  `rst_n & ~ref_lost`, so a lost reference resets it at once to its start-up
  HOLD and it leaves reset synchronously in clk_ctl once ref_lost has fallen
  (second review, case 3). The PI stepper, the clk_ctl register copy and the
  watchdog's return path are reset by `rst_n` alone.
- Writes: the register file (cfg_clk) marks a write "dirty"; when no word is
  in flight, `dll_xfer` takes the whole configuration word (17 bits: restart
  toggle, trim, band, hold, manual, PI code), toggles its request, and holds
  the word until the acknowledge has come back through two flops. clk_ctl
  takes the word after its two-flop synchroniser sees the request. Writes made
  while a word is in flight are sent next; restart is a toggle inside the
  word, so a restart is delivered once however writes merge.
- Status: the clk_ctl status word (lock, fail, lol, band, trim) crosses back
  the same way (`dll_xfer`), so a read never sees a torn band or trim. The
  host reads it about 4 clk_ctl + 3 cfg_clk cycles after a change.
- The samplers' decisions are taken by one flop each at clk_ctl (the
  architecture's "related clock": sampler latch and one flop).
- Outputs to the analog core are flops; `hold` and `pfd_rst` are ORed with
  the sequencer's reset and with ref_lost (R7), so they are 1 in reset and in
  an outage. (The OR is also covered by the asynchronous reset of the
  sequencer's flops; removing it changes nothing the bench can see.)

### Registers (cfg_clk, write at the rising edge with cfg_we = 1)

| Addr | Content |
|---|---|
| 0 | PI code [5:0] |
| 1 | control: bit 0 restart (reads 1 until the request reached clk_ctl and was acknowledged), bit 1 manual mode, bit 2 hold in manual mode |
| 2 | status, read only: bit 0 lock, 1 fail, 2 lol, 3 ref_lost, bits 6:4 band |
| 3 | band [2:0]: the band of manual mode, and where the automatic search starts (reset 0) |
| 4 | trim [4:0]: written, the trim of manual mode; read, the written value in manual mode, else the trim in use |
| 5-7 | none: writes ignored, reads 0 |

Reset values: PI 0, control 0 (automatic), band 0, trim 16. Reads are
combinational from cfg_addr. Writes in the first 2 cfg_clk cycles after
rst_n rises are lost (the domain is still in reset). lol is sticky until a
restart; ref_lost reads 1 while the reference is missing; lock reads 0 while
ref_lost is 1; lol reads 1 while ref_lost is 1.

### Sequencer (`dll_seq`, phase 2)

| State | Outputs | Leaves |
|---|---|---|
| HOLD | hold 1, pfd_rst 1, trim 16 | after 16 cycles (start: reset, restart, leaving manual; band = register 3) or 8 (between bands): ACQUIRE |
| ACQUIRE | hold 0 | cycles 0-3 grace; from cycle 4, step-up sampler 4 in a row: band + 1, HOLD; at cycle 24: below V_lo 4 in a row: band - 1, HOLD; else FALSE-LOCK |
| FALSE-LOCK | hold 0 | 8 cycles settling, 8 decisions: >= 6 of the T/2 pattern: TRIM; else HOLD and retry the band once; a second failure: band + 1 |
| TRIM | hold 0 | 5 trials MSB first from 16: 16 cycles wait, 16 arbiter decisions; > 8 late clears the bit; result in 2..29: LOCKED, else loss of lock |
| LOCKED | lock 1 | 32 equal decisions: trim -1 (late) or +1 (early), held in 2..29; loss of lock on the window crossed 4 in a row (V_hi or V_lo) or the pattern broken in >= 8 of a block of 16 |
| FAIL | hold 1, fail 1 | restart or manual mode only |

- FAIL comes instead of a move up from band 7, a move down from band 0, or a
  move opposite to the search's last move (a band left both ways: a gap). The
  band never wraps. A search starts (direction cleared) at the start HOLD and
  at every loss of lock.
- FALSE-LOCK and TRIM return to ACQUIRE (same band, same search) when the
  window is crossed 4 decisions in a row.
- Loss of lock: lock 0, lol (sticky), ACQUIRE in the same band with a new
  two-way search, no HOLD.
- Equal arbiter decisions never drop lock (R3): the trim steps are held
  inside 2..29. "The trim leaving codes 2 to 29" (architecture) is read as
  the calibrated code landing outside 2..29, which is a loss of lock; a
  tracking step beyond that range is not taken. Otherwise R3's own test (a
  constant decision for 10,000 cycles) would walk the trim out of the range
  in about 450 cycles and drop lock on equal decisions alone.
- Step-up threshold (second review, case 4): before LOCKED the step up uses
  `win_hm`, a sampler at V_hi less a drift margin, so a lock found in the
  search has the margin before V_hi; LOCKED uses `win_hi`. dll_ctrl has the
  input `win_hm`; the cosim map has no bit for it, and dll_ctrl_cosim ties it
  to win_hi (the search then steps up at V_hi). A third window sampler in the
  analog core and a bit in the map are needed (not added here).
- False-lock pattern: parameter FL_PATTERN = 3'b000 (fl[2:0] = taps 3..1). In
  dll_core each false-lock sampler reads 1 when its converter output is
  above vhi (tap high); sampled at tap 0's rising edge, at T/2 lock taps 1..3
  rise T/8, 2T/8, 3T/8 later, so all read 0. At the 3T/2 harmonic the pattern
  is 010. This follows from dll_core's wiring as read; the sampler's sense
  must be confirmed on transistors.
- Manual mode and pfd_rst: as in phase 1 (below).
- Lock time counted from the states: start HOLD 16, then per band left 8 to
  25 cycles of ACQUIRE (a step up needs the grace and 4 decisions; a step
  down waits for cycle 24) + 8 of HOLD, then ACQUIRE 25 + FALSE-LOCK 16 +
  TRIM 160 in the last band. Seven band moves at the longest: 16 + 7 x 33 +
  201 = 448 cycles, 5.97 us at 75 MHz (300 MHz reference), against 10 us; a
  false-lock retry adds 49 cycles. In the bench at 300 MHz (band 5): 294
  cycles, 3.92 us from rst_n.

### Sequencer, first cut (phase 1, replaced)

Manual mode: band and trim from registers 3 and 4; hold from control bit 2;
pfd_rst = 1 while hold = 1 and for 2 clk_ctl cycles after hold falls, after
manual mode is entered (with hold 0), or after a restart in manual mode. The
automatic mode of the first cut was HOLD (trim 16, band from register 3) for
16 cycles after reset, restart or leaving manual mode, then hold = 0 with
lock = 0 for good. Manual mode is unchanged in phase 2. From reset: hold = 1,
pfd_rst = 1; hold falls on the 18th clk_ctl edge after rst_n rises (2 edges
of reset release, 16 of HOLD).

### Watchdog (`dll_watchdog`; R7, second review cases 1 and 3)

The cfg_clk domain sends a request toggle; clk_ctl returns it through two
flops; cfg_clk takes the return through two flops and sends the next. No
clk_ctl toggle is sampled free-running by cfg_clk, so a cfg_clk at a
sub-multiple of clk_ctl cannot alias it. ref_lost rises when the return is
missing for TIMEOUT = 32 cfg_clk cycles (a round trip is 2-3 clk_ctl + 3
cfg_clk cycles, so 32 serves a cfg_clk up to 9 x clk_ctl; the architecture's
16 was for sampling a free toggle and would limit cfg_clk to 4 x clk_ctl).
ref_lost: hold and pfd_rst forced (OR), lock 0, lol set, the sequencer
reset to its start HOLD; when the return comes back ref_lost falls, the
sequencer leaves reset synchronously and searches again; lol stays set.

### Interpolator stepper (`dll_pi_step`)

Map of doc/interfaces.md. The applied code moves toward register 0 by one
LSB a clk_ctl cycle, the shorter way round the 64 codes (63 to 0 is one LSB;
a target exactly 32 codes away is reached going down). At a segment boundary
(r = 0) all units sit on phase s and the other ("free") side carries none;
its select is set to phase s + 1 (the map) or, while moving down, to phase
s - 1. Each edge does one thing only: switch the free side's select (only at
r = 0, where its weight has been zero since an earlier edge) or step w by one
unit. So a select switches one cycle after its side's weight reached zero,
and a side gains weight one cycle after its select was set (R8). Crossing a
boundary costs one extra cycle.

## Co-simulation

- `make -f rtl/cosim.mk cosim` runs `ngspice vlnggen` in build/cosim/work
  with `--top-module dll_ctrl_cosim --x-initial-edge -Wall`; Verilator's own
  -Os and vlnggen's -fpic, no -march=native. 20 to 22 s on this machine
  (2026-12-21). Rebuilt when an rtl/*.sv or cosim.mk changes.
- `benches/behav/cosim_ctrl.spice` is the subcircuit to copy into a deck
  (instance line in its header). Parameters `lib` (library path) and `vsup`.
  Every bridge and the d_cosim instance have 10 ps delays. The path can come
  from a global string parameter: `.param cosim_lib="/abs/path/build/cosim/
  dll_ctrl_cosim.so"` and `lib={cosim_lib}` on the instance (run here).
- d_cosim lists vectors MSB first: the subcircuit wires din[20] and dout[36]
  first, so its ports are in signal order.
- One analysis per ngspice process (failure 3 below); outputs are 0 until the
  first input event (failure 4); cfg_rdata[7:2] are wrong through ngspice's
  shim (failure 2); a missing library is not an error to ngspice (it prints
  "Cannot open shared library" and runs on), so a deck must check that hold
  moves, as the demo's measures do.

Demo (`ngspice -b benches/behav/cosim_demo.cir`: sources and bridges at
1.8 V, no kit models; 2026-12-21, with the phase-2 logic), measures it prints:

| Measure | Value | Expected |
|---|---|---|
| hold, pfd_rst at 50 ns (in reset) | 1.8 V, 1.8 V | 1 |
| hold falls (start HOLD after reset) | 272.58 ns | 18th clk_ctl edge after rst_n (102.55 + 170 ns) + bridges |
| pfd_rst falls | 292.58 ns | 2 cycles after hold |
| hold rises (control = 6 written at the 420 ns edge) | 472.58 ns | |
| band, trim at 800 ns | 3, 16 | 3, 16 |
| hold falls (control = 2) / pfd_rst falls | 912.58 / 932.58 ns | 2 cycles apart |
| w reaches 1 / 5 units (PI code 5) | 1112.6 / 1152.6 ns | one unit a cycle |
| sela0, selb0 at 1.3 us | 1.8 V, 1.8 V | phase 0 on A, phase 1 on B |
| reads of registers 0, 3, 4 | 101, 99, 100 | 5, 3, 16: wrong, failure 2 |
| lock, max | 0 | 0 |

Run time of the demo, 2 us simulated at a 20 ps step (the step of a 400 MHz
loop deck, 50 points a cycle), 103657 points: 7.2 to 7.3 s wall, 5.4 s of
analysis. The same deck without the logic (outputs tied to resistors): 3.5 s.
At a 1 ns step: 0.7 s. (2026-12-21, one run each, other helpers' runs
sharing the 8 cores.) So the logic and its 58 bridges cost about 1.9 s per
simulated microsecond at a 20 ps step, before any transistor.

## Bench (`python3 tb/run.py`)

`tb/tb_dll_ctrl.sv`: the checked instance is dll_ctrl; dll_ctrl_cosim gets
the same inputs and its output vector is compared bit for bit every cycle
(except while win_hm differs from win_hi). A behavioural loop in the bench
answers the logic (bands 150 ps wide, 80 ps apart; vctrl moving 30 % of the
way to its lock point a cycle; arbiter with a 3 ps trim step and a seeded
+-2 ps noise; false-lock pattern 000 inside the window, 010 outside or when
a case forces a harmonic).

Monitors every clk_ctl cycle: sela, selb one-hot; w a thermometer; the code
named by (sela, selb, w) exists and moves at most one LSB; a select changes
only on a side with zero weight before and after, never with w (R8); pfd_rst
= 1 whenever hold = 1; lock excludes hold and fail; fail implies hold; in the
automatic search the band moves by one and never wraps; the cosim wrapper
equals dll_ctrl.

Cases (phase 1): reset; restart; manual mode (band, trim, hold, pfd_rst
exactly 2 cycles after hold falls or on entering manual mode or restarting
in it, readback, unused addresses, restart bit); PI from 0 to 5 one LSB a
cycle, every ordered pair of the 64 codes, 200 targets changed while
moving; writes crossing at cfg_clk periods 40, 20, 5, 13.7, 7.3, 31.1 ns
(clk_ctl 10 ns) at 4 phases each.
Cases (phase 2): lock at 400 MHz (band 0) and at 300 MHz with clk_ctl at
75 MHz (band 5, under 10 us); start in band 3 with the reference in band 2
only: below V_lo, down to band 2 (R4); trim calibration at offsets -40,
-21, 0, 13, 30, 38 ps within 1 code of ideal; offset 60 ps: no lock, lol;
out of range: 250 MHz (FAIL in band 7), 500 MHz (FAIL in band 0), a harmonic
in every band (false lock twice per band up to band 7, FAIL there, no wrap:
second review case 5), a gap between bands 2 and 3 (FAIL), each read as the
status fail bit; restart after FAIL; one false-lock reading (retry, lock in
the same band); LOCKED: 12 ps of drift tracked (trim -4), 10,000 cycles of
late only then 10,000 of early only (trim held at 2, then 29, lock kept, no
lol: R3); loss of lock above V_hi (relock a band up, lol sticky, status),
restart clears lol, below V_lo (relock a band down), false-lock pattern 7 of
16 broken (kept) and all broken (lost, relock); the window crossed in
FALSE-LOCK and in TRIM (back to ACQUIRE, relock); reference lost with
cfg_clk at 2 and 4 times the clk_ctl period and at clk_ctl x 2.3 and x 4:
no ref_lost in 3000 running cycles, a 60-cfg-cycle outage sets ref_lost,
lol, hold, pfd_rst and clears lock (outputs and status), relock after it with
ref_lost clear and lol kept, and a 40-clk_ctl-cycle outage relocks too
(second review cases 1 and 3); the drift margin: a reference that settles
at 0.95 of the window in band 2 steps up to band 3, and a drift to 0.95 in
LOCKED keeps lock (case 4).

Result (2026-12-21, final code): checks = 1806839, failures = 0,
out_of_range_flagged = 1, line_coverage_pct = 100.0 (all 350 lines of
rtl/*.sv that Verilator counts), lint clean (verilator -Wall). The simulation takes 1.2 s; the
whole command 30 to 60 s (mostly the C++ build; other helpers' runs shared
the cores).

Synthesis check (Yosys with read_slang, `synth -flatten`, `check -assert`,
2026-12-21): 0 problems, no latches, 194 flip-flops, 970 generic cells. The
flow on the kit's cells (setup and hold at 100 MHz, power) is not run here.

Faults put by hand into a copy of rtl/ (tb without coverage), each caught
(failed checks): false-lock detector disabled (8, out_of_range_flagged = 0),
out-of-range flag never raised (12, flag 0), loss of lock on 32 equal
decisions (8), PFD arming removed (4), band wrapping from 7 to 0 (35, flag
0), no gap detection (3, flag 0), trim search sign reversed (82), watchdog
never firing (20), watchdog return reset by ref_lost (16: never relocks),
step-up at V_hi in the search (1), no false-lock retry (1); phase 1: select
and weight on one edge (8544), pfd_rst 1 cycle on entering manual (2), HOLD
15 cycles (3), PI never moving down (2278). One change was not seen: the OR
of ref_lost into hold, since the sequencer's asynchronous reset already
forces hold's flop to 1 (an equivalent change).

## Design failures met

1. vlnggen wrote a library named `.so`. Cause: it names its output after the
   first `*.v` argument and the sources are `*.sv`; with none, its default
   name comes out empty. Fix: cosim.mk passes the top as a link
   `dll_ctrl_cosim.v` to rtl/dll_ctrl_cosim.sv (Verilator reads it as
   SystemVerilog), and checks that the library was made, since vlnggen exits
   0 after a failed step.
2. Output bits 31 to 36 of d_cosim were wrong (open; not fixable in these
   files). Cause: ngspice 45's `verilator_shim.cpp` (the copy installed in
   /usr/local/share/ngspice/scripts/src, the same in the imr/ngspice source)
   tests output bit i with `1 << i` on an int: bit i > 31 reads bit i - 32,
   bit 31 reads the OR of bits 31 and up. Shown by a probe module (dout =
   {din[20:16], 11'b0, din}): dout[36:32] came out as dout[4:0]. In the
   given map that is cfg_rdata[7:2]; every output the analog core uses is bit
   28 or lower, and those checked in the demo are right. The map is kept as
   given.
3. The demo's measures differed between two blocks of one output (trim 16,
   then 0). Cause: with `ngspice -b`, a `.control` block is run before the
   netlist's `.tran`; with `run` in it the deck simulates twice, and the
   second run starts with the shim's static copy of the last outputs of the
   first, so outputs that do not change are never sent. Fix: the analysis and
   its measures are in the `.control` block only, with no `.tran` line. A deck
   must run one analysis a ngspice process with d_cosim.
4. `hold_rise` measured 15 ps. Cause: d_cosim's outputs are 0 until the first
   input event, when the logic first evaluates and hold goes to 1. Fix: the
   demo measures the second rise; the subcircuit's header says so.
5. Lint: `seq_rst_n` was used as data (to set lol) and as an asynchronous
   reset (SYNCASYNCNET). Fix: lol is set from a two-flop copy of ref_lost in
   clk_ctl instead.
6. The bench read the restart bit as 1 after pfd_rst had already pulsed.
   Cause: the bit reads 1 until the acknowledge is back in cfg_clk, later
   than the clk_ctl action. The design is as intended; the bench reads it
   right after the write (1) and polls until it clears.
7. The trim search ended at code 31 whatever the arbiter said. Cause: the
   decided code was computed from the next-state late count, which the same
   branch had already cleared for the next trial. Fix: the count including
   this cycle's decision is its own signal (`late_sum`), read before the
   clear.
8. Bench faults found while writing phase 2's cases, each fixed in the
   bench: writes made in the 2 cfg_clk cycles after rst_n were lost (the
   cfg domain is still in reset: the bench now waits 3 cycles); status was
   read before the status word had crossed; a restart was waited for by a
   condition already true before it arrived; a status wait counted clk_ctl
   edges while clk_ctl was stopped (the bench hung until its 200 ms guard);
   expectations of lock bands that ignored the bands' overlap; an offset of
   44 ps asks for trim 1.3, outside 2..29, which the design rightly refuses.
   Every wait in the bench is now bounded by a count.
