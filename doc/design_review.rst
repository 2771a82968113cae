=====================
Daysine design review
=====================

1. Scope
========

The plan of the macro was reviewed before any circuit was drawn, by
reading and arithmetic against the specification and the locked
limits. A second reading of the plan found four more cases. Each
finding below gives the failing case, its severity, the fix as built
and the test or run that covers it. Where that run is not built yet,
the row names the entry of the pending list that stands for it.

2. First review of the plan
===========================

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the feedback groups shorted in p1, the stage-1 offset
       (3 to 5 mV, 1 sigma) reached the levels at 0.5 to 0.7 % of FS.
     - serious
     - In p1 the selected groups sit between the OTA1 input and vcm,
       so the array stores the offset (correlated double sampling).
       Levels are fitted with amplitude, phase and offset.
     - sinestep bench, mismatch samples (sine_levels_mismatch)
   * - R2
     - Minimum-length pull-ups resting off in power-down leak
       150 to 400 nA at the fast corner.
     - serious
     - Every vdda gate pull-up is pfet_01v8_hvt or long. CLKGEN delays
       use L = 4 um inverters. The clock is gated on vddd ahead of its
       shifter.
     - powerdown bench at the fast corner (powerdown_current and its
       stretch row)
   * - R3
     - vddd signals on vdda gates leave PMOS devices 0.2 V short of off.
     - serious
     - Every vddd signal reaches vdda through a cross-coupled shifter.
     - powerdown bench with vddd at 1.7 and 1.9 V
   * - R4
     - Common-mode feedback needed 10 to 18 refreshes after sleep, with
       3 cycles left before step 0.
     - serious
     - During hold the CMFB capacitors are precharged between vcm and a
       replica of the control voltage. The replica is made inside each
       OTA from its own bias branch, because the two OTAs run at
       different currents. WAKE is 12 cycles.
     - chip bench (wake_time) at every corner
   * - R5
     - The output clamp fought OTA2 while it amplified during wake.
     - serious
     - While hold2 is high OTA2 is in unity gain with CS, CF and CH at
       vcm, the output gates are open and the pins are clamped, and
       the clamp stays on until ready rises. The sequencer defines sel
       and pol in reset.
     - chip bench (rest_at_common_mode)
   * - R6
     - Stability was planned at feedback 0.36, while the highest
       feedback factors are 1 and about 0.85.
     - serious
     - Phase margin is judged at OTA1 in p1 reset and OTA2 in p2 hold,
       beside the other phase of each stage.
     - loop bench (stability rows) at every corner
   * - R7
     - The noise budget left out terms, 1 to 3 dB of margin left.
     - minor
     - Cu1 is 5 um x 5 um and Cu2 12 um x 12 um. The model carries
       every sampling and reset event and both OTAs' noise from .noise.
     - model bench (snr) at every corner, a miss at each
       (section 5)
   * - R8
     - 10 fF of array coupling across CF moves levels by 0.12 % of FS.
     - serious if drawn so
     - The model takes each step's capacitances from the extracted
       netlist, MIM units and wiring. The array keeps input-side and
       output-side nets apart.
     - model bench (model_agreement) on the extracted stage (section 5)
   * - R9
     - 54 dB of OTA gain gave 0.55 % gain error.
     - minor
     - OTA gain target 66 dB at vcm and 60 dB at 0.6 V per side at the
       slow corner.
     - ota bench, ampstage bench (amplitude_codes), chip bench
   * - R10
     - nfet_01v8 switches at vcm have no overdrive at the slow corner.
     - minor
     - Every switch that passes vcm or a virtual ground is
       nfet_01v8_lvt. Output-side switches are transmission gates.
     - sinestep bench at the slow corner
   * - R11
     - Releasing pd just before clk falls made a runt p1.
     - minor
     - The clock is gated by a latch clock gate on vddd that changes
       only while clk is low. CLKGEN holds p2 off until the first p1.
       The sequencer leaves reset through two flops on p1.
     - clkgen bench (six release phases), seqbench (20 pd release
       offsets across the clock period, sequencer_bench and
       sequencer_reset)
   * - R12
     - An asynchronous gain code switched a CS group during a transfer.
     - minor
     - gain_q is taken on the falling edge of p1 in step 0, so CS groups
       change only before the p2 that samples step 0.
     - seqbench on the RTL and the gate netlist (sequencer_bench)
   * - R13
     - Faults that rerun chip rows at every corner put CI near 30 min.
     - minor
     - Circuit faults aim at the short benches.
     - CI wall time in the README

3. Second review of the plan
============================

