Botbuf datasheet
================

Botbuf is a self-biased buffer that drives the 10 pF sample capacitor of an ADC on SKY130.
It takes an input from 0.3 to 0.55 V and gives a non-inverting gain of 2, so the output spans
0.6 to 1.1 V. A 0.25 V step settles to 0.1% within 400 ns from 1.7 to 1.9 V and from -40 to
85 C. The buffer needs only vdd, ground, two static mode pins and seven static trim pins,
because a beta-multiplier reference inside it sets every bias current.

The amplifier is a two-stage Miller OTA. Its first stage is a PMOS pair with an NMOS mirror
load, and its second an NMOS common-source stage with a PMOS current-source load. A divider of
four 5 kohm res_high_po units in each leg (40 kohm in total) sets the gain, and a 0.5 pF MIM
capacitor across the upper leg adds a lead near crossover. A switched MIM compensation bank
and a split second stage give a fast mode and a quiet mode. A current DAC on the divider
trims the input offset.

Block diagram
-------------

::

   mode1, mode0,
   trim6..trim0 ---> [botbuf_ctrl] --> quiet, quiet_n --> M7b drain switch, Cc2 gates
                                  --> pd, pd_n --> pulls in botbuf_bias, botbuf_ota, botbuf_trim
                                  --> sink, source, dac5..dac0, dac5_n..dac0_n --> botbuf_trim

   [botbuf_bias] --vbp--> [botbuf_ota] --o1--+--[botbuf_ccomp: Rz, Cc1, Cc2]--+
    beta multiplier        ^       ^          |                                |
    and start-up     inp --+       |          +------ M6 / M7 second stage ----+--> out --> 10 pF
                                   |                                           |
                                   +---- inn ---- [botbuf_fb: Rf || Cf, Rg] <--+
                                                         ^ tap, one unit below out
                      vbp --> [botbuf_trim: 63 units] ---+

Every block is drawn, and the buffer is one hard macro, 216.41 x 133.13 um, with a LEF abstract
for integration (see Layout).

Ports
-----

The subcircuit is ``botbuf vdd vss inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1
trim0``.

======  =========  ====================  ==================================================
Port    Direction  Range                 Function
======  =========  ====================  ==================================================
vdd     supply     1.7 to 1.9 V          supply of every block
vss     supply     0 V                   ground and substrate
inp     input      0.3 to 0.55 V         signal input, gain of 2 to out
out     output     0.6 to 1.1 V          drives the 10 pF sample capacitor
mode1   input      0 V or vdd, static    mode code, high bit
mode0   input      0 V or vdd, static    mode code, low bit, quiet when high
trim6   input      0 V or vdd, static    trim sign, high lowers out
trim5   input      0 V or vdd, static    trim magnitude, 32 steps
trim4   input      0 V or vdd, static    trim magnitude, 16 steps
trim3   input      0 V or vdd, static    trim magnitude, 8 steps
trim2   input      0 V or vdd, static    trim magnitude, 4 steps
trim1   input      0 V or vdd, static    trim magnitude, 2 steps
trim0   input      0 V or vdd, static    trim magnitude, 1 step
======  =========  ====================  ==================================================

Modes
-----

The mode decoder asserts quiet whenever mode0 is high, and power-down for code 10 alone.

=====  =====  ==========================  ================  ============  ======================
mode1  mode0  Mode                        Compensation      Tail current  Second-stage current
=====  =====  ==========================  ================  ============  ======================
0      0      fast                        Cc1 = 3 pF        60 uA         200 uA
0      1      quiet                       Cc1 + Cc2 = 9 pF  100 uA        100 uA
1      0      power-down                  none              none          none
1      1      reserved, decoded as quiet  9 pF              100 uA        100 uA
=====  =====  ==========================  ================  ============  ======================

Use fast mode for conversion. Quiet mode has a lower crossover (4.54 against 8.51 MHz at tt,
from the loopgain bench runs of ``make plots`` on the tree of commit 202f865, extracted macro)
and a larger phase margin. It draws 100 uA less in the second stage and 40 uA more in the
tail, which lowers the input noise, so it draws about 60 uA less in total. Power-down turns every
current off between frames, and is described in its own section below.

