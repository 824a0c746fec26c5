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
pairs edges by count, and has not run at the slow corner in that form.

Codes lost across a die-1 reset
-------------------------------

The sequencer resumes at the fine search from the held codes after a die-1 reset, so the state that
says a calibration and preset completed must outlive ``rst_b``. Those flops then had no reset at
all, and the Icarus reset test of the whole logic found them unknown after power-up. The logic now
has a power-on reset input ``por_b`` that clears the kept state, and ``rst_b`` alone resumes the
search. The first calibration after power-on skips the preamble, because die 2 arms on its own
reset, and a die 2 released late is reached by the preamble of the retry after no return.

Lock flag high through an outage
--------------------------------

clk8 stops with the reference, so the controller could not enter its freeze state, and ``locked``
stayed high for the whole outage in the logic bench. ``locked`` and the held bit of the status
register are now gated by ``ref_lost`` without a flop. The controller enters its freeze state when
clk8 returns, or at once when the reference is slowed rather than stopped. With a reference slowed to
40 MHz, one fine step can still land in the two clk8 cycles that ``ref_lost`` takes to reach the
controller's clock domain, after the channel is already held low. The logic bench allows exactly
that one step.

Detector output sampled on clk8 (open)
--------------------------------------

The controller samples ``early`` directly on clk8, as the first loop's filter did. The detector
settles at about the time that div8 delivers clk8 (200 ps after the reference edge at typical, 153 ps
at the fast corner), so the flow must constrain ``early`` against clk8, or a retiming stage is
needed. Neither is built yet.

Power over the limit with the logic counted (open)
--------------------------------------------------

The transistor loop draws 15.37 mW at typical for die 1 and die 2 (clean-clone CI run of commit
5988134). The logic synthesised onto the kit's standard cells has 285 flops, mostly the turn and
weight registers of the cdl and the mirror, and OpenSTA estimates 1.59 mW for it at clk8 = 100 MHz
with a toggle rate of 0.05 and no clock tree or wires (``make logic-power``, recorded in the runs
folder). The sum is about 17 mW against the 16 mW limit. The table by block now comes from the loop
bench, and the cuts are not made yet: clock gating of the mirror's registers, which do not change
after calibration, and a forward enable in the lines are the candidates.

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

Interpolator duty at slow and cold
----------------------------------

At ss_n40C_1v71 (``make crossings``) the interpolator's output is high for 63.6% of the period at
even codes and 67.7% at odd codes, so its low phase falls to 32 to 36%, under the 40% that the
shortest-phase row asks. Its input is at 49.1%, but the mix node rises in 366 ps and falls in
174 ps: the two-PMOS pull-up was balanced against the long starved pull-down at typical and at slow
and hot, and at cold it loses. The fast and hot crossing reads 48.5%. Open: the pull-up must be
stronger, or the pull-down's ratio to it must track temperature, and the three corners and the
crossings must then be run again.

Capture setup skew at slow and cold
-----------------------------------

At ss_n40C_1v71 capff needs 68.5 ps of setup for a rising D and 148.3 ps for a falling D, where the
three corners give 2 to 7 ps of difference since R17. The skew of 0.9 tap makes the leading edge
come a tap early on odd taps, which adds about 45 ps to the held mirror. In scratch variants a
low-threshold first NMOS cut the skew to 65 ps and a wider PMOS stack to 55 ps at the cost of the
rising setup, so each accounts for part of it. Open: a first stage with equal setup for both
polarities by construction, such as a sense-amplifier capture.

Mirror read one period late in the one-deck bench
-------------------------------------------------

The mirror bench now holds the capture and the held mirror in one deck, so that a mismatch sample
is one chip. In its first run at typical the held mirror's first clock edge gave no output edge,
so pairing edges by count read the mirror one period late and printed a capture error of 1256 ps.
The held clock now leaves out one pulse as a marker, and the bench pairs each output edge with its
own input around that gap.

False capture from a channel longer than W + D
----------------------------------------------

At ff_n40C_1v89 a channel of 16 segments (``make mirror-sweep``) ended with a clean band at N = 32
and cal_fail low, where the calibration must fail. dir flips while the pulse is still in the
channel, and the repeaters send the pulse back, so die 1 sees it as a return. With 12 segments
cal_fail rose, but the round trip read 2515.6 ps, shorter than with 6 segments. The channels of the
specification, up to 600 ps, lie well inside W + D at every corner. Open: the repeaters must turn
only on an idle line, or die 2 must mark its return, or die 1 must refuse a return earlier than
about 2(W + D).

Die-2 turn margin at high vdd2
------------------------------

With vdd2 at 1.89 V die 2 turns sooner than W + D at the slow corner (by 214 ps) and at typical (by
35 ps), in the mirror bench's supply-split runs. With four segments the pulse's tail still passes
the far repeater 670 ps before dir at the slow corner, and the capture error stays at -12.6 ps, but
a shorter channel has not been run there. Open: a longer die-2 turn, or a shorter W + D at the slow
corner.

CI over the hour with the mirror bench
--------------------------------------

The whole CI run of commit b0cc803 took 73 minutes on 8 cores, against 63 for commit 8f243a9,
although the line bench's CPU time fell by about 60% and the loop's probes and calibration shrank
to 3.6 GB. The mirror bench joined sign-off with 14 runs of 4.2 GB and 220 to 500 s each. Its runs
took the memory queue early, and the line bench's three whole-line nominal runs started last and
finished about 70 minutes in, so the spec part took 3,589 s and the faults another 718 s. Open: the
line's nominal runs must start first, or the mirror's runs must get leaner, and the loop's 9.6 GB
transistor runs still let only two corners run at once.