The four cases of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At each p1 edge the discharged CF pulls the OTA2 output about
       40 % towards vcm for about 200 ns, while each level must be held
       for the whole period.
     - serious
     - The pins follow OTA2 only from 40 to 100 ns into p2 until p2
       ends, through transmission gates, and hold their level on the
       load otherwise.
     - chip bench, project row flat_output (chip.flat_error_pct)
   * - S2
     - A model built from stage 1 alone cannot see OTA2 compression at
       0.6 V per side, so the harmonics row could pass wrongly.
     - serious
     - The model takes OTA2's DC transfer against output swing from a
       transistor run at each corner, and computes the harmonics at the
       macro output.
     - model bench (harmonics) at every corner (section 5)
   * - S3
     - The clock shifter kept switching in power-down while the module
       clock ran, and the powerdown bench left clk undefined.
     - serious
     - clk is gated with pd on vddd ahead of its shifter. The powerdown
       bench runs clk at 1 MHz, parked low and parked high.
     - powerdown bench
   * - S4
     - hold was still high in step 0, so the first level was lost and
       ready marked a bad period.
     - serious
     - hold1 releases stage 1 at the start of step 0 and hold2 releases
       stage 2 and the clamp just after p1 falls in step 0. ready rises
       one cycle later. wake_time is measured on the period that ready
       marks.
     - chip bench (wake_time, function rows)

4. Review of the first cut
==========================

The first-cut netlists, benches and sequencer were read against the
specification, the plan and the project, with two short scratch
simulations, and each finding was checked against a full sign-off run
on a clean clone. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The stage benches fed the OTAs ideal currents, while BIAS gives
       27 % less at the slow corner. With the real current the chip
       gave 0.49 % of FS at slow, with its errors at levels 0 and 8.
     - serious
     - Every stage bench takes its currents from daysine_bias through
       its pd shifter. The slow-corner error was OTA1's reset after a
       polarity reversal (failure note 25), cured by raising ib1 to
       seven mirror units, and a CF top plate left above vcm in the
       amplitude stage (failure note 26), cured by transmission gates.
     - sinestep, ampstage, loop and ota benches at every corner; chip
       level error and chip_harmonics at every corner
   * - D2
     - The pins float for more than half of each period, and an ADC
       sampling capacitor acquiring in p1 pulls them away from the
       level.
     - serious for the user
     - The drive window is stated as the ADC's acquisition window in
       the datasheet, section 4.4, and benched with a resetting
       sampling capacitor.
     - drive bench, project row drive_window (section 5)
   * - D3
     - At pd assertion the start-up capacitor lifted a bias node
       0.79 V above vdda at the fast corner, at every sleep entry.
     - medium
     - The start-up has no capacitor to pd: xb is cleared by pd and set
       by the running core (D11). The cascode gates go to vss in
       power-down, so the mirror drains follow their loads down
       (failure note 32). The highest node is now 0.065 V above vdda
       at the fast corner.
     - bias bench with pd asserted again, project row
       bias_entry_overshoot
   * - D4
     - The gain pins were taken without synchronisation, so a code
       change at the step-0 edge could give any code for a period.
     - medium
     - A two-flop synchroniser on p1 and a code accepted only when two
       successive samples agree.
     - seqbench (sequencer_bench), with a code change at every
       position of the period and 3 to 4 changes whose bits straddle
       the sampling edges
   * - D5
     - No chip or clock-generator run had vdda different from vddd.
       The claim that the powerdown bench ran only at vddd 1.9 V was
       wrong, since both vddd values run.
     - minor
     - Crossing runs with vdda 1.7 V and vddd 1.9 V and the reverse,
       beside the specification's crossings of process, temperature
       and passives.
     - make crossings, recorded in doc/crossings.rst

5. Runs that close the review
=============================

