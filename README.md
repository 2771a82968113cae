# Daysine

Daysine is a hard macro for a SKY130 optical-transceiver chip. It is a
switched-capacitor sine generator that drives a 62.5 kHz stimulus of
1.2 V peak differential (at amplitude code 7) into the module's
diagnostic-monitor ADC for in-field self-test, and then sleeps. It runs
from a 1 MHz clock and synthesises the sine by stepped feedback
capacitance: a fully differential sine-step stage switches nested
groups of a MIM-capacitor array so that each of 16 charge transfers per
period lands on sin((k + 1/2) pi / 8), and an amplitude stage scales the
staircase by G/4 and holds each level for a whole clock period. The
technique follows the stepped feedback-capacitor synthesis of Zjajo and
Song, "A Low-Power Digitally-Programmable Variable Gain Amplifier in
65 nm CMOS" (ISLPED 2010), section 2.2.

The circuits are hand-written ngspice subcircuits on the kit's 1.8 V
devices, the sequencer is synthesisable SystemVerilog mapped to
sky130_fd_sc_hd, and the measurement scripts are Python with numpy and
scipy.

## 1. Block diagram

```
            vdda                                                vddd
             |                                                   |
 pd ---+---------------LS--> BIAS (beta multiplier, start-up) --ib1, ib2--> OTA1, OTA2
       |
 clk --+-> CLKGATE (vddd) --LS--> CLKGEN --p1 p1a p2 p2a, bars--+--> both stages
       |                                                        |
       +-> SEQ (sky130_fd_sc_hd on vddd) <---- p1 --------------+
 gain[2:0] -> | sel pol hold1 hold2 gain_q --LS--> switch decoders
              | ready
 refp --1k--> SINESTEP: Cin 44 u -> OTA1, nested CF groups 127/23/7/39 u --> v1p/v1n
 refn --1k-->   offset stored in p1 (CDS), transfer in p2                     |
 vcm  ------->                                                              v
              AMPSTAGE: CS 1/2/4 u -> OTA2, CF 4 u, CH 4 u, output gates --> outp/outn
```

LS marks a vddd-to-vdda level shifter. Unit Cu1 is a 5 um x 5 um
cap_mim_m3_1 and Cu2 a 12 um x 12 um one.

## 2. Ports

The ports of daysine_top are listed in the following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 1.7 to 1.9 V | analog supply |
| vddd | supply | 1.7 to 1.9 V | sequencer and clock gate supply |
| vss | ground | 0 V | common ground |
| clk | input | vddd | 1 MHz master clock |
| pd | input | vddd | power-down, high sleeps |
| gain0..gain2 | input | vddd | amplitude code G, taken at step 0 of each period |
| vcm | input | vdda/2 | common-mode voltage |
| refp, refn | input | vcm +/- 0.3 V | reference pair through the module's 1 kOhm |
| outp, outn | output | vcm +/- 0.6 V | sine to the ADC, 1 pF each |
| ready | output | vddd | high from the start of the first valid period |

pd is the sequencer's only reset. Hold it high until vdda and vddd are
both up: with pd low while the supplies ramp, the sequencer's flops
start in any state and ready can rise before the first valid period.

## 3. Operation

p1 follows clk high and p2 clk low, with a non-overlap gap and early
copies p1a and p2a. In p1 OTA1 is in unity gain, the input capacitors
take the reference of the current polarity and the selected feedback
groups sit between the OTA1 input and vcm, so that the array stores the
OTA1 offset. In p2 the input capacitors return to vcm and their charge
moves onto the selected groups. In the amplitude stage CS samples the
stage-1 output in p2 and transfers it onto CF in p1, while CH samples
the output. In p2 CH alone closes the OTA2 loop and holds the level. The
output pins follow OTA2 only from about 40 to 100 ns into p2 until the
end of p2, and hold their level on the load otherwise. OTA2 is a
two-stage Miller OTA with a class-AB load and switched-capacitor
common-mode control, and the plates that face its inputs reset to
vcmi, a wide lvt follower below vcm, so that its lvt input pair keeps
its tail and its own drain headroom from ss, -40 C to ff, 85 C at
1.7 V. OTA1, in the sine-step stage, is a recycling folded cascode.

The sequencer is clocked by p1. sel changes on the rising edge of p1
and pol on the falling edge of p1 before its step. After pd falls, reset
leaves through two flops, 12 wake cycles follow with both stages held
in reset, hold1 releases stage 1 at step 0, hold2 releases stage 2 and
the output clamp when p1 falls in step 0, and ready rises one cycle
later. The first valid period ends about 31 us after pd is released.

The gain pins pass two flops of their own on p1. When p1 falls in step
0, gain_q takes the synchronised code only if it equals the sample of
the cycle before, and otherwise keeps its code for another period. A
new code that is on the pins at the rising edge of p1 that starts step
14 is applied from the next step 0, and a later one a period after.

