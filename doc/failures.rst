Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from the
schematic at tt_027C_1v80 unless a corner is named.

Follower gain of 1.035 and a 17 mV offset
-----------------------------------------

The first FDCCII cut had X gains of 1.033 to 1.037 and an offset of -17 mV.
The unit tails of the input pairs (nfet_01v8 W=20 L=2 at about 0.35 V) have an
output conductance of about 1.1 uS against the 34 uS of a degenerated pair, so
each tail current followed the common mode of its own pair. With ideal tails
in place of the units the gain was 0.996 and the offset +4 mV, which confirmed
the cause. Cascoded tails have no headroom at ss_n40C_1v62.

Fix: each node A carries two extra lvt followers, one on the Y input and one on
the X feedback of its pairs, each on its own unit tail, whose currents load the
node through a PMOS mirror in place of two fixed load units. The tail errors
now cancel at node A for every input level. The gains are 0.999 and the offset
+1.6 mV, at 40 uA more for each cell.

Z current gain 1.018 at 1 MHz
-----------------------------

The Z outputs copied the X current with an error of 1.8 % at 1 MHz (design
review R3 asks for 1 %). The X and Z output resistance was about 2.2 MOhm
against the 4 MOhm budget. The cascodes were nfet and pfet W=10 L=0.5 units, and
the output devices sat at 0.15 V (NMOS) and 0.25 V (PMOS) drain-source voltage,
close to triode.

Fix: the cascode units are now W=20 L=1 (same W/L, so the same gate voltage,
twice the output resistance), and the cascode gate generators in `bias` use
longer resistors so that the output devices see about 0.3 V. The error is 0.7 %
at every corner.

Band-pass peak 0.72 dB low
--------------------------

With every FDCCII figure inside its budget, the band-pass peak was still
-0.72 dB (the specification's bp_peak_gain allows 0.6 dB). A probe of the loop
at 1 MHz showed both integrators (BP/HP and LP/BP) with 4.1 degrees of phase
lead. The Z copies carry the current into their X node's own capacitance
(compensation capacitor Cc 1.5 degrees, junctions 0.5 degrees, gates and the Z
output conductance the rest), so each integrator sees R in parallel with about
0.3 pF. The leads add to the damping of the loop.

Fix: a MIM capacitor XCN (13 um square) from B.X- (which carries -HP) into node
BP feeds back the opposite current, and C1 is made smaller by the same amount
so that both nodes keep equal totals. One capacitor cancels the sum of both
leads, which sets Q to first order. With the nodes padded to 4.19 pF for an f0
of 950 kHz at code 7.5 (design review R11), the peak at code 8 is -0.03 dB at
tt_027C_1v80, -0.11 dB at ss_n40C_1v62 and -0.03 dB at ff_085C_1v98 (ac bench,
runs build/me_ac, build/me_ac_ss_n40C_1v62 and build/me_ac_ff_085C_1v98).

Active supply current of 1026 uA
--------------------------------

The first whole filter drew 1026 uA at tt_027C_1v80 (supply bench), over the
specification's 1000 uA. Each cell took about 329 uA and the bias 40 uA. The
level-shift resistors of 195 squares needed about 10 uA in each of the three
level-shift paths of a cell to give the 0.66 V shift at tt.

Fix: the level-shift resistors are 390 squares, so the replica loop sets about
5 uA for the same shift, and the bypass capacitor still ties the gates together
at 1 MHz. The supply bench now gives 966.6 uA at tt_027C_1v80 (run
build/me_supply).

Wake-up of 4.44 us at ss_n40C_1v62
----------------------------------

The first whole filter woke in 2.42 us at tt_027C_1v80 but in 4.44 us at
ss_n40C_1v62 (wake bench), over the specification's 3 us, and ready rose
1.93 us before the outputs had settled. A probe of one cell showed the cause:
leaving power-down, the gate N of the replica loop must fall from VDD by up to
1.1 V through the replica's Miller capacitor, slewed by a current of a few
microamps, which takes about 3 us at ss.

Attempts, each run with the wake bench at ss_n40C_1v62:

1. A kicker that pulled N down while the mirror M of the replica carried no
   current. It relaxed into an oscillation with the replica loop, because the
   kicker turned on again each time the loop pulled the current back.
2. A kicker that sensed a copy of the Ils source, without a latch. The same
   loop made a limit cycle of lower amplitude.
3. The kicker of attempt 2, latched off after its first kick and armed by PDB
   alone. It fired before the cascode bias had settled, so N was pulled past
   its final value and the outputs settled at about 3.5 us.
4. The latched kicker of attempt 3, with a series device XSTE gated by the
   cascode bias NC, the last bias line to settle. Kept: it fires once, after
   NC is up, and stops as soon as a copy of Ils carries about 0.6 uA.

Fix: attempt 4, with the wake-up boost of the bias block. The wake bench gives
t_wake_us of 1.99 us at tt_027C_1v80, 2.78 us at ss_n40C_1v62 and 1.50 us at
ff_085C_1v98 (signoff sim of the wake bench at each corner, schematic, at
that revision).

Ready before the outputs settled at ss_n40C_1v62
------------------------------------------------

With the start-up fix above, the outputs settled 2.78 us after enable at
ss_n40C_1v62, but ready still rose at 80 cycles (2.51 us), so
ready_after_settle read -270 ns. The ready count had been set from the wake
bench at tt before the slow corner was run.

Fix: the sequencer's READY count is 94 cycles (2.94 us, within the 96 cycles
of ready_cycles), set from the wake bench at ss_n40C_1v62, the slowest corner.

