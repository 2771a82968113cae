========================
Daysine design failures
========================

Each failure met while the first cut was built is listed with its cause
and its fix, in the order it was found.

1. Reference polarity changed inside p1
=======================================

The first sine-step run showed the first step after every polarity
change 0.028 V (differential) smaller than its mirror step. pol moved
30 ns into p1, so the input capacitors swung from one reference to the
other while OTA1 sat in its reset loop with 12.7 pF on each input. The
slewing reset had not recovered when p1a ended. pol now comes from a
falling-edge register and is set half a cycle ahead of its step, while
the input capacitors sit at vcm.

2. Falling-edge flop with set on a rising-edge cell
===================================================

hold2 resets high on a falling-edge register. The kit has no
falling-edge flop with set alone, and dfflegalize mapped it to dfstp_1
on an inverted clock. The synthesis script now legalises such flops
onto dfbbn_1 with its reset tied off, and checks the cell and edge of
every flop.

3. Power-domain cells from abc
==============================

abc chose lpflow_isobufsrc_1 and put an inverter on pd at almost every
flop. These cells are excluded with -dont_use, and opt after dfflibmap
cut the pd inverters from 20 to 5.

4. Kit flops latched wrong values at reltol 1e-3
================================================

In a SPICE check of the sequencer netlist at ngspice's default
tolerance, count jumped from 12 to 1 and hold1 set itself again with
its D input steady. Icarus on the same netlist and static timing were
both clean. Every bench runs at reltol 1e-4, which the configuration
sets for all simulations.

5. CLKGEN gap too short at fast and cold
========================================

With L = 3 um delay inverters the non-overlap gap was 2.89 ns at ff,
-40 C, 1.9 V, against 3 ns. Cold fast devices make the long-channel
delay shortest. L was raised to 4 um, which gives 4.8 ns there.

6. Bias NMOS cascodes out of headroom
=====================================

At ss, -40 C, 1.7 V the NMOS cascode of the PMOS diode branch was in
triode with 4 mV across it, because the branch needed two NMOS and one
PMOS gate voltage. The NMOS cascodes were removed and the NMOS units
made 2 um long.

7. Benches ran their analysis twice
===================================

With the analysis inside .control, ngspice in batch mode ran a second
pass after the control block. Measures built on other measures failed
there and the CPU time doubled. Every bench now ends its control block
with quit.

8. Chip bench far over its CPU budget
=====================================

The first chip run took over 15 min of CPU. tran with a 1 ns step also
capped the internal step at 1 ns over 32 us, and the second pass of
failure 7 came on top. The benches now give 5 ns, which leaves the
step to the truncation error control and keeps every switching edge as
a breakpoint.