In power-down the clock is gated on vddd ahead of its shifter, every
phase is low, the bias and both OTAs are off and the outputs are
clamped to vcm.

## 4. Results

The figures below come from the `signoff run` of both configurations
in .ci/run on a clean clone of commit 4a4508a on 2026-12-25, on one
machine with eight cores, which took 44.0 min of wall time and
184.6 CPU-min on a machine that ran about 1.6 times slower than that
of the earlier records (section 7). The datasheet, doc/datasheet.rst, gives the
same figures with the timing, noise and spectrum behind them. The
sine-step stage is simulated from its extracted layout in every bench
that contains it (sinestep, chip, powerdown), and every other block
from its schematic netlist. Every stage bench takes its bias currents
from daysine_bias, so each corner is judged at the current that the
macro has there (1.02 and 0.87 uA at slow, 1.40 and 1.20 uA at tt,
1.85 and 1.58 uA at fast). A blank
cell was not measured, and every miss is listed in signoff/pending. The
limits are the specification's. The five mismatch samples of
sine_levels moved from those of the CI run of commit 0575a65 (0.0907
to 0.0984 %), though the stage did not change: the bench holds
daysine_bias, whose device list changed, and the tree of commit
c0e44cc gives the earlier samples again on the same machine
(section 7). OTA2's first-stage common-mode loop, with four XMSD and
XMKC units (failure note 68), took the amplitude stage's gain error
from 0.0535 to 0.0758 % at tt and drive_window_peak at slow from 0.262
to 0.546 %, against the CI run of commit 33c81e8.

| Row | Limit | View | tt | slow | fast |
|---|---|---|---|---|---|
| sine_levels (% of FS) | at most 0.5 | extracted | 0.0935 | 0.1291 | 0.0939 |
| sine_levels_mismatch, 5 samples (% of FS) | at most 0.5 | extracted | 0.0891 to 0.0959 | | |
| amplitude_codes (%) | at most 1 | schematic | 0.0758 | 0.0375 | 0.1174 |
| amplitude_codes_mismatch, 5 samples (%) | at most 1 | schematic | 0.0632 to 0.0902 | | |
| function_typical (% of FS) | at most 0.5 | extracted stage | 0.0949 | | |
| chip level error, every corner (% of FS) | information | extracted stage | 0.0949 | 0.0903 | 0.0912 |
| function_corners (V) | 1.164 to 1.236 | extracted stage | 1.2051 | 1.2050 | 1.2047 |
| rest_at_common_mode (mV) | at most 10 | extracted stage | 3.77 | 4.77 | 3.35 |
| wake_time (us) | at most 40 | extracted stage | 31.26 | 31.26 | 31.26 |
| running_power (uW) | at most 180 | extracted stage | 171.4 | | |
| powerdown_current, vddd 1.7 and 1.9 V (nA) | at most 200 | extracted stage | | | 12.8 |
| powerdown_current_stretch (nA) | at most 50 (stretch) | extracted stage | | | 12.8 |
| stability_sinestep (deg) | at least 60 | schematic | 89.0 | 96.6 | 86.9 |
| stability_amplitude (deg) | at least 60 | schematic | 82.7 | 83.9 | 79.1 |
| stability_common_mode (deg) | at least 45 | schematic | 60.2 | 63.2 | 56.2 |
| bias_startup, release, supply ramp, 20 ns and 100 ns pd pulses (us) | at most 5 | schematic | 1.31, 0, 1.31, 1.31 | 1.76, 0.01, 1.76, 1.76 | 0.95, 0, 0.95, 0.95 |
| harmonics, worst of 32 draws (dB) | at least 50 (60 stretch) | model | 64.69 | 64.72 | 64.68 |
| snr, DC to 500 kHz, estimate, worse of sampled and held (dB) | at least 64 | model | 62.17 (miss) | 62.88 (miss) | 60.87 (miss) |
| model_agreement (% of FS) | at most 0.1 | model, extracted | 0.0162 | 0.0802 | 0.0217 |
| sequencer_bench, sequencer_reset | 0, 0 | RTL and routed gates | 0, 0 | | |
| sequencer_routed, sequencer_slack | 0, at least 0 ns | routed | 0, 0.107 ns | | |

The drawn stage's own configuration, signoff/daysine_sinestep.toml,
gave SIGNOFF PASS in the same run. It is judged by the rows in the
following table.

| Check | Limit | Result |
|---|---|---|
| drc | no violation in the kit's KLayout deck (one thread) and in Magic | no violation |
| lvs | match | 710 devices and 24 ports match |
| pex | capacitance only | 8,374 fF of wiring |
| sine_levels on the extracted stage (% of FS) | at most 0.5 at every corner | 0.0935, 0.1291 and 0.0939 at tt, slow and fast |
| planted fault layout_cf3_unit | caught | caught by lvs |