X-follower phase margin of 24 to 44 degrees into 1 pF
------------------------------------------------------

The stab bench gave x_pm_deg of 33.4 degrees at tt_027C_1v80, 44.1 at
ss_n40C_1v62 and 23.7 at ff_085C_1v98, against the 60 degrees of the
specification's x_loop_pm. The worst loops are the X- stages of cells A and C,
which drive the 1 pF loads on VBP and VLP; every X+ stage keeps 56 degrees or
more. The load puts a second pole near the unity-gain frequency of about
37 MHz.

Attempts:

1. A larger compensation capacitor Cc (11 um square) in a one-cell run with
   1 pF on X-: 83.7 degrees at 22.7 MHz (tt_027C_1v80) and 72.8 degrees at
   28.5 MHz (ff_085C_1v98). The margin is met, but the unity-gain frequency
   falls under the 40 MHz that design review R9 needs for the band-pass peak,
   so it was not kept.
2. An isolation resistor of about 4 kOhm (res_high_po, 12 squares) between
   the X- outputs of cells A and C and the pins VBP and VLP, with R3 moved to
   the inner side. At ff_085C_1v98 the X- loops of A and C rose to 56.6 and
   54.5 degrees, and the worst loop was then B's X- at 47.5 degrees (stab
   bench, schematic).
3. The isolation resistors of attempt 2 with Cc of 8.5 um square (was 7 um):
   x_pm_deg of 64.1 degrees at ff_085C_1v98, worst unity-gain frequency
   28.8 MHz. Kept. The unity-gain frequency is under the 40 MHz that design
   review R9 gave for the band-pass peak; the bp_peak_gain row judges the
   peak itself.

X-stage quiescent-current mismatch of 45.7 %
--------------------------------------------

The iq bench over 30 fixed-seed mismatch samples at tt_027C_1v80 gave a worst
X-stage quiescent-current deviation of 45.7 %, against the 25 % of the
specification's x_iq_mismatch. The level-shift sinks (nfet_01v8 W=10 L=1 at
about 5 uA, gm/I near 18 per volt) are small in area: a sink mismatch of
delta-I moves the shift by delta-I/I times the shift of about 0.63 V, and the
output devices turn that into a quiescent-current error about 15 times larger
per volt.

Attempts, each run with the iq bench at tt_027C_1v80 over 10 samples:

1. Sinks of W=4 L=8 (lower gm/I, larger area). The added gate capacitance on
   the mirror node M slowed the replica loop: in every sample the outputs and
   the stage currents were still moving over the last 2 us of the bench, so
   the bench gave no figure. Not kept.
2. Source degeneration of 20 kOhm (res_high_po, 60 squares, about 0.1 V) on
   each sink and on the mirror diode: worst deviation 10.9 % at tt_027C_1v80.
   The wake bench at ss_n40C_1v62 then gave 3.00 us, and ready rose 51 ns
   before the outputs had settled. Not kept.
3. Degeneration of 10 kOhm (30 squares, about 50 mV): worst deviation 16.9 %
   at tt_027C_1v80, 14.0 % at ss_n40C_1v62 and 18.2 % at ff_085C_1v98 over 10
   samples each, with the wake bench at ss_n40C_1v62 at 2.88 us. Kept; the
   full sign-off run over 30 samples at tt_027C_1v80 gave 23.1 %.

Replica loop latched in the DC operating point
----------------------------------------------

In the full sign-off run, the trim bench at ss_n40C_1v62, -40 C and 1.98 V
stopped with no phase crossing in the band-pass response, and the stab bench
with the sinks degenerated gave loop gains below 1 in every loop. The
operating point had the replica loop in a second DC state: N near VSS, so the
Ils sources are far above the sink's reach, IREP near VDD and the replica
output off, which holds N low. The start-up benches never reach that state,
because the kick stops once a copy of Ils carries 0.6 uA, but a supply glitch
could, and every bench that starts from an operating point can land in it.
Nodesets on N, M, BR and IREP did not move the solver out of it.

Fix: a weak long nfet XAL from VDD to N with its gate on IREP. Only in the
latched state is IREP more than a threshold above N, and XAL then pulls N up;
at tt_027C_1v80 its Vgs in normal operation is 0.5 V. With it the stab bench converged
at every corner and the trim bench gave f0 at every point of its sweep at
ss_n40C_1v62.

Low-pass THD of -41.8 dBc at ss_n40C_1v62
-----------------------------------------