The legal codes are 00, 01 and 10. A change between fast and power-down, or between fast
and quiet, moves one pin. A change between quiet and power-down moves both, and while the pins
are skewed the code passes through 00 or 11, both of which keep the buffer running. A change
between two legal codes therefore never passes through power-down. Only a change between 00
and the reserved 11 can pass through 10, so avoid it.

Integration
-----------

Supply
   Supply Botbuf from 1.7 to 1.9 V. The fast-mode supply current is 284.4 uA at tt, divider
   and trim DAC included (supply bench, extracted macro, in the sign-off run of commit 79a1dc6). The
   reference starts from the supply itself, so you need no enable or start-up pulse. The
   start-up figures below are for a ramp from 0 V in 10 us. Power-down (code 10) draws
   nanoamperes and wakes within 2.4 us, as described below.

Input
   Drive inp from a source of up to 1 kohm. Every figure in this datasheet was taken with
   1 kohm in series and 1 ns edges. The input sees the gate of a PMOS pair transistor
   (144/2 um), so it draws no DC current.

Output
   Connect out to the sample capacitor, which is 10 pF at nominal and spans 8.9 to 11.2 pF
   over the capacitor corners. The stability and settling figures hold for that load.

Macro
   Place Botbuf as the hard macro ``botbuf``, 216.41 x 133.13 um, from ``build/gds/botbuf.gds``
   with its LEF abstract ``build/lef/botbuf.lef``, both written by ``make layout``. vdd, vss
   and the mode and trim pins are met3 pins at the left edge, and inp a met3 pin and out a
   met4 pin at the top edge. Every other shape lies under
   obstructions up to met4, so route over the macro on met5 only.

Mode and trim pins
   Tie mode1, mode0 and trim6 to trim0 to vss or vdd, or drive them from static logic. The benches drive
   them through 1 kohm with 1 ns edges. A change of mode disturbs the output for up to 0.6 us
   (see below), so change the mode only between conversions.

Settling
   In fast mode a 0.25 V input step that moves out from 0.6 to 1.1 V, or back, settles to
   0.1% of its final value within 149.9 ns at every corner. The time is measured from the
   input edge's midpoint (settle bench, extracted macro, in the sign-off run of commit
   79a1dc6).

   =========  ===========  ===========
   Corner     Rise (ns)    Fall (ns)
   =========  ===========  ===========
   tt         103.6        110.3
   ss_cold    149.9        142.1
   ss_hot     124.0        130.9
   ff_cold    110.9        84.2
   ff_hot     103.5        107.2
   =========  ===========  ===========

Start-up
   The bias reference reaches its final state before the 10 us supply ramp ends, at every
   corner. v(nr) comes within 1% of its final value at a supply of 1.628 V (ss_hot) to
   1.840 V (ff_cold), below the final supply of each corner (startup bench, extracted macro,
   in the sign-off run of commit 79a1dc6).

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high resistor and capacitor
values), ss_hot (ss, 1.7 V, 85 C, high), ff_cold (ff, 1.9 V, -40 C, low) and ff_hot (ff,
1.9 V, 85 C, low).

Mode-change recovery
--------------------

In fast mode both plates of Cc2 sit at out. A change to quiet mode connects its top plate to
the compensation node, which sits about 0.55 V below out at the top of the output range. The
charge that Cc2 takes then kicks the first stage's output, and the loop must recover. The
kick is largest at out = 1.1 V. When the mode changes back,
M7b and the second half of M6 turn on together, and the output moves only by tens of
millivolts.

The mode_change bench holds inp at 0.55 V (out = 1.1 V), switches mode0 from 0 to vdd at
1 us and back at 6 us, and measures each recovery from the mode edge's midpoint to the last
exit of out from 0.1% of its final value. The figures come from the sign-off run of commit
79a1dc6, with the amplifier and the divider extracted.