The project adds rows of its own for plan targets and review cases, in
the same run.

| Row | Limit | View | tt | slow | fast |
|---|---|---|---|---|---|
| ota_gain, OTA1 (dB) | at least 66 | schematic | 72.2 | 71.9 | 71.8 |
| ota2_gain (dB) | at least 66 | schematic | 74.4 | 74.5 | 72.0 |
| ota_gain_swing, OTA1 at 0.4 V a side (dB) | at least 60 | schematic | 70.6 | 70.5 | 70.1 |
| ota2_gain_swing (dB) | at least 60 | schematic | 71.4 | 71.5 | 69.1 |
| clock_gap (ns) | at least 3 | schematic | 7.20 | 8.00 | 6.56 |
| clock_advance (ns) | at least 1.5 | schematic | 10.29 | 12.66 | 8.62 |
| chip_harmonics, harmonics 2 to 7 of the chip levels (dB) | at least 50 | extracted stage | 65.1 | 66.0 | 64.9 |
| flat_output (% of FS) | at most 0.5 | extracted stage | 0.374 | 0.278 | 0.447 |
| bias_entry_overshoot (V) | at most 0.1 | schematic | 0.055 | 0.043 | 0.065 |
| drive_window, ADC acquisition in the last 100 ns of p2 (%) | at most 1 | schematic | 0.051 | 0.254 | 0.111 |
| drive_window_opposite, the same from the opposite sample (%) | at most 1 | schematic | 0.044 | 0.344 | 0.093 |
| drive_window_peak, the same from the opposite peak (%) | at most 1 | schematic | 0.044 | 0.546 | 0.093 |
| sequencer_equivalence, netlists not proven equivalent | 0 | synthesised and routed | 0 | | |

Each planted fault is a patch in tests/faults that `signoff run`
applies to a copy of the project. All four were caught in the same run,
as the following table shows.

| Fault | Slip | Caught by |
|---|---|---|
| bias_no_startup | the start-up switch of BIAS passes the injection to an unconnected net | bias_startup, 5.9 to 19 us against 5 us |
| ampstage_cf_two_units | CF of the amplitude stage takes the two-unit bundle | harmonics of the model, 17.7 to 20.7 dB against 50 dB |
| layout_cf3_unit | one unit of the p half's 7-unit group drawn into the n half's 127-unit group | lvs of the drawn stage |
| seq_pol_early | pol reversed one step early in the RTL | sequencer_bench, 2,340 mismatches |

The chip bench simulates the sequencer's synthesised gate netlist as
logic, in Icarus through ngspice's d_cosim bridge, with the kit's
cells at its pins (failure note 22). Its worst harmonic of the
first-period levels is the 7th at tt and fast and the 3rd at slow. The
chip output at the typical corner is plotted in doc/chip_tt.png, drawn
by `python3 -m daysine.plot` from the same run's chip folder at tt
(`make chip` draws it from a run of its own).

The stage-level figures against the plan's targets were read from the
same run's logs: OTA1 unity-gain frequency 14.8 MHz into 3 pF at tt and
11.8 MHz at slow, OTA2 14.0 and 11.4 MHz (the plan's target is 10 MHz,
which is not a row), OTA1 supply current 41.8 uA and OTA2 46.4 uA at
tt, with vcmi at 0.37, 0.50 and 0.61 V at slow, tt and fast.

Some runs fall outside CI and are recorded with their commit:

* The five mismatch samples of the stage rows run at tt in CI. At the
  slow corner (`signoff sim --samples 5`, 2026-12-24, commit 3a7ec50)
  the extracted sinestep bench gave 0.129 % of FS nominal and 0.110 to
  0.502 % over the samples, so one sample misses 0.5 % (failure note
  45, on the pending list); at commit f866d1d, with the recycling OTA
  in the amplitude stage, it gave 0.102 and 0.063 to 0.501 %, and on
  the trees of commits 7d75548 and 0dd20db (2026-12-25) 0.129 and 0.096
  to 0.151 %, a draw that differs since daysine_bias's device list
  changed. The ampstage bench gave 0.163 % nominal and 0.138 to
  0.320 % over its samples at commit 6335f62, on the recycling OTA,
  and was not rerun at slow on OTA2.
