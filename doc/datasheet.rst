=========================================
Daysine switched-capacitor sine generator
=========================================

1. Description
==============

Daysine is a hard macro for a SKY130 optical-transceiver chip. From a
1 MHz clock it drives a 62.5 kHz sine of 1.2 V peak differential, at
amplitude code 7, into the module's diagnostic-monitor ADC for
in-field self-test, and then sleeps. The sine is built by stepped
feedback capacitance. A fully differential sine-step stage switches
nested groups of a MIM-capacitor array, so that each of the 16 charge
transfers of a period lands on sin((k + 1/2) pi / 8), and an amplitude
stage scales the staircase by G/4 and holds each level for a whole
clock period. The unit counts round the sine to 0.105 % of full scale,
with no trim.

The sine-step stage runs on a recycling folded-cascode OTA (OTA1), and
the amplitude stage on a two-stage Miller OTA (OTA2) with a class-AB
load and switched-capacitor common-mode control, whose inputs sit at
vcmi, one follower voltage below vcm. The macro contains a cascode
current reference with a start-up branch, a non-overlapping two-phase
clock generator, level shifters from the digital to the analog supply,
and a sequencer in sky130_fd_sc_hd cells.

2. Block diagram
================

The blocks and their main signals are drawn below. LS marks a
vddd-to-vdda level shifter.

::

              vdda                                               vddd
               |                                                  |
  pd ---+---------------LS--> BIAS (start-up, pd) --ib1, ib2--> OTA1, OTA2
        |
  clk --+-> CLKGATE (vddd) --LS--> CLKGEN --p1 p1a p2 p2a--+--> both stages
        |                                                  |
        +-> SEQ (sky130_fd_sc_hd on vddd) <------ p1 ------+
  gain[2:0] -> | sel pol hold1 hold2 gain_q --LS--> switch decoders
               | ready
  refp --1k--> SINESTEP: Cin 44 u -> OTA1, groups 127/23/7/39 u --> v1p/v1n
  refn --1k-->   offset stored in p1, charge transfer in p2            |
  vcm  ------->                                                      v
               AMPSTAGE: CS 1/2/4 u -> OTA2, CF 4 u, CH 4 u, output gates --> outp/outn

Unit Cu1 is a 5 um x 5 um cap_mim_m3_1 (53 fF) and Cu2 a 12 um x 12 um
one (295 fF).

3. Pins
=======

The pins of daysine_top are listed in the following table.

=========  =========  =============  ==============================================
Pin        Direction  Level          Function
=========  =========  =============  ==============================================
vdda       supply     1.7 to 1.9 V   analog supply
vddd       supply     1.7 to 1.9 V   sequencer and clock gate supply
vss        ground     0 V            common ground
clk        input      vddd           1 MHz clock, 50 % duty
pd         input      vddd           power-down, high sleeps, asynchronous
gain0..2   input      vddd           amplitude code G, taken at step 0
vcm        input      vdda / 2       common-mode voltage
refp       input      vcm + 0.3 V    reference, through the module's 1 kOhm
refn       input      vcm - 0.3 V    reference, through the module's 1 kOhm
outp       output     vcm +/- 0.6 V  sine to the ADC, 1 pF load
outn       output     vcm +/- 0.6 V  sine to the ADC, 1 pF load
ready      output     vddd           high from the first valid period
=========  =========  =============  ==============================================

pd is the sequencer's only reset. Hold it high until vdda and vddd
are both up: with pd low while the supplies ramp, the sequencer's
flops start in any state and ready can rise before the first valid
period.

Code G gives an output of G/4 of the stage-1 staircase. Codes 2 to 7
are specified. Code 1 gives a quarter and code 0 mutes the output,
and neither is specified.

4. Operation and timing
=======================

4.1 Clock phases
----------------