The first full sign-off run gave lp_thd of -54.6 dBc at tt_027C_1v80 but
-41.8 dBc at ss_n40C_1v62, against the specification's -46 dBc. The second
harmonic dominated, and it was already on the internal node LP, so it came
from the loop and not from the output follower. A DC sweep of one cell at
ss_n40C_1v62 with Y1 = Y2 swept from 0.66 V to 0.96 V (the use of cell B)
moved the X+ offset by 1.3 mV, most of it below VCM. The unit tails there
sit about 40 mV above Vdsat, where their current moves steeply with Vds. The
tail-error followers XQPY and XQNY should cancel that, but their drains sat
on the mirror diodes QP and QN (standard-threshold pfet), about 0.4 V below
node A, so through drain-induced barrier lowering their tails saw a different
Vds from the tails of M1A and M1B, and 32 nA was left over.

Fix: the mirror diodes and outputs XQDP1/2, XLBP, XLCP and their A- twins are
pfet_01v8_lvt of the same size, which puts QP and QN near the level of node
A. The same sweep moved the offset by 0.04 mV, and the thd bench gave
-50.6 dBc at ss_n40C_1v62 (signoff sim, schematic).

Replica-loop phase margin of 46.8 degrees at ff_085C_1v98
---------------------------------------------------------

The stab bench gave rep_pm_deg of 62.1 degrees at tt_027C_1v80, 77.4 at
ss_n40C_1v62 and 46.8 at ff_085C_1v98, against the 60 degrees of the
specification's bias_loop_pm. The loop crosses at 10 MHz at ff_085C_1v98,
where its second pole, at the gate BR of the replica Mn, is close.

Attempts, each judged by the stab bench at ff_085C_1v98 and the wake bench at
ss_n40C_1v62 (the Miller capacitor XCMR sets how fast N settles after the
kick):

1. A nulling resistor of 8 kOhm in series with XCMR (32 um square): 83.6
   degrees, but with the 20 kOhm sink degeneration of that time the wake-up
   took 3.17 us. Not kept.
2. A nulling resistor of 4 kOhm: 71.2 degrees and 2.88 us; with the 10 kOhm
   sink degeneration, 67.6 degrees and 2.98 us, and ready rose 29 ns before
   the outputs had settled. Not kept.
3. XCMR of 22 um square with the 8 kOhm nulling resistor: 66.7 degrees, and
   a wake-up of 2.20 us, because N now settles sooner. Kept.

Response error of 0.91 dB at tt_027C_1v80 after the larger Cc
-------------------------------------------------------------

With Cc at 8.5 um square, f0 fell by about 1.9 % (code 6 gave 980 kHz against
999 kHz before), so ss_n40C_1v62 was pinned at code 0 with 971 kHz, 1 kHz
inside f0_trimmed. C1 and C2 were cut by 0.43 um a side to restore the
centre, and the ac bench at tt_027C_1v80 then gave response_typ of 0.91 dB
(limit 1 dB), worst near 1.9 MHz on the low-pass. The f0 offset of the
earlier revision had hidden a shape error: the lead-cancelling capacitor XCN,
set for the smaller Cc, now over-cancelled.

Fix: XCN of 11 um square (was 13 um), with C1 made larger by the same
capacitance. The ac bench gave 0.63 dB of response error and a band-pass peak
of -0.28 dB at tt_027C_1v80, -0.31 dB at ss_n40C_1v62 and -0.29 dB at
ff_085C_1v98 (signoff sim, schematic). XCN of 10 um gave 0.56 dB with a peak
of -0.37 dB at tt_027C_1v80, and 12, 14 and 15 um gave 0.76, 1.08 and 1.26 dB.

Band-pass peak falling with the trim code
-----------------------------------------

The ac bench judged the peak at code 8 only, but the trim search ends at code
15 at ff_085C_1v98, where the peak was -0.69 dB against the limit of -0.6 dB.
At tt_027C_1v80 it fell from +0.05 dB at code 0 to -0.66 dB at code 15. Every
off tap switch between the X node and the selected tap hangs its overlap and
junction capacitance on the resistor, and their number grows with the code.
The switches were NMOS 180/0.35 and PMOS 40/0.35 at each tap.

Fix: NMOS 15/0.35 and PMOS 4/0.35 switches, and a fixed part of 23.5 units to
keep f0 at code 8. The peak spans +0.05 dB to -0.36 dB over the codes at
tt_027C_1v80 (schematic). An ideal resistor in place of the whole string still
leaves 0.36 dB of spread, so the rest comes from outside the string and was
not traced.

Boost drawing up to 9.8 mA
--------------------------

During the boost slot the supply averaged 4.35 mA (peak 6.26 mA) at
tt_027C_1v80 and 7.66 mA (peak 9.76 mA) at ff_085C_1v98. The boost source
pushed 20 uA to 100 uA into NB, and every mirror followed NB.

