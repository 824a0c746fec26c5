Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that is in the
design now, or the word open where there is none yet. Figures name the run that showed them. All runs
were on schematics, and the logic's on its own testbench in Icarus.

Dead line behind a long port list
---------------------------------

The capture word read all zeros and the line output never moved. ngspice leaves a subcircuit port
unconnected when the port, or the node on a long instance line, sits at position 100 or later and
carries the name of a global parameter. The line's supply port was called ``vdd``, the same name as
the corner's ``.param vdd``, so all 64 units were unpowered (every tap near 0.1 V in a hand run at
typical). The line, cdl and mirror now name their supply port ``vpwr``, and the benches name the
supply nets ``vpwr``, ``vpwr2`` and ``vrep``.

Kit models too heavy for a transistor settle
--------------------------------------------

The kit's transistor models are subcircuits that hold 66 binned model cards each, and ngspice makes
a copy of every card for every instance. A hand run of the whole loop deck at typical grew to 8.5 GB
and took about 0.4 s per Newton iteration, so a settle of several hundred reference cycles would take
hours. The loop bench therefore uses the specification's two-run form: a settling run with a
behavioural line, interpolator and mirror fitted at the same corner, and a short run with every block
on transistors, started in lock. Runs that need several gigabytes queue on a lock file, so that the
corners of one sign-off do not run out of memory together.

Co-simulated delays and rejected time steps
-------------------------------------------

The first behavioural line was written in SystemVerilog inside d_cosim. ngspice rejects and repeats
time steps, which Icarus cannot undo, and the log filled with "time reversal" errors. The line and
mirror are now event-driven XSPICE buffers and gates, which ngspice can roll back, and only the
controller (clocked by clk8) runs in Icarus.

Detector offset
---------------

The first detector was a sense-amplifier flop with fb as data and ref as clock. It flipped only when
fb was 86 ps late at typical, because the amplifier samples well after the clock edge. A symmetric
NAND arbiter now decides which edge came first, and the sense amplifier only samples its settled
result. The offset is now 0.03 ps at typical in the detector bench.

Divider output too late for the controller
------------------------------------------

A plain ripple divider gave clk8 721 ps after clk at the slow corner, within about 170 ps of the
detector's update. A fourth flop now retimes the ripple output on clk, so clk8 follows clk by 153 to
266 ps over the three corners (divider bench).

Divider keepers
---------------

A stopped TSPC divider leaks at 125 C. Without keepers, 12 of 16 stopped states toggled clk8 within
30 us at the slow corner. The first keepers were driven from neighbouring nodes and fought nodes that
float on purpose across a clock edge, and at the fast corner and -40 C a keeper beat the reset
pull-up. At the slow corner and -40 C a keeper stalled the divider. Each keeper now holds only its
own node, through a minimum switch in series with a long current limiter, and the reset pull-up is
wider. No stopped state toggles in 30 us at any corner (divider bench).

Slow channel segment
--------------------

Repeaters built from an inverter and a stacked tri-state stage gave 270 to 320 ps a segment, because
their drains and gates loaded both ends of the line. NAND and NOR gate drive into an output pair that
is not stacked, and two resistors in parallel per section, brought one segment to 158 ps at typical.

False operating point in turn2
------------------------------

The xhigh_po resistor model's voltage term turns negative at high voltage, so the whole calibration
deck found a DC solution with turn2's timer nodes near 480 V and turn2 never armed. The timers now use
res_high_po, whose model is linear.

Slow dir buffer
---------------

chseg's dir buffer took 510 ps, so the forward repeater fought tx2 and cut the returned pulse to
215 ps. The buffer was widened, and the forward repeater now releases the line about 130 ps after
dir.

Supply-sensitive die-2 delays
-----------------------------

Long-channel delay stages (l = 0.5 um) slowed by a factor of 1.28 from 1.89 to 1.71 V at the fast
corner. That moved the round trip at the supply split and squeezed the turn margin at the opposite
split. Minimum-length FO1 chains slow by 1.17 only, and the die-2 forward path and its return twin
now use them.

Ragged trailing edge in the capture word
----------------------------------------

The first transistor calibration at typical with four segments captured a band at taps 24 to 28
with a lone one at tap 22, and the decoder flagged a broken band. The forward chain carries the pulse
in opposite polarity on odd and even taps, and unequal rise and fall delays leave the trailing edge
ragged by one tap. The decoder now suppresses one-tap bubbles by a majority of three neighbours
before it finds the leading edge, so a two-tap hole or a second band still raises cal_fail. A band of
a single tap is now rejected, which costs nothing because the pulse spans at least four taps at every
corner.

Settling model off by ten steps near lock
-----------------------------------------

The first settling model took the line's delay as the mirror's delay at code 0 plus a quarter tap a
code. In the sign-off run of that version at ss_125C_1v71, the transistor run at the settled code
found fb 241 ps after ref, about ten fine steps, so the count check failed. The cdl at code 92 was
206 ps slower than the linear model, because the interpolator at half weight and the return chain do
not follow the forward taps exactly. The model is now pinned to two transistor runs of the mirror,
one at the estimated lock code and one at the hold code, before the settling run starts. That fit
was replaced later (see the next entry).

Settling model fitted to the mirror alone
-----------------------------------------

With the model pinned to the mirror near lock, the transistor run at typical still found fb 165 ps
after ref at code 98 (220 ps at ss_125C_1v71, sign-off CI run of commit 77b5ebb, schematic), and
the static phase error read 199 ps. The cdl drives txdrv and the mirror input, while the mirror drives
only fbbuf, so the cdl was slower than the mirror at the same code, and even and odd coarse steps
also differ (129 and 154 ps at typical in the interpolator bench). A fit taken from the mirror
missed both.

The settling model is now pinned to short runs of the whole transistor loop deck, in which the cdl
drives its real loads and the mirror sits at its hold code. Each probe gives fb against ref at one
code, and the lock code follows from it with a quarter tap a code. The model's loop delay is set
equal to the transistors' at the last probe, so it only has to extrapolate over a few codes. In a
first loop bench at typical (``make loop``, schematic, time step of a fiftieth of a period) the
probes at codes 84 and 89 found fb 79.1 ps early and 3.3 ps late, the settling run dithered at codes
88 and 89, and the transistor run at code 89 found fb 2.2 ps from ref. In the CI run of commit
5988134 (schematic) one probe placed the lock at every corner, and the transistor run found fb 4.2,
13.3 and 8.4 ps from ref at the typical, slow and fast corners, with static phase errors of 24.6,
34.6 and 57.8 ps. The outputs of cdl and mirror still
carry different loads, which the fit now absorbs. Equal loads are left for the mirror bench, where
they decide how well the mirror copies the channel.