p1 follows clk high and p2 clk low, through the clock gate, a level
shifter and the clock generator, with a non-overlap gap and early
copies p1a and p2a that open the bottom-plate switches first. The
phases do the following in each clock period.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Phase
     - Sine-step stage
     - Amplitude stage
   * - p1
     - OTA1 is in unity gain, Cin takes the reference of the current
       polarity, and the selected groups store the OTA1 offset.
     - CS gives its charge to CF, and CH samples the output.
   * - p2
     - Cin returns to vcm and its charge moves onto the selected
       groups, now from the OTA1 input to its output.
     - CS samples the stage-1 level, CF rests at vcm, and CH alone
       holds the output.

The sequencer is clocked by p1. sel changes on the rising edge of p1,
and pol on the falling edge of p1 half a cycle before its step. In
each quarter period step 0 closes s1 to s4, step 1 s2 to s4, step 2
s3 and s4 and step 3 s4 alone, and the order then runs back. The
stage-1 level of step k is sampled by CS at the end of its p2 and
reaches the pins in the p2 that follows, so the output lags the
stage-1 level by one clock period.

4.2 Wake-up
-----------

When pd falls, the sequencer leaves reset through two flops on p1 and
counts 12 wake cycles with both stages held in reset, their
common-mode capacitors precharged and the pins clamped to vcm. The
following events follow the release.

=========================================  ================================
Event                                      Time after pd falls
=========================================  ================================
bias currents within 5 % of their value    bias_startup in section 5
reset leaves the sequencer                 second rising edge of p1
hold1 falls, stage 1 starts at step 0      after 12 more cycles
hold2 falls, the clamp opens               when p1 falls in step 0
ready rises                                one cycle later, 15.5 to 16.5 us
end of the first valid period              wake_time in section 5
=========================================  ================================

The ready times are those of the chip bench with pd released at three
phases of clk, run outside CI at commit 938c493 and recorded in
doc/release_phases.rst.

4.3 Gain code
-------------

The gain pins pass a two-flop synchroniser on p1. When p1 falls in
step 0, the code is taken only if the last two synchronised samples
agree, and otherwise the previous code stays for another period. A
code on the pins at the rising edge of p1 that starts step 14 is
applied from the next step 0.

4.4 Drive window
----------------

The output pins are driven by the amplitude stage only during a drive
window in p2. For the rest of each period the pins hold their level on
their own load, with no driver, so an ADC must acquire within the drive
window and release the pins before it ends. The window is given in the
following table, measured in the drive bench of the run of section 5
at 1 MHz from the falling edge of clk.

==============================  =====  =====  =====
Edge (ns after clk falls)       tt     slow   fast
==============================  =====  =====  =====
pins driven from                88.5   108.8  74.9
p2 ends, pins released          512.1  515.3  510.1
==============================  =====  =====  =====

With a 0.5 pF sampling capacitor on each pin, reset to vcm and
acquiring for the last 100 ns before clk rises, the acquired levels at
code 7 are within the figures of drive_window in section 5. A
capacitor left at the opposite of the sample it takes draws twice the
charge, and the odd steps acquired that way are within the figures of
drive_window_opposite. A capacitor left at the opposite peak, as
another channel of the ADC may leave it, pulls the pins furthest, and
the odd steps acquired that way are within the figures of
drive_window_peak. The same capacitor acquiring late in p1, while
the pins float, takes about a third off the level (32.5 to 32.6 %).
Other acquisition windows have not been simulated.

5. Electrical characteristics
=============================

The figures below come from `signoff run` of both configurations in
.ci/run on a clean clone of commit 4a4508a on 2026-12-25. Conditions
are code 7, references of 0.6 V differential through 1 kOhm, vcm at
vdda / 2 and 1 pF on each pin. The corners are tt (1.8 V, 27 C), slow
(ss, 1.7 V, -40 C, high R and C) and fast (ff, 1.9 V, 85 C, low R and
C). The view says whether a figure comes from the model, from
schematics, or with the sine-step stage extracted from its layout. The
limits are the specification's, and the project's own rows are marked
(project).

