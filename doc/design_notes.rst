Design notes
============

Each note records a failure met while the design was built, its cause and the fix. Figures
come from schematic runs of ``signoff sim`` at the named corner unless a note says otherwise.

Operating point and headroom
----------------------------

The op bench prints each device's margin above saturation (VSD - VDSAT or VDS - VDSAT) and the
mismatch of VGS6 against VGS3, in fast mode, at inp = 0.3 V (out = 0.6 V) and 0.55 V
(out = 1.1 V). These are schematic runs of ``signoff sim signoff/botbuf.toml op --schematic``,
with the sizes that mend the fs-corner gain. The bench probes devices by their schematic
names, so it runs on the schematic only.
The crossings are in doc/crossings.txt.

.. list-table::
   :header-rows: 1

   * - Quantity (mV)
     - tt
     - ss_cold
     - ff_hot
   * - M1 / M2 margin at inp = 0.3 V
     - 419 / 417
     - 550 / 533
     - 287 / 301
   * - M5 margin at inp = 0.55 V
     - 326
     - 176
     - 440
   * - M6 margin at out = 0.6 V
     - 540
     - 558
     - 521
   * - M7b margin at out = 1.1 V
     - 482
     - 451
     - 502
   * - M7b switch drop at out = 0.6 / 1.1 V
     - 12 / 20
     - 10 / 16
     - 15 / 21
   * - VGS6 - VGS3 at out = 0.6 / 1.1 V
     - 2.0 / -9.3
     - 17.1 / 5.1
     - -14.4 / -25.1
   * - gm1 (uS)
     - 360
     - 317
     - 422

Input pair in triode at ff_hot
------------------------------

With the pair's n-well on its common source, M1 sat only 54 mV above VDSAT at inp = 0.3 V
at ff_hot, and the open-loop gain fell to 36 dB. The lvt PMOS threshold drops by about
0.2 V there, and in strong inversion the pair's drain headroom is about
inp + abs(VT1) - VGS3, which no sizing of the pair can change. The n-well now sits on vdd.
Body effect then raises abs(VT1) most when the inputs are low, so M1 keeps 256 mV of
headroom at ff_hot while the tail still has about 0.29 V at ss_cold and inp = 0.55 V.

Closed-loop gain figure set by common-mode rejection
----------------------------------------------------

The figure abs(out) / abs(inp - inn) also carries the common-mode input times the pair's
output-conductance imbalance. With VGS6 - VGS3 at 28 to 38 mV and the pair near triode it
read 51 to 57 dB at out = 0.6 V. M6 was resized to match VGS3 within 25 mV, the mirror moved
to L = 4 um, and the pair got the headroom above.

Drop across the M7b switch
--------------------------

A lone PMOS drain switch dropped 66 to 120 mV at out = 0.6 V, because its gate has only
about 0.6 V of drive there. A parallel NMOS turns it into a transmission gate, and the drop
is now at most 20 mV.

Divider 0.15% low
-----------------

ngspice's ``show`` reports a poly resistor at the model's 30 C reference, not at 27 C, so
the first unit length gave 19.97 kohm. The unit length was recomputed from the simulated
current, from 29.52 um to 29.565 um.

Mode decoder outputs read as undriven
-------------------------------------

Yosys's ``check -assert`` saw quiet and quiet_n as undriven, because without the cells'
port directions it could not tell which mapped pins drive. The generator now reads the
Liberty file with ``read_liberty -lib`` before synthesis.

Noise run with no data
----------------------

A ``.save`` list leaves ``.noise`` nothing to save, and the run stopped with "no data
saved". The noise bench saves nothing.

Divider noise summed to zero
----------------------------

The noise bench first read each resistor's contribution through a control-language variable,
and ngspice took ``$unit.rbody`` as one name, so the divider's noise read zero. The loop now
runs over whole instance suffixes, and a divider contribution under 5 nV/rtHz voids the run,
so a resistor model without noise cannot pass silently.

Lead capacitor larger than the pair's load
------------------------------------------

A closed-loop run with the input at AC ground showed the feedback factor rising from 0.50 to
0.59 at high frequency, so the pair puts about 0.35 pF on inn rather than the planned 0.5 pF.
Cf = 0.35 pF made the factor flat but cost about 6 degrees of fast-mode phase margin at tt
and ff_cold (95 to 89 degrees in that run), so Cf stays at 0.50 pF.

Bias window parameters with temper
----------------------------------

The bias window was first written as ``.param`` expressions in ``temper``, which ngspice
does not define there, and every bench that included it stopped. The window is now read
through behavioural sources, where ``temper`` is known.

Slow start-up at the cold corners
---------------------------------

The first start-up branch used a regular NMOS injector with its source on ng and an lvt sense
device. The core started only 2.1 us (ss_cold) and 3.8 us (sf_cold) after the ramp ended,
because the injector had almost no overdrive at -40 C, and the lvt sensor shut the injection
off while the core carried about 0.02% of its final current, leaving it to regenerate slowly
in weak inversion. The injector is now an lvt device (2/1) and the sense device a regular one
at M1's current density, so injection stops only once the core carries more than the
pull-up. Every corner and crossing now starts before the ramp ends.

Bias current spread over the corners
------------------------------------

With the NMOS pair at W/L = 1 the reference ran in strong inversion, so its current went as
1/(mu R^2) and spread from 0.58 to 1.71 times the typical value. At W/L = 4 the pair runs near
weak inversion, where the current tracks 1/R, and the spread is 0.69 to 1.43.

Sense device too weak at ss_cold
--------------------------------

A regular 1/1 sense device could not hold sn low against the pull-up at ss_cold (sn stayed at
1.1 V while the core ran). Sized to M1's current density it keeps sn at 7 mV or less at every
corner.