=========  ====================  =====================  ==================  ===================
Corner     Fast to quiet (us)    Quiet to fast (us)     Kick to quiet (mV)  Kick to fast (mV)
=========  ====================  =====================  ==================  ===================
tt         0.349                 0.066                  364                 46
ss_cold    0.570                 0.081                  302                 30
ff_hot     0.196                 0.077                  404                 65
=========  ====================  =====================  ==================  ===================

Allow at least 0.6 us after a change to quiet mode, and 0.1 us after a change to fast mode,
before you take a sample. The project's function bench samples 2 us after every change.

Noise
-----

The input noise comes from three parts: the NMOS mirror M3/M4, the divider, whose 40 kohm the
specification fixes, and the PMOS pair. Quiet mode joins four more units to the tail, which
raises the pair's gm and lowers both the pair's and the mirror's noise referred to the input.
The noise row is taken at 100 kHz in quiet mode, and the noise bench refers each part's
output noise to the input by the gain. The table gives the parts in nV/rtHz at code 0 (noise
bench, extracted macro, in the sign-off run of commit 79a1dc6). The parts add in power.

==================  ============  ============
Part                tt            ss_hot
==================  ============  ============
M3/M4 mirror        11.45         13.63
M1/M2 pair          8.00          9.31
divider             12.87         15.20
trim DAC            0.002         0.002
everything else     0.14          0.19
total               18.99         22.44
==================  ============  ============

At a full-scale code the trim DAC adds its reference chain's and, for a positive code, its
sink mirror's noise. At ss_hot it gives 3.15 nV/rtHz at -63 and 3.47 at +63, and the total
reads 22.72 and 22.75. The bias block's noise then reaches tap through the DAC too, and
"everything else" rises to about 1.6 nV/rtHz.

The integrated output noise from 1 kHz to 1 GHz is an estimate from the same .noise run,
to compare with the ADC's LSB. It reads 108.9 uV rms at tt and 113.0 uV rms at ss_hot in
quiet mode, and 166.5 and 171.8 uV rms in fast mode, whose wider bandwidth lets more of the
divider's and the amplifier's noise through. Fast mode's spot noise at 100 kHz is 20.7 nV/rtHz
at tt and 24.5 at ss_hot, because its tail is smaller (noise bench runs of ``make plots`` on the
tree of commit 202f865, extracted macro).

.. figure:: plots/noise.png

   Input-referred noise density from 1 kHz to 100 MHz in fast and quiet mode at tt and
   ss_hot, at code 0 (noise bench).

Power-down
----------

Code 10 turns every current in Botbuf off, for the time between frames. The bias pulls vbp to
vdd, which stops every PMOS current source in the OTA and the trim DAC, and pulls the
reference's ng to vss. The start-up pull-up is cut and the injector's gate is held low, so
nothing conducts between the two pulls. The OTA pulls o1 to vss, which holds M6 off, so out
has no driver and the divider's 40 kohm discharges the sample capacitor. The trim DAC holds
its reference nodes, so it wakes from the same state however long power-down lasts. The
decoder keeps its static inputs, and its logic draws only leakage.

When power-down is released, the reference restarts from its zero-current state through its
own start-up branch, with the supply already up, and the DAC's reference follows the bias.
You need no pulse or sequence for this. The wake-up time runs from the middle of the release
edge on the mode pins to the later of the bias within 1% and out within 0.1% of their final
values.

The wake bench runs the buffer with inp at 0.55 V (out = 1.1 V) in the other mode, enters
power-down at 1 us, and releases it at 15 us into the mode under test. It takes the
power-down current as the mean from 12 to 15 us. The figures come from the sign-off run of
commit 79a1dc6, with the amplifier and the divider extracted. Each wake-up figure at a
full-scale code is the worse of -63 and +63.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-down current (nA)
     - Wake-up into fast, code 0 (us)
     - Wake-up into quiet, code 0 (us)
     - Wake-up into fast, full scale (us)
     - Wake-up into quiet, full scale (us)
   * - tt
     - 2.2
     - 0.86
     - 0.98
     - 1.70
     - 1.73
   * - ss_cold
     - 1.2
     - 1.18
     - 1.57
     - 2.26
     - 2.30
   * - ss_hot
     - 6.3
     - 1.15
     - 1.31
     - 2.07
     - 2.12
   * - ff_cold
     - 1.3
     - 0.62
     - 0.71
     - 1.39
     - 1.41
   * - ff_hot
     - 273
     - 0.68
     - 0.69
     - 1.31
     - 1.33