The figures at each corner are listed in the following table.

=================================================  ======================  ================  ================  ======  ============
Figure                                             Limit                   View              tt                slow    fast
=================================================  ======================  ================  ================  ======  ============
Sine-step stage level error (sine_levels)          <= 0.5 % of FS          extracted         0.0935            0.1291  0.0939
Same, 5 mismatch samples (sine_levels_mismatch)    <= 0.5 % of FS          extracted         0.0891 to 0.0959
Amplitude code gain error (amplitude_codes)        <= 1 %                  schematic         0.076             0.038   0.117
Same, 5 mismatch samples                           <= 1 %                  schematic         0.063 to 0.090
Macro level error, code 7 (function_typical)       <= 0.5 % of FS          extracted stage   0.0949            0.0903  0.0912
Fundamental, peak differential (function_corners)  1.164 to 1.236 V        extracted stage   1.2051            1.2050  1.2047
Output rest error (rest_at_common_mode)            <= 10 mV                extracted stage   3.77              4.77    3.35
Wake time (wake_time)                              <= 40 us                extracted stage   31.26             31.26   31.26
Running power, both supplies (running_power)       <= 180 uW               extracted stage   171.4             115.8   243.7
Power-down current of vdda, vddd 1.7 and 1.9 V     <= 200 nA (50 stretch)  extracted stage                             12.83, 12.83
Phase margin, sine-step stage                      >= 60 deg               schematic         89.0              96.6    86.9
Phase margin, amplitude stage                      >= 60 deg               schematic         82.7              83.9    79.1
Phase margin, common mode, worst                   >= 45 deg               schematic         60.2              63.2    56.2
Bias start-up after pd release                     <= 5 us                 schematic         1.31              1.76    0.95
Harmonics 2 to 7, worst of 32 draws (harmonics)    >= 50 dB (60 stretch)   model             64.69             64.72   64.68
SNR, DC to 500 kHz, estimate (snr)                 >= 64 dB                model             62.17 miss        62.88 miss  60.87 miss
Model against extracted levels (model_agreement)   <= 0.1 % of FS          model, extracted  0.0162            0.0802  0.0217
Sequencer bench mismatches (sequencer_bench)       0                       RTL and routed    0
Unknown outputs after reset (sequencer_reset)      0                       RTL and routed    0
Routing violations (sequencer_routed)              0                       routed            0
Worst slack, 5 % derate (sequencer_slack)          >= 0 ns                 routed            0.107
Netlists not proven equivalent (project)           0                       routed            0
OTA1 gain at vcm (project)                         >= 66 dB                schematic         72.2              71.9    71.8
OTA2 gain at vcm (project)                         >= 66 dB                schematic         74.4              74.5    72.0
OTA1 gain at 0.4 V a side (project)                >= 60 dB                schematic         70.6              70.5    70.1
OTA2 gain at 0.3 and 0.6 V a side (project)        >= 60 dB                schematic         71.4              71.5    69.1
Clock non-overlap (project)                        >= 3 ns                 schematic         7.20              8.00    6.56
Clock advance of p1a, p2a (project)                >= 1.5 ns               schematic         10.29             12.66   8.62
Harmonics 2 to 7 of the macro levels (project)     >= 50 dB                extracted stage   65.1              66.0    64.9
Flat output between equal levels (project)         <= 0.5 % of FS          extracted stage   0.374             0.278   0.447
Bias node above vdda at pd entry (project)         <= 0.1 V                schematic         0.055             0.043   0.065
ADC acquisition in the drive window (project)      <= 1 %                  schematic         0.051             0.254   0.111
Same, from the opposite sample (project)           <= 1 %                  schematic         0.044             0.344   0.093
Same, from the opposite peak (project)             <= 1 %                  schematic         0.044             0.546   0.093
=================================================  ======================  ================  ================  ======  ============

