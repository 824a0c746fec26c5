Design failures
===============

Each entry is a failure met while the first loop was built, with its cause and the fix that is in
the design now. Figures name the run that showed them. All runs were on schematics.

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

Capture flop late on odd taps (open)
------------------------------------

A falling D input needs about 80 ps more setup than a rising one in capff, and the mirror's tap
spacing alternates, so in a hand run of the mirror at typical the capture word's leading edge came
out one tap early. Wider first-stage pfets are the candidate fix and have not been measured. The loop
bench's hold offset of -1 was set at typical with this flop in place.