At ff_hot the current is the decoder's and the devices' leakage. A power-down held from a
supply ramp and released 5 us after the ramp's end wakes as fast as one entered from a running
part (1.18 us at ss_cold into fast mode). With device mismatch, 16 samples each at ss_cold and
ff_hot woke into fast mode within 1.10 to 1.25 us and 0.64 to 0.71 us.

Allow 2.5 us after the release before you take a sample, at any trim code. The project's
function bench samples 5 us after the release, and out reads 0.08 mV (ff_cold) to 6.7 mV
(ff_hot) at the end of its 4 us power-down span, in the same run.

Offset trim
-----------

Seven static pins trim the input offset. trim6 is the sign and trim5 to trim0 the magnitude,
so the code runs from -63 to +63 in steps of about 0.104 mV at tt. A current DAC of 63 equal
units sources or sinks the magnitude's current at the divider node one unit below out, where
2.5 kohm turns it into an offset without unbalancing the input pair. Magnitude 0 puts no
current into the divider whatever the sign, so code 0 (all pins low) is the untrimmed part,
and every other figure in this datasheet is taken there.

=====  ============  ============================  ==========================================
trim6  trim5..trim0  Code                          Effect on v(out)/2 - v(inp)
=====  ============  ============================  ==========================================
0      0             0, untrimmed                  none
0      1 to 63       +1 to +63                     raised by the code times one LSB
1      0             -0                            none, the same as code 0
1      1 to 63       -1 to -63                     lowered by the magnitude times one LSB
=====  ============  ============================  ==========================================

A positive code raises out and a negative code lowers it. The DAC's unit current is a
voltage over res_high_po, so the step follows the divider's own resistor over process and
temperature, and the trim_residual_temp row holds its drift together with the offset's own.

The table gives the sweep of every code at nominal matching, fast mode and inp = 0.425 V
(trim_sweep bench, the amplifier and the divider extracted, in the sign-off run of commit
79a1dc6).

=========  =================  =================  ===================  ==============
Corner     Average LSB (mV)   Largest step (mV)  Full-scale shift     Steps (LSB)
                                                 (mV, smaller side)
=========  =================  =================  ===================  ==============
tt         0.104              0.107              6.50                 0.99 to 1.03
ss_cold    0.098              0.101              6.16                 0.96 to 1.03
ss_hot     0.101              0.104              6.36                 0.98 to 1.03
ff_cold    0.105              0.108              6.59                 0.98 to 1.03
ff_hot     0.109              0.112              6.87                 0.99 to 1.03
=========  =================  =================  ===================  ==============

The full-scale shift is the smaller of the shifts from code 0 to -63 and to +63. The
untrimmed offset sigma reads 0.81 to 1.15 mV across the project's 30-sample draws, so the range
covers more than 5 sigma at every corner.

Find the code at 27 C in fast mode with the input at 0.425 V, as the trim bench does:

1. Set code 0 and read the offset, v(out)/2 - v(inp).
2. Set trim6 high if the offset is positive, low otherwise.
3. From trim5 down to trim0, set each bit and read the offset again. Keep the bit while the
   offset keeps the sign that it had at code 0, and clear it otherwise.
4. Read the offset at the code found and at the next code up (magnitude plus one, if it is
   below 63), and keep the one with the smaller offset.
5. Store the code in the chip's own memory and drive the seven pins from it. Botbuf holds no
   register.

Never treat trim6 as a magnitude bit. At magnitude 0 it changes nothing, so a search that
keeps it unless the offset crosses zero always keeps it.