Settling halves overlapping
---------------------------

The first settle measurement searched the whole run for the last exit, so the falling edge
counted as a late exit of the rising half (3999 ns). Each half now ends 5 ns before the next
edge's midpoint.

Start-up fault not caught
-------------------------

With the start-up sense device's gate on vbp, the startup bench voided its run at four
corners, because the measurement refused a core outside its bias window. signoff counts a
voided run as a crash rather than a catch, so the planted fault failed to show. A core that is
outside its window at 60 us, or whose injector still conducts, now gets bias_us = 50 us, the
whole time after the ramp and a lower bound, which fails the 10 us limit. A dead core still
cannot pass. Note that at ff_hot the faulty core starts from leakage within 2.6 us, so the
fault is caught at the other four corners.

Open-loop gain at the fs crossing at 85 C
-----------------------------------------

At the kit's fs section (fast PMOS, slow NMOS) with 1.7 V and 85 C, the gain figure read
56.3 dB in quiet mode and 60.1 dB in fast mode at out = 0.6 V, against the limit of 60 dB.
The op bench showed the pair 137 mV above VDSAT, where its gds is 7.4 uS against 2.8 uS at
tt and changes fast with VDS. In quiet mode M6 carries half the current in the same width,
so VGS6 and with it o1 sat 33 mV below d1, and M1 and M2 had gds of 7.4 and 5.6 uS. The
closed-loop figure then carries the common-mode input times that difference, about 0.5% of
the output, which alone limits it near 52 dB.

Two trials failed first. A wider mirror alone (W/L 33 and 30) gave the pair 45 mV more
headroom but left VGS6 above VGS3 in fast mode, and the fast-mode figure fell to 50 dB.
Splitting M6 alone balanced both modes within 7 mV but kept the pair near triode, and both
modes read 57.7 dB.

The fix does both. M6 is two matched halves, and in quiet mode an NMOS switch (xm10) opens the
source of one half, so the other carries 100 uA at the density of fast mode and VGS6 follows
VGS3 in both modes. The mirror went from W/L 20 to 30 (120/4), and each M6 half to 200/0.5,
so VGS3 and VGS6 fall by about 30 mV together. In a schematic run at fs_hot the pair keeps
170 mV above VDSAT, o1 sits within 2 mV of d1 in both modes, and the figure reads 64.1 dB
(lowest of both modes and three outputs). Over the five locked corners and nine crossings it
is at least 64.0 dB. The fast-mode phase margin fell from 75.3 to 71.9 degrees at ff_hot,
because the wider M6 loads o1, settling stays under 143 ns, and the stretch noise row rose
from 25.69 to 26.19 nV/rtHz at ss_hot, because the wider mirror has more gm. The row stands
in ``signoff/botbuf_crossings.toml`` at fs_hot, ff_lowv_hot and ss_lowrc_cold.

Offset budget
-------------

The offset row reads v(out)/2 - v(inp), so it holds the OTA's input offset and half the
divider's ratio error times the input. The budget below is computed from the kit's mismatch
constants in its model files and the drawn sizes, not simulated. Each device's threshold
sigma is A/sqrt(W L), and a matched pair differs by sqrt(2) times that.

.. list-table::
   :header-rows: 1

   * - Term
     - Constant and size
     - Input-referred sigma (mV)
   * - Input pair M1, M2
     - pfet_01v8_lvt, 10.89 mV um, 96/2 each
     - 1.11
   * - Mirror M3, M4
     - nfet_01v8_lvt, 5.456 mV um, 120/4 each, times gm3/gm1 = 503/355 at tt
     - 0.50
   * - Divider ratio at inp = 0.425 V
     - res_high_po body 2.06% um over w l = 2 x 29.8 um, head 6.3% over sqrt(w) on about
       160 ohm a unit, 0.29% a 5 kohm unit, four units a leg
     - 0.44
   * - Sum of squares
     -
     - 1.30

The tail, M6 and M7 terms are divided by the first stage's gain and are left out. The
30-sample mismatch run of the offset bench at tt reads a sigma of 1.13 mV on the schematic
and 1.40 mV with the core extracted, both within the sampling spread of 30 samples (about
13%) of the computed 1.30 mV.

Layout
======

The notes below come from ``signoff run`` of the three analog configurations
(``signoff/botbuf_ota.toml``, ``botbuf_ccomp.toml`` and ``botbuf_bias.toml``) and from
``signoff extract`` while the blocks were drawn.

Contact arrays off pitch
------------------------

KLayout reported licon.2 and ct.2, and Magic the same spacing rules, on the long sides of the
tap rings. Each cut was snapped to the 5 nm grid on its own from an origin off the grid, so
the pitch alternated between 0.335 and 0.345 um and some gaps fell to 0.165 um. The array's
origin is now snapped once and every cut steps from it.

Gate pads of short fingers
--------------------------

