# dcc_outage: attempts

The row holds tap 0's high time after a 100 ns outage of the reference
(held high) at 5 ps or less at tt, ss and ff. The corrector bench (`signoff
sim signoff/dll.toml dcc --corner C`) starts the corrector at mid-range by
its power-on input, lets it settle for 900 ns at the model's 400 MHz lock
point, holds the reference high for 100 ns and prints outage_ps: the largest
difference of tap 0's high time, over the 300 ns from the corrector's
release (its integrator resumes about 30 ns after the reference returns),
from its mean over the 16 cycles before the outage. The line's own first
pulses after the long level (12 to 36 ps, printed as
outage_from_restore_ps) come before that release, while the integrator is
frozen, and are not counted.

What moves the corrector is the time between the missing edge and the
timer's freeze: the detector's filters see tap 0 stuck, the amplifier
saturates, and the integrator slews at the detector's tail current into
3 pF until the timer trips. The timer must stay above the longest half
period at 300 MHz and 55 % (1.83 ns) at every corner, so at 400 MHz it
leaves 2.6 ns (tt) to 3.9 ns (ss) of slew.

## 1. The integrator alone frozen, its output parked on xr's copy

The first freeze opened only the integrator's switch and parked the
amplifier's output on a 1 uA copy of xr. In a scratch deck of dll_refrx,
the line and dll_bias at a fixed vctrl (tt, band 2, 400 MHz, 45 %), tap 0
read 10 to 20 ps off for 100 to 200 ns after the reference returned. The
amplifier railed its output at 1.7 V during the outage, the timer's sinks
on the shared bias line moved stage 2's reference by 6 to 7 mV, and the
detector's mirror took about 65 ns to recover from saturation.

## 2. The filters tied while frozen, the timer on its own bias line

The filters' inputs leave tap 0 and are tied together while frozen, the
timer's sinks hang on a line of their own, and the output is parked on a
3 uA node. Scratch decks as above: tap 0 +7 ps at tt and +11.8 ps at ss in
the first cycles, and about +5 ps at ss 50 ns later, with stage 2 in weak
inversion and cell 0's offset network at 120 kohm. With the network at
60 kohm, stage 2 in strong inversion at +-18 uA and 100 fF on ofp and ofn
(commit 9470023), the same decks read +5.3 ps (tt) and +9.6 ps (ss) in the
first cycles, and +4.5 to +5.7 ps at ss for about 50 ns after the
integrator resumed.

## 3. Half the detector's current, 300 fF on the offset network

The detector's tail went from 2 to 1 uA (commit 4be888f), halving the
slew, with the corrector's time constant about 100 ns at tt and 140 ns at
ss, and ofp and ofn got 300 fF (commit 478f476). The corrector bench at
commit 588daf4 (netlists of b25b95a, where power-on also freezes the
integrator):

| corner | outage_ps | outage_from_restore_ps | freeze after the outage starts (ns) | release after the reference returns (ns) | power-on settling within 1 ps (ns) |
|---|---|---|---|---|---|
| tt | 5.03 | 18.17 | 3.74 | 32.0 | 348.7 |
| ss | 6.71 | 35.90 | 4.97 | 45.8 | 463.8 |
| ff | 2.10 | 12.89 | 2.65 | 21.7 | 388.6 |

At ss x had moved 1.0 mV before the freeze (about 4 ps of tap 0); a further
2.5 to 3.5 ps decays over about 100 ns with x within 0.2 mV of its value,
so a part of the line other than the integrator also remembers the
outage.

## Where it stands

The row is met at ff and missed by 0.03 ps at tt and 1.7 ps at ss. A timer
that scaled with the reference period, or a detector whose output current
is limited below its tail current, would cut the slew; a slower corrector
would too, at the cost of the doubler bench's settling time.

## 4. Stage 2 at twice the gain, the integrator at 4.6 pF

The static offset that the corrector left at ff, 1.71 V, 125 C (about
5.2 ps, tap0_duty_hot_low) was cut by putting xr at the amplifier's diode
level and doubling stage 2's gain, with the integrator raised from 3 to
4.6 pF to keep the loop from ringing at tt (commit 868239a). The slew per
nanosecond before the freeze falls by the capacitor's ratio, but each
millivolt of x now moves tap 0 about twice as far, so the excursion grew.
The corrector bench at commit 8cea16b:

| corner | outage_ps |
|---|---|
| tt | 7.52 |
| ss | 9.14 |
| ff | 2.98 |

The row stays pending. The choice kept the gate tap0_duty at every
crossing (0.35 ps at ff, 1.71 V, 125 C) over this row. Cutting the slew
itself (a timer that scales with the period, or an amplifier output
limited below its tail current) is the remaining way.