The five mismatch samples of the stage rows run at the typical corner.
The bias start-up is the worst of a release after a long power-down,
a 10 us vdda ramp with pd low, and releases after pd pulses of 20 and
100 ns once the reference runs.
The common-mode margin is the worst of the output common-mode loops
of both OTAs and the first-stage common-mode loop of OTA2, in each
phase that the loop bench holds. Run outside CI at the crossings of
the supply, temperature, process and passive ranges (commit 0dd20db),
its lowest is 53.3 deg, at ss, 1.7 V, -40 C with low R and C.
Running power is specified at the typical corner and power-down
current at the fast corner only, and the other power figures are given
for information. The macro level error is judged at every corner by
wake_time, on the first valid period. A figure marked miss is on the
list of section 11.

6. Output spectrum
==================

Because each level is held for a whole clock period, the output
carries images of the fundamental around every multiple of the clock.
The 15th and 17th harmonics, at 937.5 and 1062.5 kHz, are inherent to
16 steps a period, at -23.5 and -24.6 dBc after the hold's sinc
roll-off. They are not a row, and the filter that removes them is
later work. The harmonics 2 to 7 come from rounding, mismatch and OTA2
compression.

The harmonics are compared in the following table, from the same run.
The model gives the macro output levels from the stage-1 levels and
OTA2's transfer against swing, nominal and over 32 fixed-seed draws
of the MIM units. The chip bench gives the 16 levels of the first
period of the whole macro in transistors.

======================================  ===========  ===========  ===========
Harmonics 2 to 7 below the fundamental  tt           slow         fast
======================================  ===========  ===========  ===========
model, nominal levels                   65.01 dB     65.03 dB     65.00 dB
model, worst of 32 draws                64.69 dB     64.72 dB     64.68 dB
chip bench, transistor levels           65.10 dB     65.98 dB     64.94 dB
======================================  ===========  ===========  ===========

The 7th harmonic sets every figure but the chip's at slow, where the
3rd does. It is the rounding of the unit counts, which alone gives
65.0 dB, and the model and the transistors agree on it within 0.1 dB
at tt and fast. At slow the transistor levels carry errors that cancel
part of the rounding at the 7th harmonic. The spectrum of the model's
nominal output at tt is plotted below, made by `make sheet` from the
same run. The rows take the harmonics from the 16-point DFT of the
levels, without the hold's sinc roll-off, which the plot includes and
which lowers the 7th harmonic by a further 3 dB.

.. image:: model_spectrum.png

The model's stage-1 level errors follow the extracted stage's at every
corner, as plotted below. The largest difference, 0.080 % of FS, is at
slow in step 8, the first step after the polarity reverses, which the
model treats like any other step.

.. image:: level_errors.png

7. Noise
========

The noise is an estimate. ngspice has no periodic noise analysis, so
the model adds the kT/C of every sampling and reset event at the
corner's temperature to the OTA noise from a closed-loop .noise of
each OTA in each of its connections, with the switches and capacitors
of the stage in their static state. The terms of one OTA that reach a
level through two phases are added in amplitude through their complex
transfers: the reset and the transfer sample of OTA1, 500 ns apart,
and the amplify and the hold sample of OTA2. The OTA noise is
integrated from 10 Hz to 1 GHz.

The monitor ADC takes one sample a step in the drive window, so each
sample carries the whole variance of every term, and DC to 500 kHz is
the whole band at 1 MS/s. The sampled reading sets the SNR against the
sine fitted through the 16 levels. The held reading keeps the share of
the held waveform from DC to 500 kHz (77.4 %) against the fundamental
of the held output, and the row takes the worse of the two. The
following table gives each term of a sample at the output, averaged
over the 16 steps, from the model bench in the run of section 5.