* `make crossings` runs each block bench at the specification's
  crossings of supply, temperature, passives and unequal supplies and
  writes doc/crossings.rst. Its last run, at commit 938c493 with five
  simulations at once, took 15.4 min of wall time and 71.4 CPU-min.
  OTA2 meets ota2_gain and ota2_gain_swing at every crossing, 69.0 and
  63.8 dB at the lowest, and the amplitude stage gives 0.025 to
  0.132 %. There ota_gain_swing judged OTA1 at 0.3 and 0.6 V a side and
  missed at ff, 85 C and 1.7 V (failure note 44). The row now judges
  OTA1 at 0.4 V a side, the swing of the sine-step stage, and the ota
  bench alone was run again at every crossing at commit 0766de7
  (`python3 scripts/crossings.py crossings --bench ota`, written to
  doc/crossings_ota.rst, 1.2 CPU-min): both OTA1 rows are met, with
  67.9 dB at 0.4 V a side at ff, 85 C and 1.7 V the lowest. The bias
  and powerdown benches were run again at every crossing at commit
  706afdf, on the start-up that pd clears (failure note 66;
  `python3 scripts/crossings.py crossings --bench bias --bench
  powerdown`, written to doc/crossings_bias_powerdown.rst,
  23.1 CPU-min), so the bias and powerdown rows of doc/crossings.rst
  are of the earlier netlist. Every row is met: bias_startup at most
  1.76 us, at ss, -40 C and vdda 1.7 V, bias_entry_overshoot at most
  0.065 V and the power-down current at most 12.8 nA. The ampstage,
  ota2, loop and powerdown benches were run again at every crossing at
  commit 0dd20db, on OTA2 with four XMSD and XMKC
  units (failure note 68; `python3 scripts/crossings.py crossings
  --bench ampstage --bench ota2 --bench loop --bench powerdown`,
  written to doc/crossings_ampstage_ota2_loop_powerdown.rst,
  35.3 CPU-min), so their rows in the two earlier files are of the
  earlier netlists. Every row is met: stability_common_mode 53.3 to
  66.7 deg, the lowest at ss, -40 C, 1.7 V and low passives,
  stability_amplitude at least 78.6 deg, amplitude_codes 0.038 to
  0.174 %, ota2_gain and ota2_gain_swing at least 69.0 and 63.9 dB and
  the power-down current at most 12.8 nA.
* `make release` runs the chip bench with pd released in the clk high
  phase and 2 ns before and after a rising edge, and writes
  doc/release_phases.rst. In its run at commit 938c493, at the same
  time as the crossings, every release met every row, with ready 15.5
  to 16.5 us after the release.

### 4.1 Layout

The sine-step stage is drawn by one Magic script,
layout/daysine_sinestep.tcl, from the kit's device generators. The 480
Cu1 units of both halves form one array with a ring of dummies, with
top plates and bottom plates on separate tracks, and OTA1 has its
input quarters and mirrors in common centroid. Cin is point-symmetric
about the array centre, while the feedback groups have odd unit counts
and their centroids lie 0.5 to 9.9 um from it (datasheet, section 9).
The
following table compares the schematic and the extracted stage in the
sinestep bench. The extracted figures are those of the run above, and
the schematic ones come from `signoff sim --schematic` on 2026-12-24 at
commit 3a7ec50, which has the same netlists.

| Figure | tt | slow | fast |
|---|---|---|---|
| level error, schematic (% of FS) | 0.0975 | 0.1199 | 0.0993 |
| level error, extracted (% of FS) | 0.0936 | 0.1293 | 0.0939 |

The stage covers 120,081 um^2 and carries 8,374 fF of extracted wiring
capacitance. Its layout is plotted in doc/layout.png, made by
`make layout-png`.

## 5. Use

The project needs these tools on the PATH: `signoff` (the project's
sign-off command; `signoff help`), ngspice with its d_cosim bridge to
Icarus Verilog, Icarus Verilog (iverilog and vvp), yosys with
read_slang, Magic, KLayout and netgen for the layout and its checks,
and python3 with numpy, scipy, matplotlib and pytest
(requirements.txt). The SKY130 kit must be under PDK_ROOT. `signoff
run` prints a verdict as its last line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending.

The main job builds the sequencer's logic view and the layout of the
sine-step stage, simulates the whole macro at the typical corner from
power-down release, prints its figures and writes doc/chip_tt.png:

    make chip

The tests regenerate the sequencer netlist and its compiled logic view,
build the layout, run the unit tests and then `signoff run` on every
configuration in signoff/:

    make test

One bench at one corner while designing:

    make sim BENCH=sinestep CORNER=slow

The runs outside CI are `make crossings` and `make release`, and
`make layout-png` redraws doc/layout.png. `make seqflow` takes the
sequencer through the stock OpenROAD flow into build/seqflow, and
`make seq-layout-png` draws doc/seq_layout.png from it. After a
`signoff run` of signoff/daysine.toml, `make sheet` draws the
datasheet's model plots, doc/model_spectrum.png and
doc/level_errors.png, from the model bench's run folders.

The datasheet is doc/datasheet.rst.

## 6. Files