On 16 mismatch samples at tt, the offsets at 27 C ranged from -2.22 to +0.95 mV untrimmed, and
the search left at most 0.047 mV. With the code held, the residual reads at most 0.149 mV at
-40 or 85 C, and at most 0.244 mV in quiet mode, because quiet mode has a systematic offset of
its own (its larger tail and its single M6 half set o1 a few millivolts from d1). The function
sequence from a supply ramp reads at most 0.127% at each sample's code. The untrimmed offsets
move by +0.08 to +0.13 mV from 27 to -40 C and by -0.08 to -0.11 mV from 27 to 85 C, the same
way for every sample (trim bench, extracted macro, in the sign-off run of commit 79a1dc6).

A full-scale code costs almost nothing elsewhere: the open-loop gain stays within 0.5 dB of
code 0, both phase margins within 1.0 degree, the supply current within 0.5 uA and the
start-up, mode-change and wake-up times within their rows. PSRR falls from 65 to 69 dB to 54
to 57 dB at 10 kHz, because the DAC's current moves with the supply by about 10% a volt. A
full-scale code adds about 1 us to the wake-up from power-down, because out waits for the
DAC's reference to settle.

.. figure:: plots/trim_sweep.png

   Offset against the signed trim code at tt, ss_cold and ff_hot, with each step in that
   sweep's average LSB below (trim_sweep bench).

Electrical characteristics
--------------------------

Every figure below comes from the ``signoff run`` of ``signoff/botbuf.toml`` that ``.ci/run``
made on a clean clone of commit 79a1dc6. The amplifier, with its bias, OTA, compensation bank,
trim DAC, decoder and wiring, is simulated from its extraction as one cell and the divider from
its own (Magic, capacitance only). Every figure is taken at trim code 0 unless the
condition names a trim. Each figure is the worst over the corners named under
Integration, unless the condition names one corner.