Fix: during BST a 22 kOhm resistor charges NB, a bank of seven NMOS units joins
the reference diode so that NB settles just under its final value, and
seven-unit copies of the PB, NC and PC branches charge those lines at the same
time. The mean supply from enable to ready is 971 uA at tt_027C_1v80 and the
peak 2.0 mA (2.7 mA at ff_085C_1v98), which is the FDCCII's own start-up. Two
intermediate cuts failed: a transmission gate at about 1.0 V had no drive at
ss_n40C_1v62 (NC overshot to 1.17 V against 1.02 V), and PMOS copies on PB
feeding NB made the lines crawl (2.59 us wake-up at ss_n40C_1v62).

Offset store: sense amplifier starved
-------------------------------------

The first offset store drove its correction the wrong way. Its PMOS mirror
(pfet_01v8 4/8) needed about 1.3 V of gate drive at 4 uA, which put the
diode's drain under the source of the input pair, so the pair was cut off and
the output fell to its low rail whatever the node current.

Fix: an lvt mirror that keeps its drain above the tail at ss_n40C_1v62, and a
tail of 1 uA.

Offset store: preset overridden, then stored during the bias transient
----------------------------------------------------------------------

The preset of VH during the boost slot lost against the sense amplifier's
output, and after the boost the loop followed the bias lines as they relaxed,
so the stored correction missed the settled Z error. The nodes were off by
-248 mV and +594 mV with no mismatch at all.

Fix: the sense amplifier is off during BST (a second tail switch on the local
BST complement), the sense resistor is shorted during BST so the nodes reach
VCM quickly, and the release moves from cycle 26 to cycle 60, so the loop has
1.3 us after the boost. With the release at cycle 48 the store at
ss_n40C_1v62 was still 0.87 uA off at release and VBP sat 44 mV from VCM;
at cycle 60 it is 0.15 uA and 16 mV.

Offset store: ringing and finite gain
-------------------------------------

With 0.8 pF of store capacitance and no zero the loop rang with a period of
about 0.8 us, and with a short-channel sense pair the finite gain left about
2.5 % of the correction uncancelled (0.13 uA at 5 uA). A 1.6 pF store with
60 kOhm in series was overdamped and too slow.

Fix: pair 10/4 and mirror 4/8 for gain, a 15 kOhm sink degeneration (about
45 uS), and 0.8 pF in series with 60 kOhm. A 2 uA step of the error current on
each node now settles in about 0.8 us with a small overshoot (tt_027C_1v80,
schematic, second precharge pulse of a scratch deck).

Offset store: peak lost to the correction sink
----------------------------------------------

With a plain degenerated NMOS as the correction sink, the ac bench gave a
band-pass peak of -0.42 dB against -0.28 dB before and a low-pass DC gain of
-0.08 dB at tt_027C_1v80. The sink's output resistance of a few MOhm made
both integrators lossy.

Fix: an NMOS cascode unit on NC over the sink. The peak is back at -0.28 dB
and the DC gain at -0.005 dB.

Offset store: droop at ff_085C_1v98
-----------------------------------

At ff_085C_1v98 the held gate VH fell by 0.28 mV/us and the iq bench stopped
on outputs still moving. The preset switch (nfet 1/0.15) leaked 0.2 nA,
because the preset line floated to -0.14 V once BST fell, which gave the
switch 0.14 V of gate drive.

Fix: the preset line is held at VSS outside the boost slot, and the preset
switch is 0.42/1. The iq bench sees no drift over its last 2 us at
ff_085C_1v98.

Offset store with no DC solution
--------------------------------

With PR low, VH hangs on a capacitor behind open switches, so the operating
point of the ac and noise benches set it by leakage (0.77 V at tt_027C_1v80,
2.2 uA of correction on each node). The ac bench then gave a peak of -0.47 dB
and LP 180 mV off VCM.

Fix, in the benches: the ac and noise decks take the operating point once with
PRE high (the store loops closed), copy each VH into a source of
benches/store_hold.sp and close it, then run with PRE low. The supply bench now
wakes the filter with the boost and precharge slots as the sequencer does.

LP THD of -38.5 dBc at ss_n40C_1v62
-----------------------------------

With the offset store in place, the thd bench gave -38.5 dBc at
ss_n40C_1v62 on the extracted FDCCII (-41.7 dBc on its schematic), against
the specification's -46 dBc. Before the store the same corner gave -50.7 dBc,
but only because the Z-copy errors then left VLP 28.6 mV above VCM. A current
of 0.7 uA injected into node LP after the release, which moves VLP by about
+28 mV, gave -47.3 dBc, and -0.7 uA gave -34.4 dBc (schematic, scratch deck),
so the distortion comes from the low side of the swing. At the lowest LP
(0.707 V against VCM of 0.81 V) the unit tails of the pairs that follow LP
(XT1A, XT1B, XTQPY, XTQNY in cell B, XT3B, XT3X, XTQNX in cell C) come within
47 mV to 53 mV of their saturation voltage, so their current follows the input
level and the tail-error cancellation no longer holds.

Attempts, each on the FDCCII schematic at ss_n40C_1v62 with the thd bench:

1. Input and follower pairs W=40 L=0.5 (was 20), so that they sit deeper in
   weak inversion and raise their sources: -45.7 dBc.
