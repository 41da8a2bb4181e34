# Loop bring-up at tt, 400 MHz

The loop was closed first on behavioural stand-ins of every leaf block
(`benches/behav/beh_blocks.spice`), then each block was swapped for its
transistors. Every step is the loop bench (`benches/loop.py`) at tt with the
co-simulated logic in manual mode, started with
`LOOP_BEHAV=<blocks left behavioural> signoff sim signoff/dll.toml loop --corner tt`
(the variable is read only by the bench, for bring-up; CI never sets it).
SPE is span - T/2 over the last 32 cycles; "start" is the phase error the
run began with (the bench aims at +100 ps); times are wall-clock on this
machine with other simulations running beside it.

| Step | Transistors | Behavioural | Locked | SPE ps | start ps | settle ns | vctrl V | Run |
|---|---|---|---|---|---|---|---|---|
BRINGUP_ROWS

## Notes on the steps

BRINGUP_NOTES

## Run times of the benches, per corner

BENCH_TIMES