Newton iterations at the fast cold corner
-----------------------------------------

The fast corner's transistor run took three times the CPU of typical's. Hand runs of three reference
cycles of the whole loop deck showed why: 4,377 Newton iterations over 343 time points at
ff_n40C_1v89 against 1,415 over 259 at typical, so nearly every point at -40 C ran to the iteration
limit. The same deck at the fast process and 25 C needed 1,682, and a shunt of 10^12 ohm on every
node changed nothing. The cdl alone reproduced it (4,238 iterations against 1,304 at typical). Capping
the time step at a hundredth of a period instead of a fiftieth brought the cdl at the fast corner
to 2,002 iterations and 55 s of CPU against 98 s, while the cdl at typical went from 36 to 41 s. A
two-hundredth was slower again (72 s). The transistor decks of the loop bench and the calibration now use a
hundredth of a period.

Latch master not reset
----------------------

If rst_b rose while the clock was high, the select latch passed the master's stale state to q (a hand
run of the latch at typical with the master preset wrong showed q at 1.8 V). Reset devices on the
master fix it, which takes the latch from 16 to 18 transistors.

Latch output disturbed by its clock
-----------------------------------

The held level of q moved by 0.28 V on clock edges in a hand run of the latch at typical. The slave's
clocked devices were moved away from q.

Floating weight lines
---------------------

A latch output floats while its clock is low, and the interpolator's mixing node dragged the weight
lines through the enable gates, so a zero-weight turn move shifted y by 7 ps (hand run of cdl at
typical). Static inverters now drive every weight line in cdl and mirror, and the shift is 3.1 ps.
The rest comes from a turn NAND that starts or stops switching and changes its forward node's load.

Interpolator duty at the slow corner
------------------------------------

At ss the nfet keeps 0.57 of its typical current and the pfet 0.82, and the slow mixing node turned
that into duty error: y was high for 42.6% of the period (interpolator bench, hand run at ss). The
pull-up enable length is now 0.18 um and the mixing capacitor smaller, so y is high for 49.5% at ss
and 53.1% at typical.

Capture flop late on odd taps
-----------------------------

A falling D needed 149 ps more setup than a rising one in capff (first run of its setup deck at
typical), and the mirror's tap polarity alternates, so the capture word's leading edge came out one
tap early on odd taps, and a hold offset of -1 quarter tap found at typical made up for it at every
corner. The D pfet sat on the supply side and kept the first stage low, the first stage's pfets were
minimum size, the one-size leaf buffer of the stop tree gave a slow clock edge, and qb could start to
fall while the second node was still high. The clocked pfet now sits on the supply side, the first
stage's pfets are four times wider, the leaf and second-level stop buffers are larger, and the third
stage waits for a delayed clock. The setup now differs by 4.2, 5.4 and 7.0 ps between the polarities
at the typical, slow and fast corners (``make mirror-setup``, recorded in the runs folder). The hold
offset is +1 quarter tap at every corner, from the leading edge's truncation of half a tap on average.

Channel short of 600 ps at the fast corner
------------------------------------------