With l = 0.15 um fingers on a 0.44 um pitch (xm9, xm10 and the bank's switches), the met1
pads of neighbouring gate vias sat 0.12 um apart (m1.2, met1.2). mos_row now joins the pads
of neighbouring fingers on one net with met1 when the pitch is under 0.46 um.

Metal around gate contacts
--------------------------

The gate pads' mcon rows stood 0.03 um inside the poly, which left the met1 around them 0.01
to 0.035 um wide on short pads and at l = 1 and l = 5 (m1.5, met1.5). The mcon rows are now
inset 0.08 um, which leaves at least 0.06 um of met1.

Latch-up tap distance
---------------------

Magic's LU.2 and LU.3 require diffusion within 15 um of a tap. The 20 um mirror and 24 um pair
fingers of the OTA, and the 16 um NMOS pair of the bias, reached beyond the guard rings. The
OTA got a p-tap bar above each NMOS row and an n-tap column that splits its n-well, and the
bias got a p-tap column between the strips of its NMOS pair. In the OTA the 120/4 mirror went
into two rows of 15 um fingers (A B B A below, B A A B above) to keep every finger in reach.

Implant spacing between rows
----------------------------

KLayout reported nsdm.1 between the bias pair's strips, 0.5 um apart, and lvtn.2 and nsdm.1
between the OTA's mirror and xm6 rows, 0.6 um apart, because the implants reach beyond the
diffusion. The bias strips are now 1.11 um apart with a tap column between them, and the OTA
rows 0.75 um.

Gate bus too close in the bias
------------------------------

After the bias mirror was redrawn in 4 um fingers its gate bus at y = 31.0 um came 0.08 um
from the pull-up's vss gate bus (m2.2, met2.2). It moved to 31.2 um.

Start-up net split in the bias
------------------------------

The bias block's first LVS run found sn in two pieces. The bus routine paired the start-up
strip's nets with the wrong columns, so the sn bus ended at the s1 column. It now takes all
three column nets and skips s1.

MIM top plate counted against the bottom plate
----------------------------------------------

The extracted bank read 5% above the schematic (over 3.6 pF for Cc1 at ss_cold). Magic keeps
capm and met3 on separate planes, so it counts a full met4 top plate over the met3 bottom
plate straight through the capm, about 47 fF a unit, which the capm shields in silicon. The
bank's units now reach their capm through three 1 um met4 strips, which leaves about 18 fF a
unit. The bank's own rows allow -15% to +20% of nominal for the MIM spread and this wiring.

Bias current low with narrow or folded devices
----------------------------------------------

The first bias layout split the 8/1 mirror into 2 um fingers and folded the resistor in two,
and the copied unit current read 4.94 uA at ss_cold against the 6 uA floor. The kit bins the
lvt PMOS by finger width (3 to 5, 5 to 7 and over 7 um), and every load on vbp is an 8 um
finger, so a narrower mirror copies less. Each fold of the resistor also adds a head of about
300 ohm. The resistor went back to one straight body. To draw the mirror interdigitated, its
devices are now two 4/1 fingers each, written finger by finger in the schematic, because
ngspice bins a device with nf = 2 on its whole width and simulated it 13% high. The 4 um
fingers copy about 0.9 times their current into 8 um loads, so xr was cut from 21.3 to
19.8 um, which gives 10.09, 6.69 and 15.17 uA at tt, ss_cold and ff_hot on the schematic.

Neighbours of the OTA in its own configuration
----------------------------------------------

The OTA's gain row needs the bias, bank, divider and mode decoder beside it. signoff refused
neighbours listed as cells with an empty layout, so the undrawn divider and decoder come in
through ``[spice] include``, and the drawn bias and bank are listed as cells and simulated
from their extraction.

Model
=====

``botbuf/model.py`` is the buffer's behavioural model, and ``botbuf/blocks.py`` runs the block
simulations that give its parameters. The model bench (``botbuf/model_bench.py``, bench
``model`` of ``signoff/botbuf.toml``) fits one parameter set about out = 1.1 V for the rising
step and one about out = 0.6 V for the falling step, settles both on the model and on the
settling bench's own deck, and prints their difference. It fits a third set in quiet mode,
whose loop it prints beside the fast mode's. The notes below come from runs of that
bench with the core extracted, one corner at a time.

First stage taken from a drive of inp alone
-------------------------------------------

The first fit took the first stage's transfer as the current into a held o1 over
v(inp) - v(inn), with inp driven through 1 kohm and inn left at its operating point. The pair's
gates couple through the tail by 0.18 pF, so a drive of inp also moves inn, and the closed loop
rebuilt from those blocks missed the transistors' by 0.4 dB and 4 degrees at 10 MHz. The OTA
is now measured as a five-port (inp, inn, o1, out, vbp) with every port held, its first stage
from inn, and the coupling kept in the capacitance matrix. The rebuilt loop then equals the
transistors' within 0.01 dB.

Imaginary parts read as capacitances
------------------------------------

The capacitance matrix is the imaginary part of the OTA's Y-parameters at 1 MHz. Where a
port's current is a delayed transconductance, that imaginary part is not a capacitor: the
tail current that vbp sets reaches o1 through the mirror's lag and read as 2.6 pF. The
entries from inp, inn and vbp into o1 and out are left out of the matrix, and the pair, tail
and mirror equations carry those paths instead.

Bias line moving with the output
--------------------------------

v(vbp) moves by 1.5 mV during the step at ss_cold, through M7's drain-gate capacitance, and
M7's current and the tail's move with it. The transistor run with vbp held by 1 nF settled
the fall in 128 ns instead of 105 ns. vbp is now a node of the model, with the bias block's
output admittance, M7's and the tail's transconductance from it and M7's coupling from out.

Mirror pace at low current
--------------------------

A mirror pole fixed at its quiescent frequency lagged too little when M1 turns off in the
falling step and too much when it carries the whole tail in the rising one. M1's current now
charges the mirror's diode node d1, whose current-voltage law comes from the first stage's DC
sweep (v(xota.d1) against M1's current) and whose capacitance comes from the mirror's pole,
so the pole follows the mirror current as the device does. The d1 node is a label of the
drawn OTA, so the extraction keeps its name.

Tail charge left out
--------------------

The tail's node rides on the pair's gates, so it rises and falls by about 0.25 V with each
step, and its capacitance takes its charge from the tail current while it moves. Left out, the
model's falling step at ss_cold lingered above the band until 134 ns against the transistors'
105 ns. The capacitance comes from the OTA's five-port runs: a common-mode drive of both
inputs changes the pair's current, which reaches o1 only through the mirror's lag, and a linear
least-squares fit of that current gives 0.31 to 0.38 pF over the corners, beside M5's output
conductance and the pair's imbalance. In the model the tail follows each gate in proportion to that side's current.

Second stage read at one output level
-------------------------------------

With the second stage's current taken at one output level and a linear output conductance,
the model's sink current at out = 0.6 V was 6.5 uA off at ss_cold. The second stage is now a
surface over v(o1) and v(out), swept in 2 mV and 50 mV steps.

Noise vector names cut short
----------------------------

ngspice's ``print all`` cuts vector names to 15 characters, so the devices' noise could not be
told apart. The noise run writes an ASCII raw file instead, which keeps every name. The
devices' whole noise must add up to the buffer's output noise within 2%, or the run fails.

Model agreement at the slow corners
-----------------------------------

The row model_agreement holds the model's 0.1% settling time to 15% of the transistors' at
every corner. It is met at tt, ss_cold, ff_cold and ff_hot and missed at ss_hot after the four
attempts below. Each figure is settle_error_pct, the worse of rise and fall, from the model
bench on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1. One parameter set about out = 0.85 V, one mirror pole at 45 degrees of lag
     - 21.3
     - 53.2
     - 84.0
     - 16.0
     - 14.4
   * - 2. A set for each edge about its final level, the second stage as a surface, vbp as
       a node, two mirror poles fitted by least squares
     - 17.4
     - 36.1
     - 26.6
     - 7.7
     - 5.5
   * - 3. Pair, tail pole and mirror diode node with its DC law
     - 4.6
     - 28.0
     - 49.5
     - 2.4
     - 2.5
   * - 4. The tail's charge taken from the tail current (the model as committed)
     - 3.5
     - 1.3
     - 33.2
     - 2.5
     - 3.0
   * - 5. The own capacitance of o1 and out following its node's voltage
     - 2.7
     - 22.5
     - 27.8
     - 1.9
     - 2.0

The miss is not in the slewing. The model's output crosses each 0.1 V level of both steps
within 3 ns of the transistors', and its overshoot after the slewing lies within 4 mV of theirs
at every corner, on overshoots of 0.5 to 26 mV. The miss sits where the 0.1% time is not
continuous. At ss_hot the transistors' rising step overshoots by 0.90 mV against a band of
1.10 mV, so its time is the first entry into the band, 81.5 ns. The model overshoots by
1.35 mV, so its time is the last exit, 109 ns. To agree there, the model would have to place
the overshoot within 0.2 mV, 0.04% of the step. Driven with the transistors' own node
voltages, each of the model's stages gives its current within about 1 uA, and a 1 uA error
for 20 ns moves out by about 1.5 mV, so the stages would need ten times that accuracy. The
records of ``make records`` show the same jumps against the load (tt rise 78 ns at 8 pF,
100 ns at 9 pF). The row stays in ``signoff/pending``.

The records of the third, fourth and fifth attempts, each with the command that made it and
the model bench's figures at the five corners, are in ``doc/records``. The third and fourth
were run again from their own commits (4a6748b, which adds the model bench to the third
model's configuration, and cb3dbce) and gave the figures above. The fifth reads the OTA's own
capacitance at o1 and at out at 1 MHz from a block run with o1 moved 0.2 V about its rest and
out from 0.45 to 1.25 V, and moves each diagonal entry of the nodal equations with its curve.
At ss_hot o1 falls about 90 mV in the rising step while M6 nearly turns off, and C(o1) drops
about 5%. The model's overshoot fell from 1.43 to 1.29 mV, against the transistors' 0.98 mV
and a band of 1.10 mV. It ran on the first trim DAC's tree (30dad88, the block runs adapted
to the trim pins and ``doc/records/model_agreement_5.patch`` applied), where the transistors'
falling step at ss_cold undershoots by 0.592 mV against a 0.600 mV band, so ss_cold jumped
as well. The fifth model is slightly worse than the fourth at ss_cold and ff_hot, so the
fourth stays.

With the final trim DAC on the divider, the fourth model reads 2.70, 17.1, 4.30, 2.24 and
2.67% at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim signoff/botbuf.toml model``
on the tree of the trim's first sign-off run). The transistors' rising step at ss_hot now
leaves the band last at 106.4 ns, against the model's 108.9 ns, and their falling step at
ss_cold at 124.9 ns, against the model's 103.6 ns, so the jump has moved from ss_hot to
ss_cold. The row stays pending, now missed at ss_cold.

Logic and flow
==============

The mode decoder's testbench (``tests/logic/``) and flow (``flow/``) run as the command
benches logic and flow.

``$isunknown`` of a concatenation in Icarus
-------------------------------------------

Icarus Verilog 13.0 returned 1 from ``$isunknown({quiet, quiet_n})`` with both bits known, so
every code first read as a failure. The testbench reduces the outputs to one bit with
``(^{quiet, quiet_n}) === 1'bx``, which is x for any x or z.

Power grid on a small die
-------------------------

On a 40 x 40 um die the stock sky130hd power grid stopped with PDN-0185, because no met5 strap
fitted at its 27.2 um pitch, and the first decoders sat on 60 x 60 um and then 34.5 x 35.4 um
dies sized for one strap pair on met4 and met5. The decoder now has a power grid script of its
own, met1 rails and one met2 strap pair, so nothing lands on met4 or met5 beside the MIM
blocks. The die (25.76 x 16.32 um) fills the corner under the feedback divider. Its width is
set by the pins on the bottom edge: sixteen outputs two met2 tracks apart, quiet and quiet_n,
and the supply strap pair. The nine inputs sit two met3 tracks apart on the left edge.

Placement density with 25 pins
------------------------------

On the 34.5 x 35.4 um core the stock flow's port buffers and the decoder's cells filled about
34% of the rows, above the old target density of 0.3, and placement stopped. The target
density was raised to 0.6. The flow now keeps port buffers out.

On the 25.76 x 16.32 um die the floorplan snaps the core to whole rows from the die's origin
(IFP-0028 moved a core edge asked for at 1.36 um to 2.72 um), so 4 rows of 52 sites remain and
the eighteen cells fill about 40% of them. Global placement then found the target density of
0.35 too low and raised it to 0.42 on its own (GPL-0302), so the target is now 0.5.

Testbench reference off by two bits
-----------------------------------

The first testbench of the trim decoder reported 29,184 failures on the correct RTL, because
its reference placed the dac bits at bit 4 + K of the output vector instead of 6 + K. With
the index corrected the clean RTL gives no failure, and seven wrong versions of the RTL (the
reserved code read as fast, the sign swapped either way, two groups crossed, an inverted line
tied off, quiet_n from mode0 alone, quiet as an exclusive or) give 4,864 to 19,456 each.

Empty antenna report
--------------------

A clean ``check_antennas -report_file`` writes an empty file, which cannot be told from a
report that was never written. The report script writes the count that check_antennas
returns and the unrouted-net count to its own file, and a missing count fails the run.

Offset trim
===========

The trim DAC (``spice/botbuf_trim.spice``) sources or sinks a current of 0 to 63 equal units
at ``tap``, the divider node one 5 kohm unit below out. The figures in these notes come from
``signoff sim`` runs of the trim_sweep, trim, dcgain, psrr, loopgain, supply, startup and
mode_change benches, with the OTA, the bank and the bias extracted and the DAC, the divider
and the decoder as schematics.

Untrimmed drift of the offset
-----------------------------

Before the DAC was designed, the offset bench ran the same 16 mismatch samples at -40, 27 and
85 C. Every sample moved by +0.08 to +0.14 mV from 27 to -40 C and by -0.09 to -0.13 mV from 27
to 85 C, the same way whatever its offset (largest 2.77 mV). That common drift and a residual
of about half a step at 27 C leave about 0.3 mV of the 0.5 mV temperature row for the DAC's
own drift, so the trimmed amount may move by no more than about 10% on the largest sample.
The DAC was aimed at 5%.

Plain copy of the bias drifts with temperature
----------------------------------------------

The first DAC copied vbp into long lvt PMOS units and injected into d1 or o1. Its step,
I/gm1, moved with I_D/gm1 of the pair (-21% at -40 C and +16% at 85 C), and 16 searched
samples read up to 0.62 mV at -40 C against the 0.5 mV row. The unit current is now a
voltage over res_high_po: the VGS of a diode-connected nfet_01v8 fed by a copy of vbp, less
the VGS of an nfet_01v8_lvt, drives the reference current through a res_high_po resistor. The
lvt device's width sets the density term that cancels the drift. With the DAC still on the
first stage and a 134 nA copy driving 0.67 uA through 88 kohm, widths of 4, 6.5, 8 and 10 um
gave a worst drift of the trimmed amount of -2.9%, -1.8%, -1.8% and -2.3%, and 8 um was kept.
With the DAC on the divider the average step moved by -0.8% at -40 C and +1.3% at 85 C at tt.
The reference was later scaled for the wake-up from power-down (see "Trim DAC slow to wake")
to a 0.5 uA copy and 2.7 uA through 22 kohm, at the same densities, and the step now moves by
-1.3% and +1.5%.

Groups written as one wide device
---------------------------------

The first DAC wrote each binary group as one device of 2^K fingers. Its ss_cold range was
4.84 mV and its steps spread from 0.69 to 1.40 LSB, because the kit scales a device's corner
shift of threshold with its total width, so a wide group moved away from the single unit at
ss and ff. Every unit and every reference diode unit is now an instance of its own
(pfet_01v8 at W/L 1/20, first 1/20 um and now 0.5/10 um), and the steps lie within 0.98 to
1.03 LSB at every corner.

Open-loop gain at a full-scale code
-----------------------------------

With the DAC on d1 or o1 as planned, the dcgain row read 54.7 dB at ss_cold at code -63
(59.96 dB at +63), and 57.6 to 58.7 dB at tt, ss_hot and ff_cold, against 60 dB. The loop
gain at 10 Hz moved by only 0.2 dB, so the drop is in the ratio of out to v(inp) - v(inn): a
trimmed part runs its pair at currents that differ by the trim current, and the tail's and the
pair's output conductances then turn the input common mode into a differential current. The
same current from an ideal source gave the same figures, and an ideal tail lifted ss_cold only
to 59.6 dB, so no DAC on the first stage's outputs could meet the row at full scale, even at
the 5 mV range. The DAC now feeds the divider instead, at the node one unit below out, where
2.5 kohm turns the current into an offset without unbalancing the pair. The full-scale gain
reads 65.2 dB at ss_cold, within 0.5 dB of code 0, and 66.9 to 68.9 dB at the other corners.
The OTA keeps its ports, and d1 is not brought out.

Steering switches starved at 1.7 V
----------------------------------

On the divider the bus sits at tap, 7/8 of out (0.53 to 0.96 V), or at the sink mirror's gate.
The NMOS steering switches with their gates at vdd then had too little overdrive at ss with
1.7 V, and the ss_cold sweep read a 3.2 mV range with a step of -10.9 LSB. Each group and
each sign path now reaches the bus through a transmission gate of lvt devices. The decoder
already gave both levels of every line, so the gate lines did not change.

Supply difference below zero
----------------------------

The supply bench prints the change in supply current from code 0 to the bench's code. At
-63 the DAC's current moves from the dump to the signal path and the change is -0.43 to
+0.40 uA, and signoff fails a figure that meets a lone maximum only by being negative. The row
supply_trim_full_scale therefore bounds the change from -10 to +10 uA, which also holds the
change at most 10 uA above code 0.

Mode-change level check at a full-scale code
--------------------------------------------

The mode-change bench voids a run whose output is not within 1% of 1.1 V. At code 63 the
output sits 12.8 mV high by design, and the run voided at tt. The check now widens by 0.4 mV
a step of the code, twice the largest step that trim_lsb allows, and is unchanged at code 0.

Vectors lost at the next operating point
----------------------------------------

In ngspice each ``op`` starts a new plot, and a vector first made with ``let`` after an op is
gone after the next one, so the first trim search stopped at "no such vector". The search
keeps its figures in control variables (``set``) and the sweep makes its loop vectors before
the first solve.

Power-down
==========

Code 10 pulls vbp to vdd and ng to vss in the bias, cuts the start-up pull-up and holds sn
low, pulls o1 to vss in the OTA, and holds the trim DAC's na low and pg at vdd. The figures
below come from ``signoff sim signoff/botbuf.toml wake`` runs. The wake bench enters
power-down at 1 us from the other mode and releases it at 15 us, and times the release to
the bias within 1% and out within 0.1% of their values at 35 us.

Trim DAC slow to wake
---------------------

With the pulls in the bias and the OTA alone, the schematic woke in 0.45 to 0.87 us at code 0
in fast mode, but in 3.3 to 5.9 us at codes -63 and +63, and in 8.3 to 12.4 us when power-down
was held from a supply ramp. The DAC's pg node carried the gates of 79 units of 1/20 um, about
13 pF, and only the 0.67 uA reference charged it, so pg slewed at about 50 mV/us. Nothing
held pg or na in power-down either. After 14 us pg had drifted only to 0.87 V, because xn2
still conducted a little from na, and that conduction was most of the 0.28 uA power-down
current at tt. After a power-down held from the ramp pg sat at 1.79 V, and out then needed
10.1 us at tt. A code of 5 or more moves out by more than the 0.1% band, so nearly every
trimmed part would miss the wake-up row.

Three trials came first, each at code 63 after a held power-down (tt / ss_hot):

- 64 reference units at the same unit current woke in 2.85 / 3.61 us after the bench's short
  power-down but in 6.8 / 7.5 us after the ramp, because na, fed by 134 nA into about
  96 um2 of gate, became the slowest node.
- The same with a four times faster na stage woke in 4.0 / 4.7 us after the ramp, still set by
  the charge of the 1/20 um units.
- 32 short reference units woke in 1.8 / 2.2 us, which meets the row with less margin than
  the fix.

The fix scales the reference to 64 diode units and 2.7 uA, with xn2 at W/L 4 and 22 kohm
built from the same four bars as two parallel pairs, and feeds na with 0.5 uA through xfeed
and xn1 at their old densities and areas, with the nfets 4 um long. Every unit is now
0.5/10 um, the same W/L on a quarter of the gate area, so the unit mismatch rose from 1.4% to
2.9% sigma. In power-down xpn holds na low and xpp holds pg at vdd, so the DAC wakes from the
same state however long power-down lasts. The schematic now wakes in at most 2.23 us at any
corner, mode and code, after the ramp too. The fast-mode supply current rose by 2.4 uA at tt,
the power-down current fell to 1.4 nA at tt, and the full-scale noise at ss_hot fell by about
0.45 nV/rtHz, because the na stage's thermal noise is smaller at four times the current.

Power-down current read as a missing prefix
-------------------------------------------

With the DAC held, pd_supply read 0.0011 uA at ss_cold, and signoff took a figure more than
three decades under its 10 uA limit for one printed without its unit's prefix and left the
row unmeasured. The current is right, because only leakage flows at -40 C, so the wake bench
lists pd_supply_ua in as_printed.

Implant spacing beside the power-down devices
---------------------------------------------

The vbp pull and the pull-up cut sit 0.27 um from the mirror and from the long pull-up strip.
Their p+ implants then stood under the 0.38 um psdm spacing, and the implant is drawn across
both gaps.


Quiet-mode noise
================

The noise bench sweeps .noise from 1 kHz to 1 GHz and refers each part's output noise at
100 kHz to the input. Its post script finds the parts by their cell and nets in the netlist
that the run used, so the same split holds for the extracted OTA, whose devices are renamed.
The figures below come from ``signoff sim signoff/botbuf.toml noise`` runs in quiet mode.

Trim DAC noise at full scale
----------------------------

With the DAC's reference scaled for the wake-up, the stretch row read 26.86 and
27.27 nV/rtHz at ss_hot at codes -63 and +63 against 26.38 at code 0, so the DAC added 5.0
and 6.9 nV/rtHz in quadrature. Its parts at +63 were the reference chain (4.4, of which the
diode side of the threshold-difference pair, xn1, gave 3.2), the sink mirror (4.8, which only
a positive code uses), its own units (1.8) and the bias block's noise arriving through the
feed copy (1.5 to 1.6). Note that ngspice lists each res_high_po a second and a third time,
as its thermal and 1/f parts, and a sum over every vector counts the resistors twice.

The feed copy and xn1 are now four units each, which halves their noise at the same density,
and two xn2 units on 11 kohm carry 5.4 uA into 128 reference diode units, which keeps the unit
current and cuts the rest of the chain by the root of 2. The sink mirror's sources sit on
110 kohm of res_high_po a side, which drops 0.28 V at full scale at ss_hot and leaves 0.46 V
across the output device. A degeneration of three bars a side (66 kohm) left the +63 code
about 4.0 nV/rtHz above code 0, and five bars took it to 3.8. The DAC now adds 3.5 and
3.8 nV/rtHz, and the fast-mode supply current rose by 4.2 uA. The gate lines are not
filtered, because a pole low enough to help at 100 kHz would hold the trimmed amount back for
tens of microseconds after a wake-up.

Quiet-mode tail raises VGS3
---------------------------

At ss_hot the stretch row read 26.38 nV/rtHz at code 0, of which the mirror gave 18.1, the
divider 15.2 and the pair 11.8. Extra tail units in quiet mode lower the mirror's and the
pair's input-referred noise, but the mirror then carries 50 uA a side against 30 uA, and VGS3
rose by 35 mV at fs_hot with four units and 53 mV with six, not the 15 mV that the plan
expected. With M6 left as it was, o1 fell 35 to 55 mV below d1 and the quiet-mode gain at the
fs_hot crossing fell to 48 to 53 dB. The trials, on the schematic at ss_hot unless named:

- Four tail units alone read 24.17 nV/rtHz with 53.0 dB at fs_hot, and six read 23.50 with
  48.0 dB, M1 117 mV above VDSAT at fs_hot and M5 85 mV above it at sf_cold.
- A 192/2 pair alone read 23.63 with 65.3 dB at fs_hot, but the fast-mode phase margin at
  ff_hot fell to 61.0 degrees.
- Four units with M6 split 120/280 held 64.0 dB at fs_hot but read 24.17, and six units with a
  100/300 split read 23.51 but 61.87 dB at fs_hot.
- A 144/2 pair with four units, drawn and extracted, read 22.51 with a 125/275 split, but
  trim_quiet read 0.312 mV at one sample, and with a 100/300 split trim_quiet held but the
  quiet gain at fs_hot read 61.93 dB.

The split sets o1 against d1 in quiet mode. o1 further below d1 gives more gain at fs_hot and
a larger quiet-mode offset, and o1 closer to d1 the reverse. The kept design has a 144/2 pair,
four tail units (xm5b) behind a 16/0.35 lvt switch on quiet_n (xm12), and M6 split 112.5/292.5
in 11.25 um fingers, so xm6a alone runs at a density where VGS6 rises with VGS3. The noise
reads 22.51 nV/rtHz at ss_hot, the fs_hot crossing's gain 64.5 dB in fast mode, trim_quiet
0.25 mV, and the fast-mode phase margin at ff_hot 63.9 degrees. The quiet gain at fs_hot at
out = 0.6 V peaks sharply in o1 - d1 (62 to 78 dB between -6 and -14 mV on the schematic), so
a later change to M6 or to the mirror must be checked there. The sections "Open-loop gain at
the fs crossing at 85 C" and "Offset budget" above give the sizes of their time (each M6 half
200/0.5, a 96/2 pair).

Whole buffer drawn
------------------

Most notes below come from DRC and LVS in ``signoff run`` of each block's configuration and of
``signoff/botbuf_macro.toml``, run while the blocks and the top level were drawn.

Bias mirror dummy on a drain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The repaired mirror is drawn D A B D in 8/1 fingers. The left dummy has gate and both sides
on vbp and LVS drops it, but the right one shares xm4's drain and has both sides on ng with
its gate on vbp, so netgen kept it and counted five devices against four. The schematic now
holds it as xm4d, an end dummy on ng.

Divider implants between the bars
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each divider bar carried its own npc and psdm enclosure, which left gaps of 0.21 and 0.18 um
between bars 0.4 um apart (npc.2, psdm.1), and the bar array's psdm ended 0.37 um from the
guard ring's. One npc and one psdm box now cover the array and reach into the ring's implant.
Two paths drawn to the outline stuck out by half their width, so they end half a width inside.

Folded bank with its Cc1 gone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cc1_one_unit fault moves two Cc1 units of the folded bank to Cc2, and its rz rail then had
no unit to reach, so ``make layout`` stopped and left the unfaulted GDS in place. ccomp.py now
skips a rail that no unit reaches, and the faulted bank reads 28.5 degrees of fast-mode phase
margin at ff_hot.

Trim DAC contacts and tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap column and the tap bar under the DAC's feed row overlapped, so their contact arrays
merged into one that was not rectangular (licon.1), and the bar now starts where the column
ends. The riser from the sink mirror's source node to its first degeneration bar sat
0.085 um from a mirror source column (m1.2) and moved 0.35 um left. ``via_stack``'s 0.37 um
met2 landing at a trunk came within 0.115 um of the next track, 0.46 um away, in 63 places
(m2.2), so trim.py lands its via2 with its own pad, no taller than the 0.32 um track.

Trim fault on the schematic only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim_sign_swapped fault swapped the sign steering in the schematic alone. Once the rows
ran the drawn DAC, the fault could no longer reach them. The patch now swaps the same gates in
trim.py and in the schematic, and the fault rebuilds the layout.

Trim DAC gate pads beside the decoder's outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The low trim DAC first put its gate pads 1.9 um apart. In a trial build with the earlier
floorplan, where a vertical channel took the decoder's outputs across to the DAC, dac1 to
dac0_n then landed 0.05 to 0.37 um from the decoder's outputs of the same nets. The channel set
two via2 cuts of one net on one trunk that partly overlapped, and DRC of the amplifier found
via2 longer than 0.2 um and closer than 0.2 um (via2.1a, via2.2). The pads now sit 2.04 um
apart. The present floorplan drops each decoder output straight down on met2 and turns it onto
its pad on met3, which needs only that the pads be more than a via's landing apart.

Decoder pins and buffers
~~~~~~~~~~~~~~~~~~~~~~~~

The flow sources the pin script inside a procedure, so its plain variables were local and the
floorplan stopped with ``can't read "width"``; the die size is now kept in global variables.
Timing-driven global placement removed the buffers that synthesis puts on outputs that copy an
input, so dac0 to dac5, quiet and source came out as ``assign`` statements sharing a net with
an input pin. Placement is no longer timing-driven, and ``DONT_BUFFER_PORTS`` with the delay
and clock buffers in ``DONT_USE_CELLS`` keeps the stock flow's port buffers out.

Decoder input pins on nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS of the decoder found four inputs (mode0, trim6, trim5, trim0) floating. The router reached
those pins from the side, at their inner edge, and the routed GDS held the pin boxes only on
datatype 16, which the extraction does not read as metal, so the labels at the pins' centres
sat on nothing. A script run before the final report draws each signal pin's box as wiring of
its net. The first die also put trim0 and pd_n 0.83 um apart at a corner, and the right-hand
pins now start 3.06 um up.

Channel trunks across the decoder's met3 pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decoder's outputs are met3 pins, and the top-level channel takes each down to met2 just
outside the decoder. The first channel put its met3 trunks 0.5 um from the decoder's edge,
across those vias, and LVS of the amplifier found four of the dac*_n lines joined into one net.
DRC passed, because the shapes merged. The channel now keeps its trunks 1.3 um from a side
that has met3 pins.

Notches between channel vias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.3 um met2 branch between two via landings of 0.37 um, 0.03 um apart, left notches that
KLayout and Magic flagged as m2.2. Branches are now as wide as the via landings (0.37 um on
met2, 0.5 um on met4), and trunks 0.5 um.

Gate contacts at the ends of a poly pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rule licon.15 asks npc to enclose each poly contact by 0.1 um, and neither DRC deck
in ``signoff run`` flags a miss of it. A transistor row's npc ended at the gate pad's ends,
while the contacts may sit 0.08 um inside them. That happens when the contacts fill the pad,
as on the OTA's row of thirty 8/1 units on vbp, whose two end contacts had 0.08 um. Each
row's npc now reaches 0.02 um past the pad at both ends.

Settling on the band's edge after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the amplifier extracted whole, the rising step at tt undershot by 1.32 mV (0.12%) at
125 ns, so its 0.1% time read 134 ns, while the model put the undershoot at 1.03 mV and its
time at 107 ns (model_agreement 20.3%). With every capacitor of the amplifier's extraction left
out the transistors read 100.6 ns, and with only those on inn left out 104.0 ns, so the
undershoot comes from the OTA's own capacitance on inn (13.5 fF to the tail and 10.3 fF to d1),
which Cf had not been sized against. Cf grew from a 15.66 um to a 17.0 um square (0.50 to
0.59 pF), and the rising step at tt now settles in about 104 ns. The model then put the late
ringing 20 to 35% below the transistors', and no Cf from 0.50 to 0.59 pF held model_agreement
at all five corners: at 17.0 um it missed at ff_hot on the falling step (model 83.5 ns,
transistors 107.7 ns). The sweep is in the sixth model agreement record, and the terms that the
model lacked are in "Late ringing short in the model" below.

Model block runs without the amplifier's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's block runs took their wiring from the estimated capacitors in ``botbuf_amp``, which
went away with the drawn amplifier. The model bench now reads, for each of the amplifier's own
nets, the capacitance of the amplifier's extraction less what the blocks' extractions hold on
the ports that the net joins (1.3 fF on inn, 7.6 fF on o1, 13.5 fF on out and 22.8 fF on vbp
at tt), and puts it on that net in the OTA's and the divider's runs.

Macro over its area budget
~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro as first drawn measured 239.78 x 150.42 um, 36,067 um2 against a budget of
30,000 um2. The OTA and the 3 by 4 bank set a 240 um upper row, and the lower row was as tall
as the trim DAC (64.7 um) and as wide as the decoder, a channel for its sixteen outputs, the
DAC and the bias. The bank now holds its nine units in three rows of three with no dummy, the
DAC lays its bars in two columns under its array (156.0 x 44.2 um), and the decoder, on a
25.76 x 16.32 um die in the corner under the divider, drops its outputs straight down to the
DAC's pads. The macro is 216.41 x 133.13 um, 28,812 um2 (``doc/records/macro_area.txt``).

Late ringing short in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model rang 20 to 35% less than the extracted macro late in the step, and it did so for a
10 mV step at out as well, so the miss was linear. At ff_hot about out = 0.6 V the transistors'
second lobe reached 1.26 per mil of the step and the model's 0.81, and the transistors kept a
slow tail of 0.10 per mil that decayed with vbp, where the model had almost none. Three terms
were missing from the block runs.

The divider's run had nothing on tap, while the amplifier hangs the trim DAC's output and the
tap wiring there. That capacitance takes some of the lead that Cf gives (0.516 pF read with it
at ff_hot, 0.524 pF without). The divider's run now holds the trim DAC and its decoder on tap,
with vbp held at rest to bias the DAC, and the wiring on tap.

The OTA's entries from vbp into inp and inn (about 0.37 pF at 1 MHz) were dropped from the
capacitance matrix with the stages' transfers. When out moves, M7's gate-drain capacitance kicks
vbp, the tail current and the tail follow, and the pair's gate capacitance sends the current
into inn, where the loop turns it into an error at out through Rf while vbp recovers. The two
entries now stay in the matrix.

The tail current moved with vbp by M7's relative share. M7b carries its current through the
fast-mode switch, so the tail's own share is about 15% larger, the same from 1 to 20 MHz. The
model bench now fits it from o1's current when vbp moves, through the tail's and the mirror's
poles, and prints it as tail_share_per_v.

With the three terms the small step's second lobe reads 1.19 per mil and its slow tail 0.087 per
mil, and model_agreement is met at every corner, 1.2 to 4.4% (the seventh model agreement
record), and at ff_hot and ff_cold on the macro redrawn within its area budget, 1.8 and 1.4%. The falling steps at ff_cold and ff_hot still ring to 0.92 and 1.25 times the band in
the transistors, so their 0.1% times can still jump with a change that moves the ringing by a
few percent.
