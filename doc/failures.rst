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

9. Kit flops miscounted in the chip bench
=========================================

In the first chip runs the sequencer's count skipped and repeated
values and ready never rose, although the same netlist counted right
in a bench of its own. Its clock there is p1 from CLKGEN, whose edges
fall between the source breakpoints, and the trapezoidal integration
let a flop's output fall 1 ns before its clock edge. The trapezoidal
rule with a 2 ns step limit failed the same way, while the gear method
at the same tolerances counted correctly in 8 us of the chip bench.
Every simulation now runs with method=gear.

10. OTA1 too slow for the transfer
==================================

The first plain folded cascode (16 uA tail, 6 uA branches) slewed at
about 1 V/us and settled with a 90 ns time constant, so the stage-1
levels came out up to 3 % of FS low. Its output branches could source
only their own 6 uA, and the lvt pair ran at gm/Id 14 to 17 into
3.5 pF. The core became a recycling folded cascode with 1:4 mirrors,
which doubles Gm and the slew current at the same supply current.

11. Common-mode loop slower than the differential loop
======================================================

Step 0 kept a 0.76 % tail because the common-mode loop was four times
slower than the differential one, with 2.2 pF of sink gate on the
control node. Common-mode control moved to short PMOS load fingers and
the sense capacitors grew to 3 Cu1 a side.

12. Tail in triode at the slow corner
=====================================

With an input pair 1 um long the tail had 0.13 V across it at the slow
corner, so its current followed the input common mode, which the
recycling mirrors turned into positive common-mode feedback. The loop
bench reported 433 deg at the time. The pair was shortened to 0.5 um,
which leaves 0.28 V, and the loop bench now gives a margin of 0 where
the loop gain at 1 kHz is not positive.

13. Recycling branches starved
==============================

With 1:3 mirrors, channel-length modulation left 4 uA in the cascode
branches and step 0 settled only to 0.35 %. The mirror ratio is 1:4.

14. OTA bias slow out of power-down
===================================

vbp took about 3 us to come down from vdda (0.5 uA into 3.5 pF of tail
gate), so hold fell while the OTA was still off its bias. The PMOS
units were shrunk to 4/1 and the master branches carry 1 uA.

15. Malformed junction areas
============================

A generated OTA netlist ran parameters together (ad=0.1218as=0.1218),
and ngspice read the junction areas wrongly without a warning. Every
parameter is now separated.

16. Loop break by L and C
=========================

A 1 MH and 1 F loop break gave erratic AC results from an
ill-conditioned matrix. The loop bench uses double injection at the OTA
output pins instead, checked against a toy loop with a known answer.

17. Amplitude stage output dip at the start of p2
=================================================

Between two equal levels the output fell 38 mV (3.2 % of FS) for about
25 ns at every p2 edge. OTA2 has no feedback in the non-overlap gap,
and switch charge on its input throws its output off before CH closes
the loop again. The output gates now close only 40 to 100 ns into p2,
through a slow inverter, and open promptly when p2 ends.

18. Amplitude bench stimulus changed at the sampling edge
=========================================================

The first ampstage run gave a 1.7 % gain error at every code. The
staircase source in the bench began to return to vcm exactly as p2
ended, so CS sampled a lower level than the one measured. The source
now holds its level 20 ns into p1, as stage 1 does.

19. Bias start-up bench passed a dead core
==========================================

With the start-up injector disconnected, the bias outputs stayed at
about 2 pA, which is within 5 % of their own final value from the
start, so the bench reported a start-up time of 6 ns. A case now counts
as started only where both outputs end above 0.3 uA.

20. vcm kicked by the switch gates
==================================

With the plate switches widened, the chip bench measured 20 mV between
the outputs and vcm during wake. The outputs were quiet; vcm itself
dipped for 0.1 ns at each phase edge, because the switch gates couple
into it and only 200 fF of wire sat on the node behind the 100 Ohm
source. The top level now carries 4.75 pF of MIM decoupling on vcm.

21. Output common mode off vcm after hold
=========================================

With hold2 released the pins followed OTA2, whose output common mode
sat 30 to 40 mV above vcm in the first chip runs where the CMFB replica differs from the
running control voltage. The pins are now held by the clamp until
ready rises (mute), so they leave vcm only with the first level.

22. Sequencer flop flips at the fast corner
===========================================

At ff, 85 C, 1.9 V the chip bench ended with ready a cycle late and
only 15 levels in the run. A 1.6 us run that saved the nodes of the
second synchroniser flop (dfrtp_1) showed the fault. With its clock
high and steady since 1.018 us and its D input steady since 1.009 us,
the master latch node a_543_47 fell from 1.90 to 0.25 V and a_761_289
rose from 0 to 1.65 V within one accepted time step, from 1510.01 to
1510.22 ns. The slave was transparent and passed the value to Q, half
a cycle early. Nothing drove that node. The step was set by CLKGEN's
delay stage, which switches there, 1.2 ns before p1 falls. The count
flops flipped the same way at 2.51, 3.51 and 4.51 us. The kit's cell
netlists carry no junction areas, so the latch nodes hold only gate
capacitance. The same happened with vntol 1e-7 and with maxord 2, and
not with reltol 1e-5, which costs three times the CPU time. A whole
run at reltol 1e-5 counted right and met every chip row at the fast
corner (2026-12-22), so the fault is the simulator's and not the
circuit's.

The chip bench now simulates the sequencer's synthesised gate netlist
as logic, in Icarus through d_cosim with the kit's functional cell
models and 1 ns from clock to output. Its pins keep the kit's cells:
the inputs carry the Liberty pin capacitance, and each output leaves
through an inv_1 or buf_1 into its shifter, with the edges of a _1
flop's output stage. This is the cheaper cure. A tolerance for the
whole deck triples the run, and no ngspice option reaches the
sequencer alone. The bench still judges the function of the logic
that synthesis made, and the kit-cell view stays in the powerdown
bench. Its timing is judged by static timing in the sequencer flow.
Side by side at tt on this machine, four runs sharing eight cores,
the chip run took 12.3 min against 16.8 min with the kit-cell view.

23. Chip bench rest error from the logic's first step
=====================================================

The first chip runs with the logic in Icarus gave 32 to 59 mV between
the outputs and vcm, at 2 ns. The bridge's outputs are low at the
operating point, before the logic runs, so the analog operating point
was solved with every select and hold low. The reset reached the pins
2 ns later, and the switch gates that it turned over pulled vcm 70 mV
down for about 5 ns while the clamped pins stayed put. The pins that
reset high now leave the logic inverted and pass an inv_1, so the
operating point holds the powered-down state.

24. Stage benches on ideal bias currents
========================================

The sinestep, ampstage, loop and ota benches fed the OTAs 1.0 and
1.2 uA from ideal sources at every corner, while BIAS gives 0.73 and
0.87 uA at the slow corner and 1.32 and 1.58 uA at the fast one. The
stages were therefore never judged at the current they have in the
macro, and the slow corner looked better than it is (sine-step stage
0.099 % of FS at the ideal current, 0.286 % at the real one). Each of
these benches now takes its currents from daysine_bias through its pd
shifter, and prints them. The loop and ota benches, which work from
the operating point, were checked to find the running core at every
corner (the same currents as the bias bench's transient). The misses
that this shows at the slow corner with mismatch are on the pending
list.