2. The same pairs at W=60 L=0.5: -47.7 dBc, 1.7 dB inside the limit on the
   schematic, which the extraction's 3 dB would use up; it also triples the Y
   input capacitance against the 30 fF of the architecture's budget.
3. Unit tails W=40 L=4 (the same W/L): -18.0 dBc.

A breakdown of the second harmonic at ss_n40C_1v62 (scratch copies of the
thd deck that print the harmonics of each X error and of the bias lines,
schematic) then found two causes, neither of them the headroom alone:

* In cell A, VIN on Y1 and Y4 put the whole input across the Y1/Y2 and
  Y4/XN pairs below f0, so each carried about 3 uA of its 9 uA as signal.
  The swinging device then sat 11 mV below its tail-error follower, and with
  the tail conductance of 6.3 uS at the low peak (2.2 uS at VCM) 64 nA was
  left at node A+. The X+ error of A had 0.58 mV of second harmonic, the
  largest of any cell.
* The swinging tails pull signal current into their gate line through
  Cgd, which grows near triode. NB carried 40 uV at the fundamental and
  18 uV at the second harmonic, and through PB (65 uV) it moved NC
  (450 uV), PC and every mirror in the filter. The correction source of each
  offset store, on PB, put 2.6 nA of second harmonic into node BP and node
  LP.

Fix: cell A takes VIN on Y3, with Y1 and Y4 at VCM. Its outputs keep their
values, and its pairs now see only BP below f0. The ten pair and follower
tails of each cell move to a line of their own, NBT, made in ``bias`` by a
half unit at 5 uA and boosted like NB. Its ripple is common to every tail,
and each node A has two tails below it and two mirrored above it, so the
ripple cancels there. Either change alone gave -45.5 dBc (cell A) or
-44.4 dBc (NBT) on the schematic (scratch decks). Both together gave
-51.7 dBc on the schematic and -47.3 dBc on the extraction (``signoff sim``
of the thd bench on the working tree, before the finger counts of the next
note), whose remaining loss is the next note. At 1 MHz and
100 mV the VBP second harmonic fell from 0.78 mV to 0.31 mV (same scratch
decks, schematic).

X-loop margin of 30.8 degrees at ss transistors with low passives
-----------------------------------------------------------------

At the crossing ss_n40C_1v62_rclow (``make crossings``) the worst X loop had
30.8 degrees. The loop gain of cell A's X+ loop crossed at 56 MHz with about
85 degrees, then rose back to +0.16 dB near 142 MHz and crossed again near
155 MHz with the phase near -150 degrees. The common-gate buffers had their
gate on the shared NC line, which the output cascodes keep moving at that
frequency. An ideal quiet copy of NC at the buffer gate alone gave 83.7
degrees.

Fix: the buffer gates sit on NCF, fed from NC through 30 kOhm and held by an
NMOS unit used as a gate capacitor (corner near 15 MHz), with no added
current. The crossing gave 70.9 degrees, and 72.4 degrees after the fix below
(schematic).

X and replica loops at 57 degrees on the extraction at ff_085C_1v98
--------------------------------------------------------------------

The drawn FDCCII gave 57.1 degrees for both the worst X loop and the replica
loop at ff_085C_1v98 (row minimum 60), against 65 degrees and more on the
schematic. With the wiring capacitance of the two A nodes (GAP, GAN) deleted
from the extracted netlist, the worst X loop went to 65.5 degrees. Both had
about 145 fF of wiring, 15 fF to 20 fF of it to IREP on the next track and
column.

Fix: GAP and GAN are quiet nets in ``layout/fdccii.py``, with a free track on
each side and two clear column slots, Cc is 8.75 um square (was 8.5), and the
replica's nulling resistor XRZR is 10 kOhm (was 8 kOhm). On the extraction
the worst X loop is 61.1 degrees and the replica loop 63.2 degrees at
ff_085C_1v98, and f0 at code 8 moved by 0.03 %. The cause of the replica
loop's loss was not traced.

Benches left on the old wake-up slots
-------------------------------------

After the release moved to cycle 60, the thd bench still started with EN high
and PRE low, and the startup and overload benches still drove 16 boost and
24 precharge cycles. The offset stores were then never calibrated, or cut off
early: the first sign-off run of the store gave LP THD of -4.8 dBc at
ss_n40C_1v62, a start-up of 5.94 us at ss_n40C_1v62 and an overload run that
stopped on outputs not settled.

Fix: the three benches drive 18 boost and 60 precharge cycles as the
sequencer does, and the thd tone starts at 4 us, after ready, so that the
stores see a quiet input. The start-up at ss_n40C_1v62 is 1.73 us.

Every X follower 10 mV low on the extraction
--------------------------------------------

With the fix above the thd bench gave -51.4 dBc on the schematic and
-47.3 dBc on the extraction at ss_n40C_1v62. The iq bench showed every X
follower of the extracted filter 10.1 mV low at tt_027C_1v80, in all six
alike, and LP 22 mV below VCM. With the wiring capacitance deleted from the
extracted netlist the distortion was the same, so the cause sat in the
devices. The models bin by finger width. The FDCCII draws each unit as two
fingers of 10 um, but the schematics of ``bias`` and ``pchg`` wrote it as one
finger of 20 um. At the same gate voltage the drawn NMOS unit carries 1.6 %
less and the drawn PMOS unit up to 5 % more, so the PMOS load of node A
(XLDP) and the NMOS tail of its common-gate buffer (XBTP) no longer cancel.

