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
end of p2, and hold their level on the load otherwise.

The sequencer is clocked by p1. sel changes on the rising edge of p1
and pol on the falling edge of p1 before its step. After pd falls, reset
leaves through two flops, 12 wake cycles follow with both stages held
in reset, hold1 releases stage 1 at step 0, hold2 releases stage 2 and
the output clamp when p1 falls in step 0, and ready rises one cycle
later. The first valid period ends about 31 us after pd is released.

In power-down the clock is gated on vddd ahead of its shifter, every
phase is low, the bias and both OTAs are off and the outputs are
clamped to vcm.

## 4. Results

The figures below come from one `signoff run` of 2026-12-23 on commit
c859540, in .ci/run on a clean clone, on the schematic netlists with
estimated wire loads. Every stage bench takes its bias currents from
daysine_bias, so each corner is judged at the current that the macro
has there (0.73 and 0.87 uA at slow, 1.32 and 1.58 uA at fast). The sine-step stage is not drawn yet, so no
figure comes from an extracted layout, and the model rows have no bench
yet. A blank cell was not measured, and every miss is listed in
signoff/pending. The limits are the specification's.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| sine_levels (% of FS) | at most 0.5 | 0.1008 | 0.2856 | 0.0988 |
| sine_levels_mismatch, 5 samples (% of FS) | at most 0.5 | 0.0974 to 0.1099 | | |
| amplitude_codes (%) | at most 1 | 0.1216 | 0.2140 | 0.1311 |
| amplitude_codes_mismatch, 5 samples (%) | at most 1 | 0.0846 to 0.1280 | | |
| function_typical (% of FS) | at most 0.5 | 0.0959 | | |
| chip level error, every corner (% of FS) | information | 0.0959 | 0.4882 | 0.0923 |
| function_corners (V) | 1.164 to 1.236 | 1.2055 | 1.2031 | 1.2054 |
| rest_at_common_mode (mV) | at most 10 | 2.60 | 4.06 | 3.41 |
| wake_time (us) | at most 40 | 31.26 | 31.26 | 31.26 |
| running_power (uW) | at most 180 | 131.7 | | |
| powerdown_current, vddd 1.7 and 1.9 V (nA) | at most 200 | | | 6.19 |
| powerdown_current_stretch (nA) | at most 50 (stretch) | | | 6.19 |
| stability_sinestep (deg) | at least 60 | 87.5 | 93.2 | 85.7 |
| stability_amplitude (deg) | at least 60 | 74.1 | 80.4 | 72.9 |
| stability_common_mode (deg) | at least 45 | 81.8 | 81.9 | 82.7 |
| bias_startup, release and supply ramp (us) | at most 5 | 0.95, 0 | 1.24, 0 | 0.74, 0 |
| harmonics, snr, model_agreement | 50 dB, 64 dB, 0.1 % | model not built | | |
| sequencer_bench, _reset, _routed, _slack | 0, 0, 0, 0 ns | not built | | |

The project adds rows of its own for plan targets and review cases, in
the same run.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| ota_gain (dB) | at least 66 | 71.6 | 71.2 | 71.3 |
| ota_gain_swing (dB) | at least 60 | 64.4 | 64.6 | 63.9 |
| clock_gap (ns) | at least 3 | 7.20 | 8.00 | 6.56 |
| clock_advance (ns) | at least 1.5 | 10.29 | 12.66 | 8.62 |
| flat_output (% of FS) | at most 0.5 | 0.246 | 0.174 | 0.306 |

The chip bench simulates the sequencer's synthesised gate netlist as
logic, in Icarus through ngspice's d_cosim bridge, with the kit's
cells at its pins. As kit cell transistors, one of its flops latched a
wrong value at the fast corner with its inputs steady, which a tighter
tolerance cured at three times the run time (failure note 22). The
running power therefore leaves out the sequencer's own switching. Run
side by side at tt with `signoff sim` on 2026-12-23, the kit-cell view
gave 132.12 uW and the logic view 131.68 uW, so that share is about
0.4 uW. The chip output at the typical corner is plotted in
doc/chip_tt.png, made by `make chip` from the same netlists.

The stage-level figures against the plan's targets were read from the
same run's logs: OTA open-loop gain 71.6 dB at tt, unity-gain frequency
10.9 MHz into 3 pF at tt and 8.6 MHz at slow (the plan's target is
10 MHz, which is not a row), OTA1 supply current 29.7 uA and OTA2
35.7 uA at tt, bias start-up 1.24 us at the slow corner.

