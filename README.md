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

RESULTS_TABLE

## 5. Use

The project needs these tools on the PATH: `signoff` (the project's
sign-off command; `signoff help`), ngspice, yosys with read_slang, and
python3 with numpy, scipy, matplotlib and pytest (requirements.txt).
The SKY130 kit must be under PDK_ROOT. `signoff run` prints a verdict
as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list,
signoff/pending.

The main job simulates the whole macro at the typical corner from
power-down release, prints its figures and writes doc/chip_tt.png:

    make chip

The tests regenerate the sequencer netlist, run the unit tests and
then `signoff run` on every configuration in signoff/:

    make test

One bench at one corner while designing:

    make sim BENCH=sinestep CORNER=slow

## 6. Files

The source tree is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block; daysine_seq.spice is generated by `make seq` |
| benches/ | ngspice testbenches, one for each group of rows |
| rtl/ | sequencer RTL |
| daysine/ | gate netlist to SPICE, level finder, chip figures, plot |
| scripts/ | sequencer synthesis |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | unit tests, synthetic staircases (tests/cases), planted faults (tests/faults) |
| doc/ | design review, failures, plots |

## 7. Benches

BENCH_TABLE