==========================  =========  =========  =========
Term (uV rms)               tt         slow       fast
==========================  =========  =========  =========
summing node reset          129        105        154
reference sampling          83         68         97
OTA1 with its autozero      584        557        676
CS sampling                 111        92         129
CF2 reset                   84         69         98
CH sampling                 84         69         98
OTA2 amplifying, holding    223        173        261
all terms                   664        611        771
SNR, sampled                62.17 dB   62.88 dB   60.87 dB
SNR, held                   63.23 dB   63.94 dB   61.93 dB
==========================  =========  =========  =========

The SNR misses 64 dB at every corner.

OTA1 dominates. Most of its noise comes from the diodes of the
recycling current mirrors, which multiply their noise current by four,
and the autozero of stage 1 leaves the white part of its reset and
transfer samples uncorrelated (failure notes 47 and 52). The OTA1 term
grows with the noise gain of each step, so the peak steps are the
noisiest. OTA2 alone gives 166, 137 and 190 uV amplifying and 147, 103
and 177 uV holding at tt, slow and fast, within the plan's budget of
200 and 180 uV at fast, but its input pair gives only 21 to 39 % of its
noise in the loop bench, with its drivers, nulling resistors and sinks
giving the rest (failure note 62).

8. Power-down
=============

With pd high the clock is gated on vddd ahead of its shifter, every
phase is low, the bias and both OTAs are off and the outputs are
clamped to vcm. The analog supply current is that of powerdown_current
in section 5, at the fast corner with vddd at 1.7 and 1.9 V. The
outputs rest on vcm within rest_at_common_mode while powered down and
until the first period.

9. Layout
=========

The sine-step stage is drawn by one Magic script from the kit's device
generators. The 480 Cu1 units of both halves form one array with a
ring of dummies, with input-side and output-side nets on separate
tracks, and OTA1 has its input quarters and mirrors in common centroid.
Cin, 44 units a side, is point-symmetric about the array centre. The
feedback groups have odd unit counts and are only near it, most of all
the 7-unit group of s3. The following table gives the distance of each
group's centroid from the array centre, computed from the unit
placement of layout/daysine_sinestep.tcl (pitch 8.1 um by 7.0 um).

=====================  =====  ================  ================
Group                  Units  p half (um)       n half (um)
=====================  =====  ================  ================
Cin                    44     0                 0
s1                     127    0.50              0.55
s2                     23     2.68              1.65
s3                     7      9.94              9.09
s4                     39     0.97              1.58
=====================  =====  ================  ================

In the run of section 5 the stage covers 120,081 um^2 and
carries 8,374 fF of extracted wiring capacitance, it is clean in the
kit's DRC deck and in Magic, and its extracted netlist matches the
schematic in 710 devices and 24 ports.

.. image:: layout.png

The sequencer goes through the kit's stock OpenROAD flow on sky130hd
into a die of 2,827 um^2 in the run of section 5, with 150 cells
besides fill, 25 of them flops,
at 55 % utilisation, routed with no violation. Its worst slack at the
slow and fast corners with a 5 % derate is that of sequencer_slack in
section 5, a hold path between the two flops of the gain synchroniser at the
fast corner. The plot below is drawn by `make seq-layout-png` from the
same RTL.

.. image:: seq_layout.png

10. Output waveform
===================

The chip bench simulates the whole macro from power-down release at
the typical corner, with the extracted sine-step stage and the
sequencer's synthesised gate netlist. Its output is plotted below,
drawn by `python3 -m daysine.plot` from the chip bench's folder at tt
in the run of section 5.

.. image:: chip_tt.png

11. Figures not met
===================

The following figures miss their limit and stay on the pending list,
each with its failure note.

* snr, the noise estimate of section 7 as the ADC samples the output,
  at every corner (failure notes 47, 52 and 65).
* sine_levels_mismatch at the slow corner, run outside CI (failure
  note 45).
* The input pair's share of the OTA2 noise, 21 to 39 % against at
  least half (failure note 62).
* The CPU budget of the benches and of CI (failure note 46).