.. list-table::
   :header-rows: 1
   :widths: 30 30 12 16 12

   * - Characteristic
     - Condition
     - Limit
     - Worst figure
     - At
   * - Gain error, whole buffer
     - from a 10 us supply ramp, inp 0.3, 0.425 and 0.55 V, each mode
     - 1 %
     - 0.151 %
     - ff_hot
   * - Open-loop gain
     - divider and 10 pF attached, both modes, out 0.6 to 1.1 V
     - 60 dB
     - 66.15 dB
     - ss_cold
   * - Phase margin, fast mode
     - 10 pF, closed-loop probe
     - 50 deg
     - 66.19 deg
     - ff_hot
   * - Phase margin, fast mode, mismatch
     - 16 samples
     - 50 deg
     - 65.13 deg
     - ff_hot
   * - Phase margin, quiet mode
     - 10 pF, closed-loop probe
     - 50 deg
     - 82.35 deg
     - ff_cold
   * - Settling to 0.1%, rising
     - 0.25 V input step, out 0.6 to 1.1 V, fast mode
     - 400 ns
     - 149.9 ns
     - ss_cold
   * - Settling to 0.1%, falling
     - out 1.1 to 0.6 V, fast mode
     - 400 ns
     - 142.1 ns
     - ss_cold
   * - Bias start-up
     - to 99% after a 10 us supply ramp from 0 V, also 16 mismatch samples at ss_cold and
       ff_hot
     - 10 us
     - 0 us
     - every corner
   * - Input offset, sigma
     - untrimmed, 30 mismatch samples; other 30-sample draws read up to 1.15 mV
     - 3 mV
     - 0.81 mV
     - tt
   * - PSRR, vdd to out
     - 10 kHz, fast mode
     - 45 dB
     - 65.00 dB
     - ss_hot
   * - Supply current
     - fast mode, divider included
     - 500 uA
     - 284.4 uA
     - tt
   * - Input noise (goal, not guaranteed)
     - 100 kHz, quiet mode, divider included
     - 25 nV/rtHz
     - 22.44 nV/rtHz
     - ss_hot
   * - Recovery, fast to quiet
     - out = 1.1 V, to 0.1%
     - 2 us
     - 0.570 us
     - ss_cold
   * - Recovery, quiet to fast
     - out = 1.1 V, to 0.1%
     - 2 us
     - 0.089 us
     - ss_hot
   * - Model against transistors
     - 0.1% settling time, worse edge
     - 15 %
     - 4.54 %
     - ss_hot
   * - Trim step
     - largest step of a sweep of every code
     - 0.2 mV
     - 0.112 mV
     - ff_hot
   * - Trim range
     - smaller shift from code 0 to -63 or +63
     - 5 mV
     - 6.16 mV
     - ss_cold
   * - Trim steps in LSB
     - each step in the sweep's average LSB
     - 0.5 to 2
     - 0.958 to 1.030
     - ss_cold
   * - Trim residual, 27 C
     - 16 mismatch samples, each at its own code, inp = 0.425 V
     - 0.2 mV
     - 0.047 mV
     - tt
   * - Trim residual, -40 and 85 C
     - the same codes held
     - 0.5 mV
     - 0.149 mV
     - tt
   * - Trim residual, quiet mode
     - the same codes in quiet mode
     - 0.3 mV
     - 0.244 mV
     - tt
   * - Gain error, trimmed
     - function sequence from a supply ramp, each sample at its own code
     - 1 %
     - 0.127 %
     - tt
   * - Open-loop gain, full-scale trim
     - codes -63 and +63, as above
     - 60 dB
     - 65.71 dB
     - ss_cold
   * - Phase margins, full-scale trim
     - codes -63 and +63, fast and quiet mode
     - 50 deg
     - 65.40 deg, 81.65 deg
     - ff_hot, ff_cold
   * - PSRR, full-scale trim
     - codes -63 and +63
     - 45 dB
     - 53.85 dB
     - ss_cold
   * - Supply current change, full-scale trim
     - codes -63 and +63 against code 0
     - +-10 uA
     - -0.43 uA
     - ff_hot
   * - Recovery after a mode change, full-scale trim
     - codes -63 and +63, to quiet and to fast
     - 2 us
     - 0.583 us, 0.088 us
     - ss_cold, ss_hot
   * - Input noise, full-scale trim (goal)
     - codes -63 and +63, as above
     - 25 nV/rtHz
     - 22.75 nV/rtHz
     - ss_hot
   * - Power-down current, typical
     - code 10, mean over 3 us after the pulls have settled
     - 1 uA
     - 0.0022 uA
     - tt
   * - Power-down current
     - the same
     - 10 uA
     - 0.273 uA
     - ff_hot
   * - Wake-up into fast mode
     - from the release of code 10 to the bias within 1% and out within 0.1%
     - 5 us
     - 1.18 us
     - ss_cold
   * - Wake-up into quiet mode
     - the same
     - 5 us
     - 1.57 us
     - ss_cold
   * - Wake-up, mismatch
     - into fast mode, 16 samples at ss_cold and at ff_hot
     - 5 us
     - 1.25 us
     - ss_cold
   * - Wake-up after a supply ramp
     - code 10 held through a 10 us ramp, released 5 us after it, into fast mode
     - 5 us
     - 1.18 us
     - ss_cold
   * - Wake-up, full-scale trim
     - codes -63 and +63, into fast and quiet mode
     - 5 us
     - 2.26 us, 2.30 us
     - ss_cold

The noise goal is met at every corner (15.22 to 22.44 nV/rtHz at code 0), and bias start-up
at both full-scale trim codes is 0 us at every corner. The model's agreement is met at every
corner (1.43 to 4.54%, see Behavioural model).

The decoder is checked by its own testbench in Icarus, which finds no failure over all 512
codes of the nine pins, every change of one pin and a start with floating pins. Routed through
the stock OpenROAD flow on sky130hd with its own power grid, it has 5.05 ns of setup slack at
the slow corner and 1.12 ns of hold slack at the fast one, against a 10 ns virtual clock with a 5% derate, and no
routing, antenna or unrouted-net violation.

Behavioural model
-----------------