The source tree is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block; daysine_seq.spice is generated by `make seq`, daysine_seq_cosim.spice is the sequencer's logic view |
| layout/ | the Magic script that draws the sine-step stage |
| benches/ | ngspice testbenches, one for each group of rows, the sequencer's pin wrapper for d_cosim, the sequencer's bench and reference model |
| rtl/ | sequencer RTL |
| flow/ | the sequencer's configuration, constraints and STA script for the stock OpenROAD flow |
| daysine/ | gate netlist to SPICE, level finder, chip figures, level and noise model with its block simulations, plots |
| scripts/ | sequencer synthesis, bench and flow, layout plot, crossing and release runs |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| tests/ | unit tests, synthetic staircases (tests/cases), planted faults (tests/faults) |
| doc/ | datasheet, design review, failures, crossing and release results, plots |

## 7. Benches

Each bench is a plain ngspice deck in benches/, run by `signoff` at
each corner with one thread. The times are the wall times of each run
in the CI run of commit 4a4508a, with up to eight runs sharing eight
cores, on a machine about 1.6 times slower than that of the earlier
records below.

| Bench | Contents | Rows | Time a run |
|---|---|---|---|
| sinestep | stage 1, extracted, with the clock path and BIAS, refs through 1 kOhm, loaded by stage 2 at code 7, the first period after a 1 us wake | sine_levels, sine_levels_mismatch | 4.4 to 5.1 min |
| ampstage | stage 2 with the clock path and BIAS, fed by a staircase through 500 Ohm, codes 2 to 7 | amplitude_codes, amplitude_codes_mismatch | 1.8 to 2.2 min |
| drive | stage 2 at code 7 with the same feed, each pin into a 0.5 pF ADC capacitor reset to vcm, acquiring in the last 100 ns of p2 and, for information, late in p1, and a second pair that acquires the odd steps from the opposite of each sample and, in a second period, from the opposite peak | drive_window, drive_window_opposite, drive_window_peak | 2.6 to 2.9 min |
| loop | loop gain by double injection, OTA1 in p1 reset and p2 step 0, OTA2 in p2 hold and p1 at code 2; OTA2's first-stage common-mode loop in p2 hold and p1 at codes 2 and 7; bias from two BIAS blocks | stability rows | 8 to 16 s |
| ota | OTA1: open-loop gain, swing gain, unity-gain frequency, current, leakage, bias from BIAS | ota_gain, ota_gain_swing | 6 to 7 s |
| ota2 | OTA2: a gain copy with its own BIAS and pd shifter at each swing point (0, 0.3, 0.6 and 0.65 V a side), inputs at vcmi from the stage's follower, unity-gain frequency, current, and a sleeping copy's leakage | ota2_gain, ota2_gain_swing | 5 to 18 s |
| bias | pd release from all-zero nodes, a second power-down entry, a 10 us supply ramp, and pd pulses of 20 and 100 ns once the reference runs, loaded by both OTAs and the vcmi follower | bias_startup, bias_entry_overshoot | 19 to 24 s |
| clkgen | clock gate, shifter and CLKGEN, pd released at six clock phases | clock_gap, clock_advance | 39 to 40 s |
| powerdown | three sleeping macros with clk running, parked low and parked high, sequencer as kit cells | powerdown_current and its stretch | 2.1 to 2.2 min |
| chip | daysine_top with the sequencer's gate netlist in Icarus behind kit-cell pins, 31.5 us from pd release | function rows, rest, wake, power, chip_harmonics, flat_output | 15.8 to 17.3 min |
| model | command `python3 -m daysine.model`: benches/model_blocks.sp, benches/model_noise.sp on the extracted stage and the amplitude stage, then the sinestep deck on the extracted stage, then the model | harmonics, snr, model_agreement | 6.8 to 8.3 min |
| seqbench | command scripts/seqbench.sh, no corner, on the RTL and the routed netlist | sequencer_bench, sequencer_reset | about 1.5 min |
| seqflow | command scripts/seqflow.sh, no corner | sequencer_routed, sequencer_slack, sequencer_equivalence | about 1.5 min |

The model bench runs once at each corner with the extracted stage as
its cell. benches/model_blocks.sp gives OTA1 and OTA2 at their BIAS
currents (DC transfer against output swing and open-loop response),
one Cu1 and one Cu2 unit, the kit's MIM mismatch coefficient and the
channel charge of the OTA1 reset switch. benches/model_noise.sp holds
the extracted sine-step stage and the amplitude stage at code 7 in
static phases, p1 for OTA1 resetting and OTA2 amplifying and p2 for
OTA1 transferring and OTA2 holding, at the selects of steps 0 to 3.
Each state gives a .noise with every device's share and an .ac of a
test current at the input pair's drains, which gives the phase of
that OTA's noise in the connection. daysine/model.py then reads every MIM unit and wiring
capacitor of the extracted stage and solves the charge on both summing
nodes for each of the 16 steps, with finite gain from the transfer,
injection and settling. It takes CS, CF and CH from the amplitude
stage's netlist and the OTA2 transfer for the amplify and hold phases,
draws the MIM units with 32 fixed seeds for the harmonics, and sums
the noise terms of the datasheet's section 7. The terms of one OTA
that reach a level through two phases are added in amplitude through
their transfers. snr_sampled_db counts every variance in full, as the
ADC takes one sample a step, snr_held_db keeps the held waveform's
share from DC to 500 kHz, and snr_db is the worse of the two. It then runs the sinestep
deck on the extracted stage and compares the 16 level errors. Nothing
is read from another bench.