One segment gave 146, 174 and 116 ps at the three corners, so four segments fell short of 600 ps at
typical and fast. The segment's line resistors are now 118 ohm each (295 ohm a segment), which gives
162, 214 and 115 ps, and the loop and mirror benches use four segments at typical and slow and six at
fast (648, 858 and 694 ps in the calibration's own measure). pg's dir delay D grew from 29 to 41
stages, so dir reaches the far repeater 175 ps after the pulse's tail with six segments at the fast
corner. The hand-run calibration header used typical passives at every corner, while sign-off swaps
in high and low ones, which hid that the fast corner needs six segments and not five. The header now
takes the same passives as sign-off.

Errors that did not fail a run
------------------------------

The calibration's check of the ngspice log matched ``\b`` for a word boundary, which is a backspace
in Tcl, so an ngspice line that began with ``Error:`` never failed the run. It is now ``\y``. The
logs of the line and watchdog benches, which share the check, held no such line.

Held mirror drifting at the slow corner (open)
----------------------------------------------

In the mirror bench at the slow corner with a 2.5 ns clock, the held mirror's delay crept by 5 to
6 ps a cycle, and both held decks failed the bench's drift check. Leakage on the dynamic select
levels at 125 C is the likely cause and has not been confirmed. The held deck now runs at 800 MHz and
pairs edges by count, and has not run at the slow corner in that form. The held units' selects,
which floated then, now have keepers (see Held selects lost to leakage).

Held selects lost to leakage
----------------------------

A unit held off by its forward enable keeps its tap low, so its two select latches are never clocked
after reset, and each latch's slave was closed with nothing to hold q. Leakage set the selects. Thirty
milliseconds after reset they sat at 0.825 V at typical, 1.707 V at ss_125C_1v71, 0.436 V at
ff_n40C_1v89 and 1.888 V at ff_125C_1v89 (``runs/hold_before_keeper_<corner>.txt``, on the latch of
commit 334065b). At typical each held unit then drew 101.9 uW through its turn NANDs and latches, and
the loop bench's power row read 19.33 mW against 16 with 96 held units
(``runs/loop_before_keeper_tt_025C_1v80.txt``). At the hot corners the first held unit, whose fin
still toggles, turned both branches a second time. At ss_125C_1v71 the cdl at code 80 gave a shortest
phase of 25.18% and the mirror at hold 59 one edge in five cycles, and at ff_125C_1v89 the two lines
gave 17.32 and 17.07%. No bench had seen it, because every transistor run ends tens of nanoseconds
after its reset and the quiet units' deck took the transistor run's length.

The latch now holds q with a keeper: a pull-down of two minimum devices gated by qb and clkb, so that
it is off while the slave is open, and a long pull-up gated by qb through the reset device. In hand
runs of the latch between two units at five corners, not kept, an always-on keeper of two long
devices held the selects, but the slave's pull-up of three devices in series could not override its
pull-down within the clock's high phase at typical, slow and fast-cold, and a keeper clocked on both
sides put another gate on the tap and delayed it. The kept keeper takes 254 ps to write a 1 at
typical against 205 ps before, and holds a 1 and a 0 within 1.2 mV for 30 ms at every corner
(``runs/bench_latch.txt``). The quiet units' deck and the hold bench follow a held pair for 30 ms
from reset, so the power row and the rows held_select and held_min_phase read the selects where
leakage has acted.

Codes lost across a die-1 reset
-------------------------------

The sequencer resumes at the fine search from the held codes after a die-1 reset, so the state that
says a calibration and preset completed must outlive ``rst_b``. Those flops then had no reset at
all, and the Icarus reset test of the whole logic found them unknown after power-up. The logic now
has a power-on reset input ``por_b`` that clears the kept state, and ``rst_b`` alone resumes the
search. The first calibration after power-on skips the preamble, because die 2 arms on its own
reset. The retry after no return sends the preamble for a die 2 released late, but the preamble has
no driver to the channel yet and does not reach die 2 (open, R37 in the design review).

Lock flag high through an outage
--------------------------------

clk8 stops with the reference, so the controller could not enter its freeze state, and ``locked``
stayed high for the whole outage in the logic bench. ``locked`` and the held bit of the status
register are now gated by ``ref_lost`` without a flop. The controller enters its freeze state when
clk8 returns, or at once when the reference is slowed rather than stopped. With a reference slowed to
40 MHz, one fine step can still land in the two clk8 cycles that ``ref_lost`` takes to reach the
controller's clock domain, after the channel is already held low. The logic bench allows exactly
that one step.

Detector output sampled on clk8
-------------------------------

The controller samples ``early`` on clk8's rising edge, and a review of the first loop put clk8 about
where the detector settles. On transistors that does not hold for the detector as built: its decision
already passed a latch that opens while sclk is low, so ``early`` moves 840 to 950 ps after the
reference edge at typical, while clk8 rises 201 ps after it. A decision close to the aperture can
still settle late in sclk's low phase, and ``early`` followed it: at ss_n40C_1v71 and 800 MHz, fb
0.8 ps late moved ``early`` 1202 ps after the reference, 305 ps ahead of the next clk8 rise. pd now
samples its decision on sclk's falling edge through a second latch, so ``early`` moves only after that
edge. The smallest margin on either side of clk8's rising edge is 31.9% of the period at 800 MHz
over the three corners and ss_n40C_1v71 (``make bench-early-record``, recorded in
``runs/early_timing.txt``, schematic), and the loop bench prints the same margins from its transistor
run at every corner. The offset and aperture stay under 1 ps (``runs/pd_sampled_decision.txt``).

Power over the limit with the logic counted
-------------------------------------------

The transistor loop drew 15.73 mW at typical for die 1 and die 2 (clean-clone CI run of commit
b0cc803, schematic), and the power row left out the logic, which OpenSTA then put at 1.59 mW from a
toggle rate of 0.05. Both lines ran all 64 forward units and clocked all 128 select latches every
reference cycle, the mirror too after calibration, although only the units up to the furthest turn
set the output. Each lattice unit's forward NAND now takes a forward enable in place of its tied
input, in sixteen groups of four units, and the controller enables the groups up to four units past
the furthest turn of the code it applies now and of the code before (see the datasheet). The mirror
runs whole only while it captures. The logic's registers that hold still in maintain sit behind four
kit clock gates. The power row now counts the logic from its synthesised netlist with the activity of
a gate-level run in maintain. In ``make loop`` runs at typical the cdl fell from 5.95 to 2.76 mW and
the mirror from 6.38 to 2.58 mW (``runs/loop_enable_tt_025C_1v80.txt``, schematic), and the logic's
estimate with simulated activity is 0.684 mW with the lines' enable registers included
(``runs/logic_power_tt.txt``); the whole IP draws 9.56 mW at typical in the CI run of commit 83e9369.

Model bench timed out behind the memory queue
---------------------------------------------

In the clean-clone CI run of commit 1a995f6 the spec part of sign-off took 70 minutes, and the
model bench's runs at the slow and fast corners were stopped by their 20-minute time-out although
each needs about 6 CPU minutes. Sign-off starts one bench run a core and every run that waits for
memory holds its core's slot, so while two 9.6 GB loop decks ran, the model's 1.5 GB decks and the
watchdog and jitter runs waited behind them in a strict first-come queue, with the load near 4 of
8 cores. A run of 2 GB or less may now pass the queue's order whenever it fits, and the model,
jitter, watchdog and loop benches have time-outs of 60, 45, 45 and 110 minutes. In the whole CI run
of commit 8f243a9 with both changes every model run finished (254, 245 and 447 s of wall time) and
the spec part took 3,389 s.

Interpolator duty at slow and cold (open)
-----------------------------------------

At ss_n40C_1v71 (``make crossings``) the interpolator's output is high for 63.6% of the period at
even codes and 67.7% at odd codes, so its low phase falls to 32 to 36%, under the 40% that the
shortest-phase row asks. Its input is at 49.1%, but the mix node rises in 366 ps and falls in
174 ps. The mixing node is a contention mixer, so its duty follows the ratio of pull-up to pull-down
current, and the long starved pull-down keeps its current at cold while the short PMOS stack loses
about a third of its own. Through 600 ps of channel the low phase then shrinks to nothing: with the
cells of commit 165a8c8 the clock never reached clk_die2 at that crossing, and with the driver fix
below it arrives 72.5% high (``make bench-duty CORNER=ss_n40C_1v71``, ``runs/duty_path.txt``).

Four sizings were tried on short decks, each measured at tt, ss_n40C_1v71, ss_125C_1v71,
ff_n40C_1v89 and ff_125C_1v71 (interpolator output high at code 4; the cell as built gives 54.6,
67.3, 49.4, 54.9 and 49.1%):

1. A short pull-down with a long low-threshold pull-up (2.4/1.0) and 29 fF: 51.6, 55.3, 51.5, 50.0
   and 53.3%, but the rising insertion grew 57 ps at ss_125C_1v71, which the pre-delay does not
   follow.
2. A long low-threshold pull-up (1.1/1.0) at the node, the long pull-down kept: 49.6, 55.1, 48.0,
   49.8 and 47.8%, but the idle branch couples through the large device, so codes 0 and 8 leave the
   node 26 ps apart at typical and an idle turn move would move the output.
3. The long device moved to the rail side: similar duty, but the idle branch's inner nodes share
   charge with the node, and the coarse step at y was 152 ps for a 191 ps spacing at ss.
4. A third, long low-threshold device at the rail: 48.0, 53.7, 39.9, 49.7 and 44.6%, worse at hot.

The cell keeps its sizes. A mixer in which both edges come from the same device type (separate rise
and fall mixers, each pulling down, with small enables at the node) is the next candidate.

Capture setup skew at slow and cold (open)
------------------------------------------

At ss_n40C_1v71 capff needs 68.5 ps of setup for a rising D and 148.3 ps for a falling D, where the
three corners give 2 to 7 ps of difference since R17. The skew of 0.9 tap makes the leading edge
come a tap early on odd taps, which adds about 45 ps to the held mirror. capff is a TSPC flop: a
falling D charges n1 through two stacked PMOS devices that the rising clock cuts off, and at -40 C and
1.71 V n1 stops near 0.85 V, so n2 discharges too late, while a rising D pulls n1 down through an
unclocked NMOS. In scratch variants a low-threshold first NMOS cut the skew to 65 ps and a wider PMOS
stack to 55 ps at the cost of the rising setup. Six more first stages were tried at ss_n40C_1v71 with
the setup deck of ``make mirror-setup`` on the sign-off models (rise, fall and skew in ps):

1. Tap copies into a PMOS-input sense amplifier: 11.3, -73.9, -85.2.
2. A copy into an NMOS sense amplifier against a mid-supply reference of kit resistors, with and
   without low-threshold inputs: not settled 600 ps after the clock.
3. A copy into a static master-slave flop of four equal inverting stages: 252.3, 117.1, -135.2.
4. The flop as built with a low-threshold evaluate device: 76.9, 116.8, 39.9.
5. Copies sampled by NMOS switches into a clocked CMOS latch: 132.2, 227.0, 94.8.
6. A copy against a mid-supply reference through transmission gates into a CMOS latch: setup over
   250 ps, so it was stopped there.

A single-ended tap cannot give both polarities the same setup by construction, because one polarity
always passes one more inversion than the other, so the skew follows the PMOS to NMOS strength
ratio. The remaining choices are a sized balance checked at every corner and crossing, or a capture
of one polarity only, which halves the resolution and changes the quantization budget.

Mirror read one period late in the one-deck bench
-------------------------------------------------

The mirror bench now holds the capture and the held mirror in one deck, so that a mismatch sample
is one chip. In its first run at typical the held mirror's first clock edge gave no output edge,
so pairing edges by count read the mirror one period late and printed a capture error of 1256 ps.
The held clock now leaves out one pulse as a marker, and the bench pairs each output edge with its
own input around that gap.

False capture from a channel longer than W + D
----------------------------------------------

An earlier design ended 16 segments at ff_n40C_1v89 with a clean band at N = 32 and cal_fail low,
where the calibration must fail: dir flipped while the pulse was still in the channel, and the
repeaters sent it back. On the present cells the same happened with 8 segments at all three corners
and with 10 at ff_n40C_1v89: N = 27 to 29 and cal_fail low (R59 in the design review).

The waveforms of those runs show what die 1 receives. The pulse's head reaches die 2's pad, and the
far repeater turns before the tail arrives. Die 2 sees a rising edge and no falling edge, so turn2
never enables tx2, and the pad is left floating high. It was still at 1.44 to 1.81 V when the runs
ended, 3.5 to 5.6 ns after it rose (``runs/mirror_sweep_long_before_fix.txt``). The reversed
repeaters copy that level back, and die 1 receives a step that rises and never falls. Its rising
edge clocks the capture flops like a return, and the band they hold decodes as a valid N. A genuine
return always falls again, because die 2 drives its returned pulse low through tx2 until turn2
disarms.

The mirror's stop path now clears every capture flop when stop stays high for 1.9, 2.8 and 4.1 ns
(ff, tt and ss, ``make mirror-clear``, ``runs/mirror_clear.txt``). A kit resistor charges a 50 fF
MIM timer while stop is high, an nfet empties it whenever stop falls, and an inverter on the timer
drives the flops' clear through a NAND with the reset. The all-zero word decodes as N = 62 with
cal_fail, and the sequencer goes to FAIL without a retry. A genuine return is die 2's copy of the
pulse (W is 287 to 530 ps), and the reference's high phase in the period capture is 0.83 ns at 600
MHz. Single stop pulses of 0.9 and 1.1 ns and a burst at 600 MHz with 60% duty raised the clear's
timer to at most 0.40 of vdd at ff and never cleared the flops. The period capture at ff_n40C_1v89
kept its words at 800 MHz, except the one left by the select's last short stop pulse, which moved by
one tap at a band's edge, and at 600 MHz no word was cleared
(``runs/mirror_period_clear_ff_n40C_1v89.txt``).

A Schmitt trigger on the timer, tried first, made source stepping fail on the 16-segment sweep deck
at ff_n40C_1v89, so its operating point was never found (that run was not kept). The plain inverter
with twice the timer capacitance gives the same hold times.

The sweep past the channel range now ends every point of 8 to 16 segments in cal_fail at three
corners (``runs/mirror_sweep_long_*.txt``). The clear empties the word with 8 to 10 segments at
ff_n40C_1v89 and with 8 and 9 at the other two. Seven segments (814 to 1529 ps) still fit W + D,
because dir reached the far repeater 32 to 113 ps after the pulse's tail, and they calibrated with
capture errors of -35.8 to 1.5 ps. Points of 1 and 4 segments at slow and fast calibrate
(``runs/mirror_sweep_range_*.txt``), with the same errors as the earlier sweeps where those ran the
same point (-27.5 ps at ff with 1 segment, 26.0 ps at ss with 4). The mirror bench at tt_025C_1v80
gives 11.7 and 23.2 ps at the two vdd2 ends, as in the CI run of commit edd48f8, and 0.9 to 14.9 ps
over its eight mismatch samples (``runs/mirror_bench_tt_025C_1v80.txt``). The samples are new draws,
because the added devices move every later device's draw. The loop bench's calibration at
ff_n40C_1v89 gives the same N, hold and round trip as before
(``runs/mirror_calib_ff_n40C_1v89.txt``).

Where the channel is longer still, the pulse's head never reaches die 2 before the far repeater
turns. The pad then stays low, and only the part of the pulse that was in the channel comes back.
That fragment narrows in each reversed segment and died before die 1 in every such run (an empty
word with 10 to 16 segments at tt and ss, and 11 to 16 at ff), but a fragment that survived would
end like a genuine return and pass the clear. This case is open. It needs a mark that only die 2 can
put on its return, such as a return stretched by die 2 beyond any width that die 1's pulse can have,
with a lower bound on the returned width at die 1 that the period capture does not see.

Die-2 turn margin at high vdd2
------------------------------

At ss_125C_1v71 with vdd2 at 1.89 V, die 2's return reached its pad before the far repeater had
turned. dir reaches that repeater about 170 ps after it leaves pg, and the repeater's output holds
the pad low about 120 ps longer than tx2 can overcome, so the returned edge waited for the repeater:
N stayed at 13 from 154 to 295 ps of channel, the capture error fell from 126.1 to -17.8 ps over
that range, and at 105 ps the word stayed empty (``make mirror-sweep CORNER=ss_125C_1v71
MIRROR_VDD2=1.89``). The turn path runs on vdd2 and shortens by about 280 ps from 1.71 to 1.89 V,
while W + D is set on die 1. Four more FO1 stages in each of dly2 and dly2r, tried in a copy at that
corner alone, gave turn margins of 105 to 126 ps and errors of -5.3 and 34.2 ps at 154 and 295 ps
(``runs/mirror_turn_repair_ss_125C_1v71_vdd2_1.89.txt``).

The same four stages were then built into both twins and swept at three corners and both vdd2 ends
(kept on the branch wt-turn, commit d92cf82, with its records). Over 150 to 600 ps the turn margin
was 87 to 497 ps and the largest capture error 49.0 ps, and the mirror bench met its rows at typical
and fast. The fast cold decks then lost their operating point in source stepping and needed a node
shunt (rshunt of 1e12 ohm). In a clean-clone CI run of that tree the line bench's mismatch sample 8
gave a shortest phase of 39.67% against 40%, because the added devices redraw every sample after
them and the line's worst sample had only 0.05 points of margin (40.05%). The change is therefore
not on main. It waits until the line's shortest phase has margin, which the rebuilt interpolator
(R25) is to give.

CI over its budget
------------------

The whole CI run of commit b0cc803 took 73 minutes on 8 cores, and a later clean-clone run of
commit 165a8c8 took about 100 minutes (spec part 5,108 s, about 25,600 CPU seconds), against a
budget of 45 minutes and 15,000 CPU seconds for the whole CI, spec and faults. The mirror bench ran
14 decks of about 5,300 MOSFETs over 23 ns each (about 4,400 CPU s), because one deck kept the whole
capture line, its 64 flops, the channel and die 2 through a second operating point and a 12.7 ns
held transient. The watchdog bench took about 1,300 CPU s a corner, because every reference edge
took time points through the whole line unit and detector that loaded refbuf, and its points, stops
and returns had fixed lengths. The changes:

- The mirror bench runs a capture deck that stops 0.9 ns after the estimated return, then a held
  deck with the line cut four units past the furthest turn and the flops reduced to their input
  stage. Both decks place the mirror first, so that a mismatch sample draws the same values for
  their shared devices. At typical one run fell from 399 to 138 CPU s and at fast from 562 to
  243 s, with the same N, hold and capture error (``make mirror-split``, recorded in the runs
  folder).
- The watchdog bench loads refbuf with the input stages of the lattice unit and the detector, and
  each row is shown by its shortest case (see the datasheet). It fell from 1,273 to 427 CPU s at
  typical (``runs/watchdog_cut.txt``).
- The line bench, which now judges die 2 behind 600 ps of channel and moves every carry at all
  eight update phases, keeps the carry at unit 61 and the carries under mismatch as recorded make
  targets (``make line-long``, ``make line-sample-carries``).

The clean-clone CI run of commit 83e9369 took 73.8 minutes (sign-off's spec part 3,379 s, faults
976 s) and 19,945 CPU seconds for the whole sign-off, still over the budget. The loop bench took
5,912 CPU s, and its transistor runs of 9.6 GB, which keep the whole lines for the power row, let
only two corners run at once, so the third ended about 55 minutes in. Open: the whole lines are needed
only at typical, where power is judged, so the transistor runs at the slow and fast corners can take
the cut lines and run beside each other. The slow and fast runs were cut first (R47), and the
typical run later too, with the static draw of the units past the cut taken from a small deck of
its own (R67).


Channel enabled on the edge that loads the preset
-------------------------------------------------

The preset load enabled the channel driver and released the channel on the same clk8 edge, while
each select latch took the new code over the next reference cycle, so die 2 received edges from a
line whose turn points were still moving. The logic bench applied codes at once and could not see
it. A SETTLE state of two clk8 cycles now follows the preset and a calibrated BOOT, and the logic
bench's analog model gives the line one reference cycle of latch latency and fails any drive of the
channel while the line takes more than one fine step.

Lock chatter at the ends of maintain
------------------------------------

A loss of lock at an end of the maintain range kept the reversal window, so the next reversal
declared lock again: 98 rises and falls of ``locked`` at code 16 and 36 at code 495 in 1,200
controller cycles (logic bench on the earlier RTL). The reversal window and the run count are now
cleared on every loss of lock, and the search then moves one period and locks once. The model does
the same.

Codes left at the hold after a failed calibration
-------------------------------------------------

A cal_fail from the period capture (a 227 MHz reference gives a 63-tap period word) left the mirror
at the decoded hold. Every entry to FAIL now loads the reset codes. An outage while in FAIL also
cleared cal_fail and started a calibration, and now returns to FAIL. A recalibration request written
while the reference was missing was lost, and now waits until the reference returns. The preamble
retry tested the raw capture word, so one stray tap stopped it, and it now tests the filtered band.

Logic bench constants from one corner
-------------------------------------

The logic bench's constants and its placement of the lock point were typical ones, so 10 of its
checks failed with the slow corner's parameter file and 2 with the fast one's. They now follow the
parameter file, and ``make logic-bench-corners`` runs the bench with each corner's file.

Mirror capture clocked in maintain
----------------------------------

In the product, stop follows the channel's return after calibration, so the 64 capture flops and the
stop tree were clocked at 800 MHz in maintain. The loop decks tied stop low and never counted it. The
first stage of the stop tree is now a NAND with ``mode``, and the loop decks drive stop from the
channel driver's receiver.

Held-off unit loads its input less
----------------------------------

A unit whose forward enable is low does not swing its output against its input gates, so it loads
the node before it less than a running unit. Taps measured on a node that drives a held-off spare
came early: the pre-delay's last tap by 5 ps and the model bench's tap from 70.07 to 69.66 ps at
typical. The pre-delay's spare unit keeps running, and the short cells' spare takes the enable of
the unit that it stands in for. The line's own spare stays off, so tap 63 is about 5 ps early at
typical, which only a capture overrun reaches.

Supply split skipped every second tie
-------------------------------------

The loop bench gives each block its own supply source for the power table, and the map from
``vpwr`` to each block's source skipped every second of two adjacent ``vpwr`` tokens on an instance
line, which left them on the shared supply. They were gate ties, so no power figure was wrong. The
map now works token by token.

Channel driver late on falling edges
------------------------------------

The channel driver added 3.6 points of high time at typical (45 ps), 4.5 at ss_125C_1v71 and 7 at
ss_n40C_1v71. Its gate pull-ups were about half as strong as the pull-downs, so on every falling edge
the output PMOS turned off and the NMOS turned on late. They are now 10 and 14 um, and the driver adds
0.6 points at typical. The die-2 receiver's first PMOS and refbuf's first PMOS were widened to move
their thresholds to the middle of the swing. clk_die2 with no code step went from 61.5 to 56.2% high
at typical (``make bench-duty``, ``runs/duty_path.txt``, schematic), which still misses the 47 to 53%
aim, mostly through the interpolator (see above) and the cdl's input mux.

Output phases at die 2
----------------------

The line bench judged the shortest phase at line_out only. Behind 600 ps of channel and die 2's path,
with the cells of commit 165a8c8, clk_die2 was 61.0 to 62.4% high at typical, so its low phase was
about five points shorter than the line's, and the shortest phase at die 2 was 36.50% at typical
against 42.51% at line_out (``runs/line_tt_025C_1v80.txt``, schematic). The bench now judges both
nodes, and the row takes the smaller.

Channel released inside a high phase (open)
-------------------------------------------

In the preset run at typical (``make line-preset``) the code jumps from 0 to 80 with the channel held
low, and the hold is released 16 reference cycles later at each of eight update phases. A release
inside a high phase of line_out raises the channel at once, and the first high phase at clk_die2 is
then 191 ps (15.28%) at the worst of the eight phases (``runs/line_preset_tt_025C_1v80.txt``,
schematic); on the cells before the duty fix it was 253 ps (20.24%). A retiming flop on the falling edge of the driver's input was planned, with reset and
loss of reference forcing the hold at once. It is not built, because the calibration decks hold the
driver's input low, so such a flop would never load, and its state after reset must first be
defined.

Calibration pulse not driven by the controller's enable (open)
--------------------------------------------------------------

The channel driver passes ``pulse`` only while ``en`` is high, but the sequencer holds
``txdrv_en`` low in ARM and CAPTURE. The calibration decks drive ``en`` from pg's ``dir`` and so
hide it. The driver's enable during calibration must come from ``dir`` or the driver must pass the
pulse on its own, with the pulse path kept as long as the line's. Not mended yet.

Mirror bench stopped at the slow corner
---------------------------------------

In the CI run of commit 83e9369 both mirror runs at ss_125C_1v71 stopped. The split capture deck
read the capture word at the very last time point of its run, and at that corner the measure fell
outside the run by rounding ("out of interval"). With that mended, the held deck then failed its own
check at vdd2 1.71 V, because the mirror's delay still moved by 2.2 ps from its third cycle to its
fourth, where the split deck measured after two cycles. The word is now read one time step before
the end, and the held deck lets the mirror settle three cycles, as the single deck did. A
``signoff sim`` of the mirror bench at the slow corner on that code gave 26.0 and 28.4 ps, and at
typical (eight samples included) and fast the same figures as the CI run.

Jitter bench's noise CPU under-counted
--------------------------------------

The jitter bench printed 329 CPU seconds for its noise deck, which used 518 (CI run of commit
c5c0211). The figure came from ngspice's "Total analysis time", which in a control section of many
analyses covers only the last one. Each deck's CPU is now GNU time's user and system time, and a
missing or garbled time line fails the bench. The noise cases now run in four decks side by side, so
the bench takes 209 s instead of 602 s with the same figures (``runs/jitter_split_ss_125C_1v71.txt``,
schematic).

Watchdog deck left out of CI's usage table
------------------------------------------

CI's usage table takes a deck printed under the bench's own name for the bench's total, as with
``line_cpu_s`` beside ``line1_cpu_s``. The watchdog bench printed its co-simulated deck as
``watchdog_cpu_s``, so the table left out about 340 CPU s a corner and showed 26 to 49 s for the
whole bench. The deck is now printed as ``cosim``.

Line decks sharing one cut netlist
----------------------------------

Every cut deck of a line bench run included one ``short_cells.spice`` in the run folder, and each
deck rewrote it before it ran. That was safe only while the decks ran one after another. Once every
deck is written before the first starts, deck 1 (10 units) would have run on deck 2's 34-unit cells
with no error. The cut netlist is now named after its deck (``line1_cells.spice``), found before the
decks ran side by side.

Memory queue held to one run
----------------------------

The memory queue's cap on running decks took the machine's cores from ``nproc``, which obeys
``OMP_NUM_THREADS``, and sign-off sets that to 1 for every bench. Every bench therefore counted one
core, and a first clean-clone CI attempt with the cap ran one deck at a time: after 15 minutes the
model and loop benches had not finished their block measurements. The queue now counts the cores
with the OpenMP limits lifted, and a test sets ``OMP_NUM_THREADS`` to 1 around it.

Period capture never gave a preset
----------------------------------

The period capture on transistors (``make mirror-period``) holds mirror_start and mirror_stop for
three clk8 cycles while the reference runs through all 64 taps, and every reference edge clocks the
flops, so the word holds one band a high phase: four at typical and fast, five at slow. The logic
decoded it with the round trip's decoder, which accepts exactly one band, so cal_fail rose on every
word and the sequencer never loaded the coarse preset. The logic bench never showed it, because its
analog model fed one clean band from tap 0.

The period now has a decoder of its own (``perdec``). It takes the leading edge at the last tap of
each run that ends below tap 63 and gives the period in quarter taps from the span of the first and
last edges, rounded half up, because a period rounded to whole taps put the preset 14 codes off at
slow and a whole period low at fast. It divides two quotient bits a clk8 cycle. A version that found
the edges of the whole word at once added 864 cells to the logic's 3,135 (Yosys, before mapping),
so the decoder reads eight taps a cycle instead, which adds 524 cells and 13 controller cycles to
the start. The logic bench feeds the word that a running reference leaves, and the period bench
decodes the transistor word with the logic's own decoder: 72, 54 and 94 quarter taps at typical,
slow and fast, for presets 3, 6 and 4 codes above the loop bench's lock codes
(``runs/mirror_period_bench_*.txt``).

Two points stay open. A word of random bits can still decode into a legal period, because the
decoder checks only that two edges exist and that the period is at least four taps. The selects
still change on clk8 while the reference is high, which leaves a last stop pulse of 204 ps at fast
and moved one trailing tap between the last two words there. A trailing tap does not move a leading
edge, so the decode is the same.

Model capture short by two to three taps
----------------------------------------

The model's N left out the capture's start and stop paths and the flops' setup, so it read 27, 27
and 33 at typical, slow and fast against the transistors' 29, 29 and 35. The model now adds a capture
offset in taps, measured at the corner from the loop's calibration deck (``runs/model_capture_*.txt``).
The deck reuse first refused that deck, because it wrote its waveforms to an absolute path in its own
folder; it now writes them by file name.

Operating points at the fast corner
-----------------------------------

At ff_n40C_1v89 the model bench's line and channel decks spent about 2,700 and 2,100 Newton
iterations in gmin stepping, and 73 of 75 operating points of a noise deck failed plain Newton. Below
0 C these decks now go straight to source stepping, as the calibration deck already did, with every
parameter unchanged to three decimals and the same noise spectra.

Line jitter from a deck of its own path
---------------------------------------

A first deck for the line jitter at the detector modelled the whole path from clk_ref to fb with its
own cdl, mirror and fbbuf. It took 867 CPU s at typical, because the mirror nearly doubled the
circuit. The line jitter is now taken from the jitter bench's rising-edge stages of refbuf and the
cdl, which stand for fbbuf and the mirror, and a whole-path run at typical gave the same 0.932 ps
(``runs/line_jitter_corners.txt``).

A test that left the process environment changed
------------------------------------------------

The test of the calibration deck's reuse key set SIGNOFF_PROCESS and restored the environment by
unsetting the whole env array and setting it again. In Tcl that unlinks the array from the process
environment, so SIGNOFF_PROCESS stayed set for the tests that ran later, and the lean mirror deck's
test then built the short capture instead of the whole line and failed. The test now restores each
name that it set.

Jitter bench without its deck runner
------------------------------------

A change that moved the reuse store's fill command into reuse.tcl also deleted the jitter bench's
own start and finish procedures, on the belief that every deck of the bench now went through the
store. The noise decks at the bias points outside the line jitter still used them, so the bench
stopped with ``invalid command name "start"`` at ss_125C_1v71 and the landing CI of commit 296f768
failed its jitter row. The Tcl tests and the model bench at typical, which were run on that change,
never reach that code. The procedures are back, and ``scripts_calls_test.tcl`` now loads every
bench script and fails when a procedure calls a command that no longer exists.

Capture offset that held only at the loop's channel
----------------------------------------------------

The model's capture offset was measured in the loop's calibration deck at the loop's channel, and
the model bench then compared the model's N at that channel with the same deck's N, so the row could
only fail when the model's round trip and the deck's differed by half a tap. Taken from a shorter
channel instead, the offset was 1.12 taps at one segment, 1.40 at three and 2.54 at four at typical,
and the model gave N = 28 against the transistors' 29.

The cause is in the capture line. Every tap is the output of its unit's minimum tap inverter
(0.42/0.15 on both rails), loaded by the capture flop's input and two select latch clocks. An even
tap rises through that inverter's PMOS, which is far weaker than its NMOS, while an odd tap falls
through its NMOS, so the even tap lags by nearly a whole tap and the taps cross in pairs. In the
calibration at four segments and typical, tap 28 crosses 3484.7 ps after the pulse, tap 29 at
3487.1 ps and tap 30 at 3620.8 ps, so the leading edge moves two taps at a time. Timed in the
calibration decks at one segment and at the loop's channel, the lag of the even taps is 65 to 67 ps
at typical, 74 to 76 at slow and 52 to 54 at fast, against taps of 69.0 to 69.1, 92.2 to 92.3 and
53.9 ps (``runs/capture_probe_*.txt``, schematic, hand header). A single offset in taps, read from
one word, can then be wrong by up to two taps, which the recorded offsets show.

The model now times the capture: the start from pg's pulse through predly into the line, the tap,
the even taps' lag and the stop tree from txdrv's receiver to the flops' clock, all taken from the
tap and clock crossings of the calibration's short capture in the model bench's ``channel`` deck,
which runs one segment out and back (model's description, "Phase-domain model", Equations). No
capture word and nothing from the compared calibration enters the model.

With the capture timed, the model's round trip at the loop's channel was still 44 ps longer than
the calibration's at typical (3176.6 against 3132.0 ps), and all of it was die 2's turn (1607.4 ps
in the ``channel`` deck against 1564.4 in the calibration). The deck capped its time step at 25 ps,
against the calibration's 12.5 ps, and the trapezoidal steps made dly2's and dly2r's 18-stage
inverter chains 17 and 25 ps slower. At 12.5 ps the same deck gave 1564.6 ps. The ``channel`` deck
now takes the calibration's cap, which costs it about a third more CPU, and it returns the pulse
through the same segment reversed by dir, as the calibration does. The model's round trip at the
loop's channel is then within 2 ps of the transistors' at every corner, and its N and hold equal
theirs: 29 and 59 at typical and slow, 35 and 71 at fast (``runs/model_capture_timed_*.txt``).

The capture flops' setup is left out, so the model places a boundary between two leading edges at a
tap's crossing. In the calibration at one segment and typical a rising tap 11.9 ps ahead of the
clock was taken and a falling tap 8.2 ps ahead was not, so the model is a tap off wherever the clock
lands within about 12 ps of a crossing. The ``channel`` deck's own capture at typical is such a
case: its clock lands 9.1 ps after odd tap 15 crosses, the transistors give 14 and the model 15,
which the model tests keep as a listed miss. At the loop's channel the transistor clock lies 56.5
and 77.2 ps from the nearest crossings at typical, 101.6 and 63.0 at slow, and 68.0 and 37.7 at
fast, and the model's within 3.4 ps of each.

Note that the same pairing sets the capture's resolution to two taps (138 ps of round trip at
typical, 184 at slow), so the mirror's hold can be a whole tap from half the round trip, against
the quarter tap of capture rounding in the static error budget. The tap inverter is not changed
here.

A first version of the offset took it at one segment. Under the predly_units fault, whose predly
takes 36 taps, that round trip returned no band, so the bench would have stopped at the offset
instead of failing the model's row (``runs/fault_predly_units_offset_tt_025C_1v80.txt``). The
timed capture needs no band in the ``channel`` deck, because it reads the tap crossings, and fits
the taps that cross before the run ends. The fault's ``channel`` deck at slow ran with no band and
a start of 3637 ps, and the model on it missed 399 of 966 grid points
(``runs/fault_predly_units_timed_ss_125C_1v71.txt``).

Settling run that locked late
-----------------------------

In the clean-clone CI run of commit 02fa713 the loop bench's settling run at typical reached lock
at 354 reference cycles and at fast at 362, past the start of the 48-cycle judging window at 352,
so loop_lock failed at both corners. Two reruns of the typical deck with the CI run's ngspice
settings gave waveforms identical byte for byte with the CI run's
(``runs/settle_repeat_tt_025C_1v80.txt``), so the run repeats. At typical fb lay within a fraction
of a picosecond of ref at code 84, and the detector's decisions there went either way. The dither
spanned three codes and reversed at every other decision, and the search, which declares lock at 8
reversals within 16 decisions, took 16 decisions to declare it. The run's 400 cycles had been set
for a two-code dither. With xtrtol 7 in place of the trtol 1 that XSPICE sets, the same deck
dithered over two codes and locked at 258 cycles in 126 CPU s against 177. The run now covers the
three-code case with a spare decision (552 cycles) and sets xtrtol 7 (R66).


Settling comparison that could not fail
---------------------------------------

``settling_error_pct`` compared the model's phase step with the loop bench's settling run, whose
line, interpolator and mirror are behavioural and whose search core is the one that the model
copies, and the model started from the error in codes that the run itself produced. It could not
fail: the model still gave 264 reference cycles at typical with every line step doubled (R30).

A settle of the loop on transistors with the controller co-simulated (``make loop-settle``) now
gives the comparison that the row asks for, with the model's prediction made from its own
parameters and one count for both sides (see the datasheet, Model against the loop). Two causes
set its cost. The deck is cut to the parts that set fb (2,042 MOSFETs at typical against 4,431 in
the probe deck), and ngspice had lowered trtol from 7 to 1 for the whole deck because it holds
XSPICE devices, which took 1.6 times the CPU of trtol 7 over the first six cycles. The deck now
sets ``xtrtol`` as the watchdog bench does. A time step of a fiftieth of a period was tried and not
kept, because it moved fb by 21 ps.

The model was furthest off at fast, though within the limit. It held the mirror at a straight quarter tap a code, taken from
its walk over units 1 to 3, while the hold at fast (code 71) ends on an even unit and just short of
its short eighth fine step. The mirror then read 6.4 ps later than on transistors, the model's lock
point sat 0.56 codes below the transistors' 137.33, and the settling read 72.7 reference cycles
against 87.9 (17.3%). The model now holds the mirror on the line's own map of codes to delay,
scaled to the mirror's walk, the same equation at every corner. It gives 5.0, 7.5 and 5.1% at
typical, slow and fast (``runs/loop_settle_model.txt``, model, against the transistor runs in
``runs/loop_settle_<corner>.txt``, schematic). The loop bench now runs the settle from its own
calibration and probes where ``make loop-settle`` asks for it, which saves the calibration, probe
and block decks of a bench of its own. Open: the settling deck still takes 699 to 1,028 CPU s a
corner (1.7 to 2.0 GB), about 2,500 s at three corners, which the CI budget cannot carry yet, so
the row still compares the model with the behavioural settling run. About 110 reference cycles of
the 136 that the deck runs are needed to show a step of two fine steps and the turn back, because
the controller decides once in 24 reference cycles.

Lock point on a code
--------------------

The settling comparison finds the lock point where the mean phases of two neighbouring codes after
lock straddle the detector's offset. With the select keeper the typical probe moved by 0.4 ps, and
the settling run's mean at code 84 came out at +0.19 ps against an offset of -0.047 ps, while
code 83 was never visited, so no pair straddled it and the loop bench stopped
(``signoff sim`` of the loop bench at tt_025C_1v80 on commit bb565ed, schematic). The phases at a
held code move by about a picosecond from cycle to cycle with the divider's load, so a lock point
that close to a code can leave the mean on either side. Where no pair straddles the offset, the one
code whose own phases span it now gives the point, on the line through its neighbour's mean, as long
as those phases agree within half the step to the neighbour. On the same trace this gives 83.99,
where the run before the keeper gave 84.01.

Model's phase step from one seed
--------------------------------

The clean-clone CI run of commit a785c73 failed model_agreement at ff_n40C_1v89 with 21.6%. The
keeper had moved the line's coarse steps by about 0.5 ps and its insertion by 1.3 ps, so the
settling run's lock point came to sit on code 137 (136.997) where it had sat near 137.1, and the
initial error was -3.00 codes. The settling run still took 296 reference cycles. The model took 360,
but it draws the detector's noise from a seed, and with the lock point on a code each decision there
is left to that draw: seeds 1 to 8 gave 264 to 408 cycles at the errors of typical and fast, and 264
each at slow (``model step`` on that run's parameters). One draw is no prediction of a count that spread, so the
bench now runs the model's step with seeds 1 to 8 and compares the settling run with their mean. On
that CI run's settling traces and parameters the comparison gives 11.5, 2.9 and 6.4% at typical,
slow and fast, where seed 1 alone gave 16.7, 2.9 and 21.6%. The bench prints the smallest and
largest count beside the mean.