Fix: every transistor of ``fdccii`` carries the finger count that the layout
draws (nf), and ``layout/fdccii.py`` stops if the two differ. The units of
``bias`` and ``pchg`` carry nf=2. In the CI run of commit 0436744 the
follower offsets of the extracted filter are 1.4 mV at tt_027C_1v80 and
5.7 mV at ss_n40C_1v62 (iq bench), and lp_thd is -51.1 dBc at ss_n40C_1v62.

Trimmed f0 of 967.8 kHz at ss_n40C_1v62
---------------------------------------

A ``signoff run`` of the working tree after the two notes above gave
f0_trimmed of
967.8 kHz at ss_n40C_1v62 (limit 970 kHz). The search ends at code 0 there,
the end of the string, and the changes had lowered f0 at every code by about
1 % (937.2 kHz to 927.3 kHz at code 8, tt_027C_1v80, schematic). Moving cell
A's input accounts for 0.2 % of it and the finger counts of ``bias`` and
``pchg`` for less than 0.1 %; the rest came with the tails on NBT and was not
traced further.

Fix: C1 and C2 are 1.1 % smaller in area (41.87 um and 43.20 um square). In
the CI run of commit 0436744 the search ends at 976.2 kHz at ss_n40C_1v62
(code 0), 984.1 kHz at tt_027C_1v80 (code 6) and 1012.0 kHz at
ff_085C_1v98 (code 14), on the extraction.

Band-pass peak of -0.607 dB over the mismatch run
-------------------------------------------------

With VIN on Y3 of cell A, the VBP peak is the ratio of the transconductances
of the Y3/XP and Y4/XN pairs (design review T1). At tt_027C_1v80 the peak
fell from -0.07 dB at code 0 to -0.49 dB at code 15 with no mismatch, and
over the first ten samples of the mismatch run (the ac samples of a
``make mismatch`` on the design of commit 979bea3, stopped after ten
samples) the worst code gave -0.41 dB to -0.61 dB. Sample 5 missed the
specification's -0.6 dB.

Fix: the degeneration of the Y4/XN pair (XR3D) is 62.5 um long instead of
60 um, so the X- gain of Y1 - Y2 is 3 % high and the VBP peak sits 0.25 dB
higher at every code. The X- output of cell C does not use that gain (its Y1
and Y2 sit at VCM), and that of cell B only feeds the IHP pin. In the CI run
of commit 0436744, bp_peak_gain is -0.30 dB to +0.24 dB over every code and
corner on the extraction. A whole ``make mismatch`` on commit 0523cdc
(circuits as in 0436744) gave -0.44 dB to +0.30 dB over all 30 samples at
the 16 codes, and ended SIGNOFF PASS.

Offset stores unsettled at release at ss_n40C_1v62
--------------------------------------------------

Ten mismatch samples at ss_n40C_1v62 left up to 1.09 uA of error current in
a store at release (iq bench, ``cal_residual_b_ua``), a hold step of up to
12.7 mV, which is the store still moving, and a BP offset of up to 67 mV. The
wake-up reached 3.14 us and ready rose before both outputs had settled in
three samples of ten. Three causes were found, one behind the other. The
figures in this note come from ``signoff sim`` runs of the iq, wake and
stab benches on the working tree while the store was changed (FDCCII
extracted, the other blocks schematic, fixed seeds 1 to 10), and from scratch
decks cut from those runs; none of them was committed. The design as built
is the one of the CI run of commit 48354d6.

The hold switch was a standard-threshold pair of 0.42/0.5 and each store's
gate VH sits near 0.8 V. At ss, -40 C and 1.62 V that pair has a dead band in
mid-rail, about 1.5 MOhm at 0.85 V and 12 MOhm at 0.95 V (a DC sweep of the
pair alone), so the sense amplifier charged CH through megohms. The switches
are now an lvt pair of 0.84/0.5 (at most about 80 kOhm from 0.45 V to 1.1 V
at ss) with lvt dummies of half size. An lvt PMOS with VDD on its far side
leaks about 20 nA at ff and 85 C, so a small lvt switch (XPK) parks the
amplifier output at VCM whenever PR is low.

With the switch mended, the sample with the largest Z error (6 uA) still
moved at release. The boost leaves each node 0.1 V to 0.3 V from VCM, the
amplifier then drives VH hard, and the sink, 4/1 over 15 kOhm, ran out of
headroom under its cascode above about 12 uA (0.2 V across the resistor), so
VH wound up to 1.43 V before it came back. The sink is now 8/1 over 7.5 kOhm,
with its replica in the preset branch sized the same.