The five mismatch samples of the stage rows run at tt in CI. Run at the
slow corner outside CI (`signoff sim`, 2026-12-23), one sample misses
each stage limit, which the specification holds at every corner:
sine_levels 0.171 to 0.525 % of FS and amplitude_codes 0.167 to
1.143 %. Both stand on the pending list with the pattern of their
errors.

## 5. Use

The project needs these tools on the PATH: `signoff` (the project's
sign-off command; `signoff help`), ngspice with its d_cosim bridge to
Icarus Verilog, Icarus Verilog (iverilog and vvp), yosys with
read_slang, and python3 with numpy, scipy, matplotlib and pytest
(requirements.txt).
The SKY130 kit must be under PDK_ROOT. `signoff run` prints a verdict
as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list,
signoff/pending.

The main job simulates the whole macro at the typical corner from
power-down release, prints its figures and writes doc/chip_tt.png:

    make chip

The tests regenerate the sequencer netlist and its compiled logic view,
run the unit tests and then `signoff run` on every configuration in
signoff/:

    make test

One bench at one corner while designing:

    make sim BENCH=sinestep CORNER=slow

## 6. Files

The source tree is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block; daysine_seq.spice is generated by `make seq`, daysine_seq_cosim.spice is the sequencer's logic view |
| benches/ | ngspice testbenches, one for each group of rows, and the sequencer's pin wrapper for d_cosim |
| rtl/ | sequencer RTL |
| daysine/ | gate netlist to SPICE, level finder, chip figures, plot |
| scripts/ | sequencer synthesis |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | unit tests, synthetic staircases (tests/cases), planted faults (tests/faults) |
| doc/ | design review, failures, plots |

## 7. Benches

Each bench is a plain ngspice deck in benches/, run by `signoff` at
each corner with one thread. The times are the wall times of each run
in the same `signoff run` of 2026-12-23 on commit c859540, with up to
eight runs sharing eight cores.

| Bench | Contents | Rows | Time a run |
|---|---|---|---|
| sinestep | stage 1 with the clock path and BIAS, refs through 1 kOhm, loaded by stage 2 at code 7, two periods | sine_levels, sine_levels_mismatch | 4.7 to 5.6 min |
| ampstage | stage 2 with the clock path and BIAS, fed by a staircase through 500 Ohm, codes 2 to 7 | amplitude_codes, amplitude_codes_mismatch | 2.1 to 2.3 min |
| loop | loop gain by double injection, OTA1 in p1 reset and p2 step 0, OTA2 in p2 hold and p1 at code 2, bias from two BIAS blocks | stability rows | 6 to 24 s |
| ota | open-loop gain, swing gain, unity-gain frequency, current, leakage, bias from BIAS | ota_gain, ota_gain_swing | about 12 s |
| bias | pd release from all-zero nodes and a 10 us supply ramp, loaded by two OTAs | bias_startup | about 18 s |
| clkgen | clock gate, shifter and CLKGEN, pd released at six clock phases | clock_gap, clock_advance | about 36 s |
| powerdown | three sleeping macros with clk running, parked low and parked high, sequencer as kit cells | powerdown_current and its stretch | 2.4 to 2.7 min |
| chip | daysine_top with the sequencer's gate netlist in Icarus behind kit-cell pins, 31.5 us from pd release | function rows, rest, wake, power, flat_output | 8.6 to 9.7 min |

The chip bench exceeds the plan's 8 min and the sinestep bench its
3 min, and both stay on the pending list. The whole CI (.ci/run on a
clean clone, with `make test` and its `signoff run`) took 17.1 min of
wall time and 94.2 CPU-min on eight cores on 2026-12-23, at commit
c859540. The bias block in the stage benches costs a little CPU. Side
by side at tt on 2026-12-23, eight runs sharing eight cores, the
benches took 316 against 291 s (sinestep), 127 against 111 s
(ampstage), 6.1 against 5.0 s (loop) and 11.3 against 5.3 s (ota, now
with a transient copy of each OTA) with BIAS against the ideal
currents. Side by side
at tt on the same machine, with four runs sharing its eight cores, a
chip run took 16.8 min with the sequencer as kit cells and 12.3 min
with its logic in Icarus, in the first version of that view, before
the change at its pins of failure note 23.