The sequencer bench, seqbench, is a command and not a deck. It runs
once, with no corner. scripts/seqbench.sh runs `scripts/seqflow.sh
--netlist` in a folder of its own run, which synthesises the RTL with
scripts/synth_seq.sh and takes that netlist through the stock flow. It
then runs benches/seq_tb.sv in Icarus twice, on the RTL and on the
routed netlist (the flow's 6_final.v) with the kit's functional cell
models. The
bench compares every output with the reference model in
benches/seq_ref.sv 10 ns before each clock edge and 5 ns after each pd
assertion, and counts the outputs that are unknown. It changes the gain
code at six points of every step, four of them 1 ns from a clock edge,
and changes it between 3 and 4 with bits that move 2 ns apart across
the edges that sample it. It asserts pd in each of the 16 steps and
releases it at 20 offsets across the clock period, from 0.1 ns after a
rising edge to 0.1 ns before the next. The figures are the sums over
both runs.

| Figure | Row | Counts |
|---|---|---|
| failures | sequencer_bench | outputs that differ from the model, over 10,423 checks of six outputs in each run |
| unknown_outputs | sequencer_reset | outputs with an X or Z bit at the same checks |

One seqbench run took 75 s of user time and 66 s of wall time through
`signoff sim signoff/daysine.toml seqbench` on 2026-12-23 at commit
8897efe, outside CI, most of it in the flow.

The flow bench, seqflow, synthesises the RTL with scripts/synth_seq.sh
in its run folder and gives that netlist to the stock OpenROAD flow on
sky130hd as SYNTH_NETLIST_FILES, with the configuration and
constraints in flow/. The flow then skips its own synthesis and places
the netlist that the chip and powerdown benches simulate. Its later
steps add a clock tree, hold and port buffers and split the tie cell,
which gives 92 cells against 66. OpenSTA then times the routed design
at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners, one at a time, with a 5 % derate on cells and nets. The flow
extracts the routed wiring with its one nominal RC rule set, so both
corners read the same parasitics, and no minimum or maximum RC corner
is timed. scripts/seq_equiv.sh then proves the synthesised and the
routed netlists against the RTL with eqy, with the cell functions
taken from the kit's Liberty, and compares the clock edge of every
register with the RTL, which eqy does not see. The proof does not
cover the registers' next-state logic: netlists with the D inputs of
two flops swapped (select[1] and select[2], count[0] and count[1],
hold1 and pol) or with select[1] taking select[3]'s D were proven
equivalent, and the verdict on the unchanged synthesised netlist
depends on the order in which yosys writes it for eqy, which changes
with the environment: it failed in the CI runs of commits a6a34d9 and
e6c8602 (failure note 67, pending list). The figures count
routing DRC, antenna, slew, capacitance and fanout violations, the
worst setup, hold and recovery slack over both corners, and the
netlists not proven equivalent. One run took 79 s of user time and
70 s of wall time through `signoff sim signoff/daysine.toml seqflow`
on 2026-12-23 at commit 8897efe.

The whole CI (.ci/run on a clean clone with an empty HOME, with `make
test` and its `signoff run` of both configurations) took 44.0 min of
wall time and 184.6 CPU-min (10,912 s user and 164 s system, by
/usr/bin/time) on eight cores on 2026-12-25, at commit 4a4508a. The
sign-off rows of daysine.toml took 23.9 min, its planted faults
14.1 min and the drawn stage's configuration about 5.3 min, and the
three chip runs took 15.8 to 17.3 min each, the longest path. That
machine ran about 1.6 times slower than the one of the runs below (the
three chip runs took 9.9 to 10.5 min there on the netlists of commit
0575a65). Both budgets miss in that run, and it stays on the pending
list. The CI of commit 33c81e8 earlier that day, on a machine that
ran about 2.5 times slower, took 59.2 min and 270.7 CPU-min
(the chip bench of commit c0e44cc took 1,301 s of user time at tt
there, where the same netlists took 527 s in the side-by-side run of
2026-12-24 below). On a machine of two cores at the speed of the run
of commit 4a4508a, the CI would need at least 92 min, half its CPU,
of the 120 min at which it stops. The CI of commit cf8554c, which
changes only comments and documents, took 43.4 min and 201.9 CPU-min
(11,948 s user and 167 s system) on the same machine later that day,
with every figure the same.

The benches that the first-stage common-mode loop of OTA2 changed
(failure note 68) were run side by side on one machine on 2026-12-25,
on the trees of commits 7d75548 and 0dd20db, the two in one stream
each at the same time, one bench at one corner by `signoff sim`; the
sine-step bench at slow ran its six runs three at a time. The
following table gives the user time of a run, its mismatch samples
included, by /usr/bin/time.

| Bench | 7d75548 (s) | 0dd20db (s) |
|---|---|---|
| chip, at tt | 874 | 878 |
| model, at tt | 295 | 271 |
| powerdown, both vddd runs at fast | 231 | 232 |
| drive, at slow | 148 | 152 |
| loop, at tt | 10 | 14 |
| ota2, at tt | 6 | 5 |
| ampstage, at tt with its five samples | 833 | 831 |
| sinestep, at slow with five samples (outside CI) | 1,804 | 1,833 |

The loop bench reads the first-stage common-mode loop in four more
analyses, and at its three corners the new tree costs about 10 s
more in CI. The other benches cost the same within 3 %, but for the
model, whose run took 8 % less on the new tree; its figures are the
same to the last digit printed but for model_agreement, 0.0161 against
0.0162 % of FS. The chip, model and powerdown runs and the drive run
were made in the same way, one stream a tree, on 2026-12-25 after the
CI run of commit 4a4508a. The
amplitude stage's gain error rose from 0.0535 to 0.0758 % at tt
(failure note 68), and the sine-step stage at slow gave 0.1294 and
0.1291 % of FS nominal and 0.0956 to 0.1507 and 0.0956 to 0.1504 % over
its five samples.

The bias bench with the pd pulses of case c was run side by side with
that of commit c0e44cc on that machine on 2026-12-24, the two trees
at the same time, by `signoff sim` of the bench at its three corners
with one thread: 47.4 s of user time for commit c0e44cc and 101.3 s
for the netlists and benches of commit 706afdf, with a chip run at tt of each tree beside them,
1,301 and 1,307 s, whose figures agree. With the planted fault
bias_no_startup, which reruns the bench at three corners, the new
bench costs about 1.8 CPU-min more in CI. The other benches that hold
daysine_bias were run the same way on 2026-12-25, on the trees of
commits c0e44cc and 9feb8ef (the netlists of 706afdf), the two in
two streams each at the same time, one bench at one corner by `signoff
sim`; the following table gives the user time of one run, its
mismatch samples included, by /usr/bin/time.

| Bench | c0e44cc (s) | 9feb8ef (s) |
|---|---|---|
| sinestep, at tt with its five samples | 2,472 | 2,453 |
| ampstage, at tt with its five samples | 1,481 | 1,456 |
| model, at tt | 581 | 539 |
| drive, at tt | 302 | 314 |
| powerdown, both vddd runs at fast | 310 | 313 |
| loop, at tt | 14 | 15 |
| ota, at tt | 13 | 11 |
| ota2, at tt | 7 | 6 |

They cost the same within a few per cent. Their nominal figures agree
to the third digit or better (drive_window_peak 0.1051 against
0.1050 %, amplitude_codes 0.0534 against 0.0535 %, powerdown_current
at most 12.83 nA in both), and the mismatch samples move.

The CI of commit 0575a65 took 28.4 min of
wall time and 128.4 CPU-min (7,605 s user and 100 s system, by
/usr/bin/time) on eight cores on 2026-12-24. The
sign-off rows of daysine.toml took 15.3 min, its planted faults
9.8 min and the drawn stage's configuration about 3.2 min, and the
three chip runs took 9.9 to 10.5 min each, the longest path. The wall
time meets the 30 min aimed at and the CPU misses the 120 CPU-min,
which stays on the pending list. The CI of commit 3a7ec50 earlier that
day, with the chip and powerdown benches on the default solver, took
31.8 min and 138.7 CPU-min on the same machine (failure note 59).
The last CI of the day, at commit 7214051, whose changes to the
benches (the OTA2 bench's pd through its shifter, the vcmi follower on
the bias bench) left every figure as it was, took 33.6 min and
146.2 CPU-min (8,661 s user and 110 s system) on the same machine: its
chip runs took 616 to 761 s against 594 to 629 s and its model runs
347 to 404 s against 285 to 349 s on the same netlists, so the machine
ran about a sixth slower, and both budgets miss in that run.

On 2026-12-23 the CI took 28.0 min and 129.9 CPU-min at commit 6810b97,
on the recycling OTA in both stages. An hour before that the same machine ran
the CI of commit 2a51822, without the drive bench's second period, in
32.2 min and 141.9 CPU-min, so its speed varies by about a tenth
between runs. Earlier on the same day the CI took 39.0 min and
163.5 CPU-min at commit f90bcd8, and 26.6 min and 109.7 CPU-min at
commit 26f7976, on the machine that ran the benches' time column
above. The two trees differ in
the model's OTA input capacitance alone, and every run of the later
one took about half as long again (chip 14.5 to 16.2 min, sinestep 5.0
to 6.0 min, model 6.4 to 7.7 min), so the machine ran slow, as failure
note 46 records. In the run at commit 26f7976 the parts added with the
model (the model at three corners, its planted fault
ampstage_cf_two_units, which reruns it at three corners, the drive
bench, the flow and the sequencer bench) came to about 29 CPU-min by
their run times, against 92.2 CPU-min for the whole run at commit
5203377 before them.

The benches that OTA2 changed were run side by side on one machine on
2026-12-24, on commit 31767e1 (the recycling OTA in both stages) and on
the netlists and benches of commit 0575a65, the two trees at the same
time, one bench at one corner by `signoff sim` with one thread. The
following table gives the user time of one run, by /usr/bin/time.

| Bench | Runs in CI | 31767e1 (s) | 0575a65 (s) |
|---|---|---|---|
| chip, a run at tt (KLU in both) | 3 | 519 | 527 |
| model, a run at tt | 3, and 3 for the planted fault | 234 | 258 |
| ampstage, a run at tt | 8 | 93 | 114 (default solver) |
| drive, a run at tt | 3 | 118 | 153 (default solver) |
| powerdown, both vddd runs at fast | 2 | 174 | 172 (KLU), 334 with the default solver |
| loop, a run at tt | 3 | 5 | 6 |
| ota, a run at tt | 3 | 7 | 7 |
| ota2, a run at tt | 3 | | 6 (new bench) |

The new tree costs about 8 CPU-min more in CI, most of it in the
ampstage and drive benches, which lost KLU (failure note 59), and in
the model, whose OTA2 copy and noise deck are larger.

The benches that the previous tree changed were run side by side on one
machine on 2026-12-23, on commit d878bbb and on the netlists and
benches of commit 6810b97, the two trees at the same time, one bench at one corner by `signoff sim` with one thread.
The following table gives the user time of one run, by
/usr/bin/time.

| Bench | Runs in CI | d878bbb (s) | 6810b97 (s) |
|---|---|---|---|
| chip, a run at tt | 3 | 546 | 543 |
| model, a run at tt | 3, and 3 for the planted fault | 247 | 271 (closed-loop noise deck) |
| ampstage, a run at tt | 8 | 95 | 97 |
| drive, a run at tt | 3 | 73 | 125 (two periods, second capacitor pair) |
| powerdown, both vddd runs at fast | 2 | 180 | 177 |
| seqbench | 1, and 1 for the planted fault | 2 | about 1.2 min |
| seqflow | 1 | 85 | about 1.3 min |

The new tree costs about 4 CPU-min more in CI, most of it in the
sequencer bench, the drive bench and the model.

The CPU of the benches was compared side by side on one machine on
2026-12-23, between the netlists of commit 9d3d12b and those of commit
f866d1d. The following table gives the user time of one run of each
tree for each bench, the two run at the same time, and the user and
system time of a whole `signoff run` of each tree with four runs at a
time, the two partly at the same time.

| Bench | Runs in CI | 9d3d12b (s) | f866d1d (s) |
|---|---|---|---|
| sinestep, a run at tt | 8 and 3 | 281 | 202 (extracted) |
| ampstage, a run at tt | 8 | 130 | 107 |
| chip, a run at tt | 3 | 655 | 486 |
| powerdown, both vddd runs at fast | 2 | 225 | 145 |
| clkgen, a run at tt | 3 | 46 | 39 |
| bias, a run at tt | 3, and 3 for the planted fault | 22 | 13 |
| loop, a run at tt | 3 | 7 | 6 |
| ota, a run at tt | 3 | 6 | 8 |
| signoff run of daysine.toml | | 5,595 | 4,333 |
| signoff run of daysine_sinestep.toml | | | 776 |

The new netlists take 91 % of the earlier CPU where 65 % was aimed at,
because each of the eleven runs of the extracted stage costs about 1.6
times the schematic one (234 against 143 s at tt, side by side). The
chip bench takes 8.1 min of CPU at tt against the plan's 8 min, and the
sinestep bench 3.4 to 3.9 min against its 3 min. All three stay on the
pending list (failure note 46).

The benches whose netlists the gain synchroniser changed were run side
by side on one machine on 2026-12-23, on commit 35519a3 (before it)
and commit 3039d44, the two trees at the same time. Their figures
agree, and the following table gives the user time of one run.

| Bench | 35519a3 (s) | 3039d44 (s) |
|---|---|---|
| chip, a run at tt (d_cosim logic) | 650 | 649 |
| powerdown, both vddd runs at fast (sequencer as kit cells, 16 and 25 flops) | 162 | 189 |