The sense tail was 1 uA, which slews a 0.8 pF CH at only 1.25 V/us, and the
gates of both stores move by up to 0.4 V after the boost. A 4 uA tail cut the
worst hold step to 2.9 mV but left the LP store 54.5 degrees of phase margin
at ff (row cal_loop_pm asks 60). The tail is now 6 uA with 8.7 kOhm in each source
of the sense pair, which holds its transconductance near 45 uS, and CH is
1.15 pF. Over the same ten samples at ss_n40C_1v62 the hold step is now at
most 0.31 mV and the residual at most 0.26 uA (iq bench), and scratch copies
of the stab deck's store loops give 63.0 degrees at ss_n40C_1v62 and
61.2 degrees at ff_085C_1v98 for the LP store, the worse of the two.

LP THD past -46 dBc in a mismatch sample at ss_n40C_1v62 (open)
---------------------------------------------------------------

With the offset stores settled in every sample, ten samples at ss_n40C_1v62
give LP THD from -52.5 dBc to -44.7 dBc, and sample 8 misses the
specification's -46 dBc (thd bench in the CI run of commit 48354d6, FDCCII
extracted, the other blocks schematic). The stores are no
longer the cause: a change of the sense amplifier that halves their
systematic offset moved samples 8 and 9 by under 0.5 dB. At the nominal
sample, a DC shift of the input alone takes THD from -50.1 dBc to -51.8 dBc
(+30 mV) and to -38.9 dBc (-30 mV), so the filter at ss sits close to the
input range of its pairs, and the X follower offsets of the mismatch run
(sigma 10 mV to 18 mV at ss, iq bench) shift the internal nodes by as much.
The cure lies in the FDCCII (input headroom at ss or follower matching) and
needs the cell redrawn. The row lp_thd_mismatch_slow stays in
``signoff/pending`` with its three attempts.

Wake-up, ready and output offsets two to three sigma from their limits (open)
------------------------------------------------------------------------------

Every sample of ``make mismatch`` on commit be18722 (30 fixed-seed samples at
each corner, wake bench, FDCCII extracted, the other blocks schematic) meets
the wake-up, ready and offset limits, but the spread is too wide for another
draw of the same size to be sure to hold. Mean, sigma and the distance of the
limit from the mean in sigma, over the 30 samples of each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - wake-up (limit 3 us)
     - 2.402 us, 0.065 us, 9.2
     - 2.433 us, 0.185 us, 3.1
     - 2.399 us, 0.046 us, 13.2
   * - ready after settle (limit 0)
     - 545 ns, 65 ns, 8.4
     - 514 ns, 185 ns, 2.8
     - 549 ns, 46 ns, 12.0
   * - BP offset (project limit 50 mV)
     - 0.6 mV, 15.7 mV, 3.2
     - 4.0 mV, 17.4 mV, 2.6
     - 9.5 mV, 14.5 mV, 2.8
   * - LP offset (project limit 50 mV)
     - 2.6 mV, 14.2 mV, 3.3
     - 16.4 mV, 15.0 mV, 2.2
     - -1.7 mV, 13.7 mV, 3.5

The slow tail of the wake-up at ss_n40C_1v62 comes from what the offset
stores leave at release. A copy of the wake deck of sample 2 (wake-up
2.773 us), run with more nodes saved (a scratch deck, not committed), shows
3.2 mV to 5.1 mV left across the 20 kOhm sense resistors just before release,
so 0.16 uA and 0.26 uA that the precharge path carried and the filter now
has to carry: node LP moves from 3.5 mV to 20.1 mV above VCM and node BP from
5.7 mV to -0.6 mV, and the outputs take until 3.77 us to come within 2 mV.
In sample 22 (wake-up 1.95 us) the nodes move by under 3 mV. The voltage left
across the sense resistor is the sense amplifier's own offset. From the kit's
mismatch figures in design review R4 (pfet_01v8_lvt 10.9 mV um,
nfet_01v8_lvt 5.5 mV um), an estimate that was not simulated gives about
0.9 mV from the 10/4 input pair and about 2 mV from the 4/8 PMOS loads
referred to the input, so about 0.1 uA of sigma per store. A cure needs the
sense amplifier's offset referred to current made smaller without losing the
loop's phase margin (cal_loop_pm is 61.2 degrees at worst against 60): a
larger sense resistor with the loop compensated again, or degenerated or
larger loads.

The output offsets have a sigma of 14 mV to 17 mV at every corner, the same
order as the X follower offsets of the FDCCII (sigma 10 mV to 18 mV at ss,
iq bench), which the pins carry, since VBP and VLP are X- follower outputs.
That cure lies in the FDCCII's follower matching, the same rework of the
cell as the LP THD at ss. Neither cure was tried. The item stands in
``signoff/pending`` as sigma_margins.

Trim range too narrow for the mismatch run at the slow corner
-------------------------------------------------------------