The cases closed by the model, the drive bench and the sequencer bench
were run in the `signoff run` of .ci/run on a clean clone of commit
f90bcd8 on 2026-12-23. Their figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 40 24

   * - No.
     - Run
     - What it does
     - Result (tt, slow, fast)
   * - R7
     - model bench, snr
     - kT/C of every sampling and reset event at the corner's
       temperature, OTA1 noise through its autozero, OTA2 noise while
       amplifying and holding, each from .noise with its closed-loop
       bandwidth, DC to 500 kHz through the hold
     - 62.3, 63.8, 61.0 dB against 64 dB; missed at every corner
       (failure note 47)
   * - R8
     - model bench, model_agreement
     - each step's capacitances read from the extracted netlist, MIM
       units and 1,755 wiring capacitors, solved for charge on both
       summing nodes, against the extracted stage's 16 levels
     - 0.0159, 0.0819, 0.0217 % of FS against 0.1 %
   * - S2
     - model bench, harmonics
     - OTA2's DC transfer against output swing from a transistor run at
       each corner, applied to the amplify and hold phases, over 32
       fixed-seed draws of the MIM units
     - 64.64, 64.68, 64.61 dB against 50 dB; the planted fault
       ampstage_cf_two_units drives the peaks into the swing limit
       and is caught
   * - D2
     - drive bench, drive_window
     - each pin at code 7 into 0.5 pF reset to vcm, acquiring for the
       last 100 ns of p2; the same acquiring late in p1 for
       information
     - 0.125, 0.216, 0.126 % against 1 %; late in p1 about 32.6 %
   * - D4
     - seqbench, sequencer_bench and sequencer_reset
     - gain code changed at six points of every step and 3 to 4
       across the sampling edges, on the RTL and the gate netlist
     - 0 failures and 0 unknown outputs in 10,423 checks of each
       view; the planted fault seq_pol_early is caught

6. Review of the whole specification
====================================

The built macro, with the model, the sequencer's bench and flow, the
drive bench and the drawn sine-step stage, was read against the
specification and the project, and the noise terms were recomputed
from the model's own functions. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D6
     - The SNR was estimated for a held waveform, while the ADC takes
       one sample a step in the drive window, so every variance counts
       in full. The amplify and hold terms of OTA2 were added in power,
       and each OTA term came from a single pole on the open-loop
       noise.
     - serious
     - The model prints snr_sampled_db and snr_held_db, and snr is the
       worse. Each OTA term comes from a closed-loop .noise of its own
       connection, and the terms of one OTA that reach a level through
       two phases add in amplitude through their complex transfers
       (failure notes 51 and 52). The circuit part is half done: the
       amplitude stage runs on the two-stage OTA2, whose terms meet the
       plan's budget at fast, and the quieter OTA1 of the sine-step
       stage stays open, so snr still misses (failure notes 55 and 57
       to 62). A folded-cascode OTA1 on a PMOS pair cut its noise by
       three in the loop bench but could not settle the stage at slow,
       and an NMOS-input one is not yet in the stage (failure note 65).
     - model bench (snr) at every corner; tests/test_model.py with a
       synthetic sequence of known variance and a held white sequence
   * - D7
     - The routed sequencer was not the simulated one, since the flow
       ran its own synthesis.
     - serious
     - The flow places the netlist of scripts/synth_seq.sh, seqbench
       runs the routed netlist, and eqy proves the synthesised and the
       routed netlists against the RTL, with every register's clock
       edge compared as well (failure notes 49 and 50), but not the
       registers' next-state logic (failure note 67).
     - seqflow (sequencer_equivalence), seqbench on the routed
       netlist, tests/test_seq_equiv.py with planted netlist changes
   * - D8
     - The datasheet gave the output lag as half a cycle and called the
       whole array common-centroid, and the drive bench never started
       an acquisition from the opposite sample.
     - minor
     - The datasheet gives a lag of one clock period and the centroid
       distance of each group. The drive bench acquires the odd steps
       from the opposite of each sample, and in a second period from
       the opposite peak, which OTA2 meets at every corner since its
       Miller zero moved into the left half-plane (failure notes 56 and
       61).
     - drive bench (drive_window_opposite, drive_window_peak);
       datasheet, sections 4.1 and 9
   * - D9
     - rest_at_common_mode was 7.4 to 8.1 mV against 10 mV, set by a
       2 ns dip of vcm at the first transfer after wake.
     - margin
     - The dip comes from a common-mode charge of 100 fC that the
       sine-step stage draws from vcm in its first transfer. The vcm
       decoupling is doubled to 32 Cu2 and the pin clamp is four times
       wider (failure note 48).
     - chip bench (rest_at_common_mode) at every corner
   * - D10
     - `make chip` failed on a fresh clone, because its target did not
       build the layout of the sine-step stage.
     - serious for the user
     - The target builds the layout and the logic view it reads.
     - tests/test_make_chip.py, which fails when a file that the chip
       bench reads would not be built
   * - D11
     - A 20 ns pd pulse left the running reference off at every
       corner: a one-shot start-up kick.
     - serious
     - pd clears xb, the running core sets it, and the core is driven
       while it is low (failure note 66).
     - bias bench, case c
   * - D12
     - OTA2's first-stage common-mode loop had 37 deg at ss, 1.7 V,
       -40 C against 45 deg; the loop bench never opened it.
     - serious
     - Twice the gm at vbs: four XMSD and XMKC units (failure note 68).
     - loop bench (stability_common_mode); crossings