``botbuf/model.py`` models the buffer from its nodal equations: the pair splitting the tail
current as its measured DC transfer says, the tail's pole and its charge, the mirror's diode
node, the second stage's current against v(o1) and v(out), Rz and Cc, the divider with its lead
capacitor, the load and the bias line. It also carries the trim DAC's load on tap, vbp's
coupling under the pair's gates and the tail's own share of the bias. It gives the settling of
a step with slewing, the loop gain, the DC transfer and so the gain error and offset, and the
input noise as the sum of the pair's, the mirror's and the divider's white and 1/f parts. Every
parameter is fitted at the corner from block simulations of the extracted blocks, with the
capacitance that the amplifier's wiring adds on each of its nets, which the model bench of
``signoff/botbuf.toml`` runs: one set for each edge of the fast mode, about the level where the
step ends, and one for the quiet mode. The same run prints the model's figures beside the
transistors', here from the sign-off run of commit 79a1dc6:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Settling, rise, model / transistors (ns)
     - 106.5 / 103.6
     - 152.3 / 149.9
     - 129.7 / 124.0
     - 112.5 / 110.9
     - 105.1 / 103.5
   * - Settling, fall, model / transistors (ns)
     - 109.6 / 110.3
     - 141.9 / 142.1
     - 128.1 / 130.9
     - 83.8 / 84.2
     - 105.4 / 107.2
   * - Phase margin, fast mode, model / transistors (deg)
     - 70.0 / 70.6
     - 72.1 / 73.4
     - 72.5 / 73.2
     - 66.8 / 67.6
     - 66.0 / 66.2
   * - Phase margin, quiet mode, model / transistors (deg)
     - 85.4 / 85.0
     - 84.4 / 84.3
     - 87.4 / 87.1
     - 82.7 / 82.4
     - 84.7 / 84.1
   * - Gain error, model / transistors (%)
     - -0.070 / -0.062
     - -0.079 / -0.068
     - -0.072 / -0.064
     - -0.067 / -0.060
     - -0.067 / -0.048
   * - Offset, model / transistors (mV)
     - 0.28 / 0.24
     - 0.52 / 0.45
     - 0.30 / 0.26
     - 0.27 / 0.22
     - 0.06 / -0.05
   * - Noise at 100 kHz, quiet, model / transistors (nV/rtHz)
     - 18.97 / 18.99
     - 17.24 / 17.28
     - 22.41 / 22.44
     - 15.19 / 15.22
     - 19.73 / 19.74

model_agreement is met at every corner. Its worst figure is 4.54%, on the rising step at
ss_hot.

The offset here is the systematic one at nominal matching, taken as out = gain (inp +
offset). At tt the model's noise splits into 11.5 nV/rtHz from the mirror, 12.9 from the
divider and 7.8 from the pair. ``make records`` runs the model for what CI does not: settling against
the sample capacitor from 5 to 15 pF, and the gain error across the input range, at tt,
ss_cold and ff_hot. Its results on the drawn macro are in ``doc/model_records.txt``, which names
the commit that they ran on.

Typical curves
--------------

Every curve below was drawn by ``make plots`` from its own ``signoff sim`` runs of
``signoff/botbuf.toml`` on the tree of commit 202f865, with the amplifier and the divider
extracted from their layout.

.. figure:: plots/step_response.png

   Fast-mode response to the 0.25 V input step at tt, ss_cold and ff_hot, with the error in
   percent of the final value and the 0.1% band below (settle bench).

.. figure:: plots/loop_gain.png

   Loop gain of the closed loop, measured with a Tian probe, in fast and quiet mode at tt,
   with the crossover and the phase margin marked (loopgain bench).

.. figure:: plots/startup.png

   Bias resistor voltage v(nr) through the 10 us supply ramp at all five corners, with the
   supply at which it comes within 1% of its final value (startup bench).

.. figure:: plots/mode_change.png

   Output at 1.1 V through a change from fast to quiet mode and back at tt, with the error
   beside the 0.1% band and the mode0 pin (mode_change bench).

.. figure:: plots/wake.png

   Output and v(nr) after power-down is released into fast mode at tt, at code 0 and at
   code +63, with the error beside the 0.1% band (wake bench).

.. figure:: layout.png

   The macro, rendered from its GDS by ``make picture``: the trim DAC and the bias in the lower
   row, the divider over the decoder, the OTA and the compensation bank in the upper row, and
   the channel of wires between them.