The specification's f0_trimmed holds at each corner with nominal devices, but
in ``make mismatch`` on commit be18722 the trim search of the tone bench (30
fixed-seed samples at each corner, FDCCII extracted, the other blocks
schematic) ended at code 0, the end of the range, in every sample at
ss_n40C_1v62, and 10 of those 30 samples sit below the 970 kHz limit (least
939.6 kHz in sample 17; mean 974.8 kHz, sigma 13.9 kHz). At ff_085C_1v98,
14 of 30 samples ended at code 15, the other end, still within the limit
(987.7 kHz to 1011.2 kHz). The bench printed no f0 then; the figures were
read from the search's own log lines (``code N at 27 C 1.8 V gives F kHz``)
of each run, and the tone bench now prints ``f0_trim_khz``. With the code
held, f0_drift would then fall below 920 kHz at 85 C and 1.62 V in the
lowest sample (an estimate by the ratio of the nominal runs, not simulated).

Cause: R = 40 kOhm x (0.76 + 0.032 code) spans a ratio of 1.63, which the
process and passive corners nearly use up, and f0 at a fixed code spreads
by 1.4 % to 1.5 % sigma over the samples, the same samples high or low at
every corner. The range was also centred on the phase zero of VBP rather
than on the band-pass peak (next entry).

Fix: with f0 on the peak, the node padding centres the range so that f0 at
code 0 at ss_n40C_1v62 and at code 15 at ff_085C_1v98 lie equally far from
the limits in sigma over the samples. The tone bench of ``make mismatch``,
run at the three corners with 30 samples each on the working tree of that
change (``signoff sim``), then meets f0_trimmed_mismatch in every sample:
972.1 kHz to 1020.5 kHz at ss_n40C_1v62, 983.4 kHz to 1017.6 kHz at
tt_027C_1v80 and 987.8 kHz to 1019.2 kHz at ff_085C_1v98. Code 0 at
ss_n40C_1v62 has a mean of 1009.6 kHz and a sigma of 15.1 kHz, code 15 at
ff_085C_1v98 993.9 kHz and 14.0 kHz, so each end is 2.6 sigma from its
limit. That is too close for another draw of the same size, and it stands
in ``signoff/pending`` under sigma_margins. A wider span or a smaller spread
of f0 is the cure; neither was tried, and the source of the spread was not
traced.

Band-pass f0 taken at the phase zero, 5 % under the peak
--------------------------------------------------------

The trim search, the ac bench, the model bench and the f0 curve took f0
where the phase of VBP against VIN crosses zero, but the band-pass f0 is the
frequency of the peak of |VBP/VIN|. VBP lags VIN at the peak, so with Q = 1
the phase zero sits well under it. A scratch copy of the ac deck at
tt_027C_1v80, code 8, on the final design (not committed) gives a lag of
5.9 degrees at the peak: 2.5 degrees on node BP, 1.9 from the X- follower
of cell A and 1.5 from the 4 kOhm isolation resistor into the 1 pF load.
The phase zero there is at 893.3 kHz and the peak at 941.2 kHz. The node
padding had been set on the phase zero (design review R11), so on the peak
the trim range sat about 4 % high. With f0 on the peak and the earlier
padding, the search ended at code 7 at tt_027C_1v80 (1008.6 kHz), code 1
at ss_n40C_1v62 (1005.7 kHz) and code 15 at ff_085C_1v98, where 1031.9 kHz
missed the 1030 kHz of f0_trimmed at the end of the range. The CI run of
commit 4e9b3a5 had passed that row on the phase zero, with 987.7 kHz at
ff_085C_1v98.

Fix: every bench takes f0 at the peak of |VBP/VIN|, on its grid of 200
points a decade with the maximum refined by a parabola in log f
(``scripts/bandpass.py``), and the model bench finds its own peak from
tones. The node padding XC1P and XC2P grew from 6 um to 10.4 um square,
about 0.15 pF more on each node, which lowers f0 by 3.7 % at every code. A
first step to 10.85 um put ss_n40C_1v62 at code 0 and ff_085C_1v98 at
code 15 equally far from the limits with nominal devices (1006.6 kHz and
991.3 kHz), but the tone bench of ``make mismatch`` then left sample 17 at
ss_n40C_1v62 at 967.5 kHz. The spread of f0 over the samples is a little
larger at ss_n40C_1v62, so 10.4 um centres the two ends in sigma instead
(previous entry). The trim search now ends at 1006.3 kHz at tt_027C_1v80
(code 6), 1011.4 kHz at ss_n40C_1v62 (code 0) and 995.9 kHz at
ff_085C_1v98 (code 15). These figures come from ``signoff sim`` runs of the
trim, ac and tone benches on the working tree (FDCCII extracted, the other
blocks schematic).

Against the CI run of commit 4e9b3a5, the CI run of commit 2e529fe (the
same rows, samples and corners) gives the cost of the larger nodes:
cal_loop_pm 60.63 degrees at ff_085C_1v98 (was 61.20, limit 60), the
slowest wake-up over the ten samples at ss_n40C_1v62 2.802 us (was 2.771)
with ready 145.9 ns after settle (was 176.5), overload_recovery 1.936 us at
ss_n40C_1v62 (was 1.845) and lp_thd_mismatch_slow -44.63 dBc (was -44.69).
response_typ fell from 0.668 dB to 0.490 dB and the worst model_f0 from
2.14 % to 1.21 %.
