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

25. OTA1 reset after a polarity reversal at the slow corner
===========================================================

With BIAS feeding OTA1 at the slow corner, levels 0 and 8 came out
0.29 % of FS small (0.50 % in one mismatch sample), the first levels
after each polarity reversal. In every other step the charge that
Cin takes from the reference at the start of p1 cancels the charge
that the selected CF groups give back as their bottom plates return
from v1 to vcm. After a reversal both have the same sign, and each
input of OTA1 is thrown about 0.1 V. At ss, -40 C the reset loop then
slewed for 200 ns with one fold node at 1.3 V and settled with a time
constant of 100 ns (60 ns at tt), leaving 2.3 mV on the input at the
end of p1. BIAS gives 27 % less current there, and the OTA's current
falls further. ib1 was raised from five to seven mirror units
(1.4 uA at tt), which brings the slow corner back to the current that
tt had. The sinestep bench at slow then gave 0.091 % of FS and 0.091
to 0.106 % over five mismatch samples. The running power rises by
about 21 uW.

26. Amplitude-stage CF top plate above vcm at the slow corner
=============================================================

One mismatch sample of the ampstage bench at the slow corner gave a
gain error of 3.7 % at G = 7, only for the negative input level. At
the start of p2 the CF bottom plate steps from the output to vcm,
which throws the top plate of one half up to 1.39 V. Its return to
vcm was an lvt NMOS alone, nearly off with its source at vcm, so the
plate was still 70 mV above vcm when p1 began, and the next transfer
lost that charge. The CH top plate, thrown above vcm in p1 by the
output step, had the same weak return. Both returns are now
transmission gates. The five slow samples then gave 0.17 to 0.65 %.

27. OTA capacitor straps shorted across the bay
===============================================

The first LVS of the drawn OTA merged vctl with ab and outp with atp.
The metal4 straps of both capacitor columns ran at the same heights
and the bay trunks of the two columns were interleaved, so straps from
opposite sides overlapped. The left column's nets now come first in
the bay, and every strap ends before the other column's straps begin.

28. Guard rings of unequal height side by side
==============================================

Magic reported contacts that abut or overlap only in part between
subcells where two generated devices of different width shared a ring
side. Such rings are now kept 0.7 um apart, and one n-well is painted
under each run of p-channel devices with the same body, which closes
the nwell.2a notches that the gap opened.

29. Stubs from two rows met in a channel
========================================

The first channel stacking put the first gate track only 0.25 um below
the last stripe track, so the via pads of stubs coming down from the
row above and up from the row below overlapped (met1.2, via.2). The
gap between the two parts of a channel is now the track pitch plus
0.25 um.

30. Generator contacts on alternate gates
=========================================

Below L = 0.26 um the kit's MOS generator puts contacts on alternate
gates even when both contact rows are turned off. In the two-finger
gate devices this gave licon and mcon errors next to the rails. The
gate cells now pass min_allc 0, which keeps the bare gates that the
poly columns join.

31. Gate cells failed when abutted
==================================

Two daysine_nor2 cells side by side left an nwell.2a notch, because
the generator's own well around the 4 um pull-up reaches 0.31 um below
the diffusion. An inverter mirrored next to another failed poly.2,
because its input pad was 0.085 um from the cell edge. The cell well
now takes in the generator's well, and the inverter's pad sits 0.1 um
further in.

32. Bias nodes above vdda at power-down entry
=============================================

At pd assertion XCK, which then hung from pd, lifted xb to 2.69 V at
the fast corner, 0.79 V above vdda, and XMPI saw 2.39 V from gate to
drain at every sleep entry. The bias bench now asserts pd again at
20 us and prints the highest internal node above vdda. It also showed
the mirror drains sa, sb, so1 and so2 about 0.5 V above vdda, because
the cascode gates rose to vdda after the cascodes had turned off and
left those drains floating. XCK now hangs from kb, which falls within
a nanosecond of release and rises at entry on about 2 uA, only after
pdb has turned XSXB on. The cascode gates go to vss in power-down,
with the cascode gate diode opened by a series switch, and 130 fF from
vp to vdda holds vp while a1 rises at start-up. The figure fell from
0.79, 0.87 and 0.93 V to 0.070, 0.056 and 0.043 V at fast, tt and
slow. The cascodes left on cost about 7 nA of mirror leakage in
power-down at the fast corner.

33. MIM plates too close to foreign metal3
==========================================

At a unit pitch of 7.4 um, and with bottom plates joined on metal3,
Magic reported capm.11 (MiM cap spacing to unrelated metal3 under
1.34 um) 24,000 times. The plate of the west neighbour lay 0.74 um from
each capm, and every metal3 join came within 1.34 um of two capm. The
pitch is now 8.1 um, bottom plates join on a metal2 strap under them,
and the dummies join on metal4.

34. Via4 on the kit MIM cell's top plate
========================================

The top plate metal4 of the kit cell lies wholly over its capm contact,
so a via4 painted on it in the parent partly overlaps a contact of the
subcell, which Magic refuses. Each unit now has a top-plate tab into
the gaps above and below it, the row pitch is 7.0 um so that a via4
fits in a gap, and the tabs are the same on every unit so that their
capacitance to the unit's own bottom plate scales with the unit count.

35. Contacts lost in the GDS
============================

LVS found every gate output open. The script snapped each edge of a
contact to the 5 nm grid separately, which made some 0.26 um via1
0.255 um tall, and Magic writes no cut into a contact under its
minimum size. Contacts now snap their centre and half size separately.

36. Top plate beside the neighbour's bottom contact
===================================================

Each unit's top plate sat 1.66 um from the metal4 bottom-plate contact
of its west neighbour, about 0.45 fF a pair. Where a group filled two
neighbouring columns this added 0.1 fF per unit across CF1 and CF4 and
none across the other groups. Metal4 vss lines between the columns now
screen it, and every group carries 2.784 to 2.796 fF per unit from top
to bottom plate.

37. OTA port jogs on one height
===============================

The OTA's south-edge pins all sit at one height, and their first jogs
on that height shorted vcm with v1p, v1n, hold, ib, p1 and p1b. Each
south pin now drops to a jog of its own below the OTA, the westmost to
the highest, before its lane.

38. Couplings that slowed the extracted stage
=============================================

The extracted stage held 2,100 couplings between signal nets, mostly
where the metal2 stubs crossed the bus tracks, and its tt sinestep run
took 328 s of CPU against 135 s on the schematic. With every coupling
folded to ground the same run took 182 s. The stubs now run on metal1
under a metal2 vss plane with a hole at each stub's own track, and the
run takes 241 s.

39. Bus packing put controls beside the top plates
==================================================

Packing bus tracks that share no x range into common slots saved 7.6 %
of the area, but put rst beside the n-half top-plate tracks (1.7 to
3.3 fF against none on the p half). The charge that rst injects when
the reset opens raised the tt level error from 0.094 to 0.17 and
0.20 % of FS. The bus keeps one track for each net, with the top-plate
nets at the end away from the switching controls.

40. Two nor2 cells side by side
===============================

Two daysine_nor2 cells abutted left a 0.12 um nwell notch where the
generated PMOS wells reach below the cell well (nwell.2a). The gate
cell's well now takes in the generator's well (failure note 31), and
the stage's gate row is also ordered so that no nor2 abuts another.

41. Amplitude-stage output gate near 1.0 V at the slow corner
=============================================================

One mismatch sample of the ampstage bench at the slow corner gave
0.65 % at G = 2, and the nominal gave 0.18 %, twice the other codes.
The output gate was an lvt NMOS beside a standard PMOS, and at ss,
-40 C and 1.7 V both are nearly off near 1.0 V, where the gate reached
64 kOhm. A pin stepping up to a code 2 level then settled into its
1 pF with a time constant of 55 to 70 ns and was 0.3 to 2 mV short
when the levels are read. The PMOS is now a 2 um lvt device, which
keeps the gate under 9 kOhm. A 4 um one settled as well but doubled
the kick that its channel charge gives the held pins when p2 ends.

42. Amplitude-stage sampling top plates above the summing node
==============================================================

Three mismatch samples at the slow corner gave 0.43 to 0.56 % at G = 7,
against 0.20 % nominal. With the clock period doubled the worst sample
gave 0.14 %, so the error was settling in p1. At the start of p1 the
bottom-plate step throws the CS top plates of one half up to 1.18 V,
0.25 V above the OTA2 input. Their lvt NMOS switches are weak there at
ss, -40 C, and the charge reached the summing node with a tail of
about 80 ns. The top-plate switches are now transmission gates with
1 um of lvt PMOS per unit.

43. Amplitude-stage sampling gates near 1.0 V
=============================================

The gates from v1 to the CS bottom plates had the same dead zone as
the output gate, 260 kOhm a unit near 1.0 V at the slow corner.
Stage-1 levels 1, 6, 9 and 14 put one side there, and the ampstage
bench, whose input sits at vcm +/- 0.34 V, could not see it. In the
chip bench at the slow corner the small and middle levels came out
short, with a level error of 0.278 % of FS and a 3rd harmonic of the
levels at -55 dBc. The PMOS of these gates are now lvt, and the chip
bench then gave 0.055 % of FS with harmonics 2 to 7 at least 73.9 dB
down.

44. OTA gain at 0.6 V a side at ff, 85 C, 1.7 V
===============================================

In the crossing case ff_hot_low the OTA bench gives 39.6 dB at 0.6 V a
side against the project's 60 dB, and 71.2 dB at vcm. BIAS gives
1.82 uA there, 30 % above tt, and at 0.25 V from each rail both output
cascodes are in triode. The fold nodes sit at 0.20 to 0.23 V with the
NMOS output at 0.251 V, and the PMOS loads at 0.20 to 0.23 V below
vdda with the other output at 1.449 V. Three changes were run in the
OTA bench on 2026-12-23 at tt, slow, fast and five crossing cases, and
none is kept:

* Cascode gate diodes longer (NMOS 0.6/12, PMOS 1/4) raised the gain at
  vcm to 73.5 dB but lowered the swing gain to 36.0 dB in ff_hot_low
  and to 48.8 dB at tt, because the gates moved away from the rails.
* Cascode gate diodes shorter (NMOS 0.6/4, PMOS 1/1.5), which is what
  the earlier trial of wider diodes did, gave 46.5 dB in ff_hot_low.
  The gain at vcm fell to 65.1 to 66.8 dB, under the 66 dB of ota_gain
  at every ff case, with the mirror outputs and loads out of
  saturation.
* The same diodes with both output cascodes twice as wide gave
  45.5 dB in ff_hot_low, with the fold nodes at 0.18 to 0.20 V, and
  68.1 to 70.6 dB at vcm.

Two devices of each output branch must share 0.25 V at the current that
BIAS gives at 85 C, so the cure is a wider output branch (mirrors,
cascodes and loads) or a bias current that does not rise with
temperature, with OTA1 drawn again. The amplitude stage, where the OTA
swings 0.6 V a side, gives 0.28 % against its 1 % in the same case,
and the row stays on the pending list.

45. One slow-corner mismatch sample at the sine-step limit
==========================================================

Run outside CI with `signoff sim --corner slow --samples 5` on
2026-12-23 at commit f866d1d, on the extracted stage, the sinestep bench gave 0.102 % of FS nominal and
0.063 to 0.501 % over the five samples. Sample 4 misses the 0.5 % at
level 10, with levels 8 and 14 at 0.36 and 0.34 %, while its first half
stays at or under 0.12 %. Levels 10 and 14 are the steps where the
23-unit group is switched in the negative half, and level 8 follows the
polarity reversal. Against the nominal run that sample's OTA1 leaves
its slew 20 to 30 ns later in p2, its NMOS cascode gate sits 25 mV
lower, its output common mode 14 to 25 mV higher and its input 20 to
43 mV higher. Both runs end p2 with both outputs still rising together
and the CMFB control node still moving, on a tail of roughly 150 ns.
The likely reading, which these runs do not prove, is that the sample's
mismatch turns that common-mode tail into a differential error of 3 to
5 mV at those steps. Three changes were run on copies of that sample's
deck, with its mismatch draws kept, and none cured it:

* ib1 raised by 14 %, by a current source beside BIAS, gave 0.46 % of
  FS, with level 8 down to 0.21 %.
* ib2 raised by 15 % in the same way gave 0.50 %.
* 2 pF on each OTA1 cascode gate gave 0.50 %, and 0.096 % nominal.

The next change to try is a faster common-mode loop in OTA1, which
needs the OTA drawn again, and the miss stays on the pending list.

46. CPU of the extracted stage
==============================

Side by side on one machine on 2026-12-23, `signoff run` of
signoff/daysine.toml took 93.2 CPU-min on the netlists of commit
9d3d12b, and both configurations took 85.1 CPU-min on commit f866d1d
(72.2 and 12.9), which is 91 % where 65 % was aimed at. The extracted
stage costs about 1.6 times the schematic one in each sinestep run
(234 against 143 s at tt, side by side), with 18 % more time points and a denser matrix
from its 1,786 wiring capacitors, and it runs eleven times. The KLU
solver (58 % of the chip bench's CPU, same figures) and one period after
a short wake in the sinestep bench (half its CPU) are kept. Two more
changes were run at tt on the schematic stage and are not kept:

* Stage 1 loaded by the input network of stage 2 alone, without OTA2
  and its feedback and hold capacitors, took 89 s against 97 s.
* A 20 ns step limit in place of 5 ns took 112 s against 97 s, with the
  same level error.

In the CI run on a clean clone of commit 5203377 the chip runs took
10.6 to 12.2 min, with only the three of them left running for most of
that time. The same chip deck at slow took 499 s of CPU at 09:00,
590 s at 10:50 and 730 s in that CI, so the slow run's 12.2 min is over
the 12 min aimed at on a day when this machine runs slow.

47. Noise of the recycling OTA
==============================

The model bench, in the CI run of commit f90bcd8 on 2026-12-23,
estimates the SNR from DC to 500 kHz at 62.3, 63.8 and 61.0 dB at tt,
slow and fast, against 64 dB. The plan's noise budget took 189 uV at
the output for OTA1 and 128 uV for OTA2, and the model finds 466 and
397 uV at tt. In a .noise of the OTA at the fast corner, 5 MHz, the two
diodes of the recycling mirrors give 63 % of the output noise and the
1:4 mirror outputs 18 %, while the input pair gives 16 %, because the
mirror multiplies its diode's noise current by four. The autozero of
stage 1 doubles the OTA1 white noise, as the reset sample and the
transfer sample are independent, and OTA2 adds its 1/f noise, which no
correlated double sampling removes. The input gate capacitance of each
OTA, about 0.36 pF a side, raises the noise gain of both stages.
Three changes were run through the model's block simulations at the
fast corner, on copies of the tree of commit f90bcd8 on 2026-12-23
(ota and loop benches by `signoff sim`), and none is kept:

* 3 pF on each OTA2 output in the amplitude stage gave 62.5 dB.
* The same with the recycling mirrors at L = 2 um gave 63.6 dB, with
  ota_gain_swing at 60.1 dB and stability_amplitude at 61.1 deg on the
  schematic at fast.
* The same with the mirrors at L = 3 um gave 64.3 dB, with
  ota_gain_swing at 58.3 dB against its 60 dB at fast, because the
  longer mirror outputs leave saturation at the 0.15 V that the fold
  nodes sit at.

The mirror length trades noise against swing in this OTA, and a cure
needs an OTA with less noise from its current mirrors, drawn again. The
row stays on the pending list with its best figure.

48. Common-mode dip of vcm at the first transfer
================================================

The chip bench at the slow corner, run on 2026-12-23 from commit
3a12521 with the nodes of both stages and the vcm current of each
stage saved, gave a rest error of 8.14 mV against 10 mV, 2.3 ns after
p2 rises in step 0. Both pins stood at vcm while the vcm node dipped
8.7 mV for about 2 ns. The sine-step stage drew 100 fC from vcm in its
first transfer, while the amplitude stage drew 13 fC. When hold1 falls,
the stage-1 output common mode is still 30 mV above vcm, and the first
transfer moves the summing nodes with it, so the Cin bottom plates
take a common-mode charge from vcm. The clamp of each pin (2 um lvt)
and the 1 pF load follow vcm with a time constant of a few ns, so the
dip appears almost whole as a rest error. Three changes were run at
slow on the same tree:

* The clamp four times wider gave 6.90 mV.
* The vcm decoupling doubled to 32 Cu2 (9.5 pF) gave 5.37 mV, with the
  dip at 5.8 mV.
* Both together gave 4.60 mV, the worst at the same edge, and 3.61 mV
  at the rising p1 that follows.

Both changes are kept. The common-mode offset of stage 1 after wake
belongs to OTA1's common-mode loop, which changes with the drawn stage.

49. Equivalence proof blind to a clock edge
===========================================

In a scratch eqy run on 2026-12-23, the routed sequencer netlist with
the count[0] flop changed from dfrtp_1 to dfrtn_1 was reported
equivalent to the RTL. eqy matches registers by name and proves the
logic between them with every register on one clock, so the edge of a
flop is outside its proof. Reading both designs through clk2fflogic
caught the change, but then failed the unchanged netlist too: the
partition of ready is not inductive there, because its D input comes
from the inverted output of the dfbbn flop of hold2, whose internal
state has no matching name. daysine/edges.py now compares the clock
edge of every register with the RTL's, and scripts/seq_equiv.sh fails
on any difference. tests/test_seq_equiv.py plants the changed edge.

50. Bits of select matched one place off
========================================

The first eqy run on 2026-12-23 failed partitions sel.0 to sel.2 of
the unchanged routed netlist. The RTL declares select[3:1], OpenROAD
writes wire [3:0] select, and eqy matched the bits by position. With
splitnets on, each bit is named by its index, and all 15 partitions
are proven.

51. Dead operating point in the static noise runs
=================================================

The first run of the closed-loop noise deck of the model bench at the
slow corner (`signoff sim signoff/daysine.toml model --corner slow`,
2026-12-23) settled every analysis of the p2 state, and in a later run
the reset state of step 1, with 20 to 30 nA of analog supply. OTA1
then read 7,581 uV and snr_db 41 dB. Each .noise and .ac finds its
operating point again, and at ss and -40 C gmin and source stepping
failed and landed on the zero-current state of the current reference,
which is a DC solution because the reference starts only through a
capacitor. The deck now gives starting voltages to the summing and
output nodes, the reference and each OTA's bias and control nodes, and
prints each state's supply current. The model fails the bench when a
state draws less than 80 % of the largest, or the largest is under
10 uA. Since then every state at every corner has drawn the same
current.

An earlier version held the floating summing nodes with 1 TOhm, and
the stage-1 output common mode settled at 1.47 V at tt, because
junction leakage outweighed the resistor. 1 GOhm would break the
autozero below about 80 Hz, so a 1 TH inductor from output to input
now closes the loop at DC and is open from 10 Hz up.

52. SNR as the ADC samples it, on the first-cut OTAs
====================================================

The model bench reads the SNR as the monitor ADC takes it, one sample
a step with every variance in full, and takes each OTA term from a
closed-loop .noise of its own connection, with the reset and transfer
samples of OTA1 and the amplify and hold samples of OTA2 added in
amplitude. On the first-cut OTAs (`signoff sim signoff/daysine.toml
model` at each corner, commit dcb22b0, 2026-12-23) it gave the
following terms at the output, in uV rms per sample.

==================================  ======  ======  ======
Term                                tt      slow    fast
==================================  ======  ======  ======
summing node reset                  129.1   105.0   154.0
reference sampling                  82.6    67.9    97.0
OTA1 with its autozero              587.3   578.6   677.3
CS sampling                         110.8   91.8    129.3
CF2 reset                           83.8    69.4    97.8
CH sampling                         83.8    69.4    97.8
OTA2 amplifying and holding         429.6   403.0   474.8
all terms                           761.1   728.6   867.8
snr_sampled_db                      60.98   61.36   59.84
snr_held_db                         62.04   62.42   60.90
==================================  ======  ======  ======

The sampled reading is the worse by 1.06 dB at every corner and sets
snr_db. The OTA1 term grows with the noise gain C_total/CF, so the
peak steps (3, 4, 11 and 12) are the noisiest, 324, 527, 669 and
742 uV at tt for the selects of steps 0 to 3. The model treats each
OTA as one input-referred source with the phase of its input-pair
path, so cascode and load noise entering at other nodes may not follow
that phase exactly.

53. Two-stage OTA latched at DC through its own common mode
===========================================================

The first netlists of the two-stage OTA2 settled with both outputs at
vdda, with the common-mode control first on the first-stage sinks
(a scratch open-loop deck at slow) and then on the second-stage loads
(loop bench at fast). Control of the first-stage load closes a positive
common-mode loop through two inverting stages, and the tail's output
conductance closes another through the feedback path, here the 1 GOhm
DC network of the benches. A local loop now holds the mean of the
first-stage outputs at the drivers' gate voltage, the switched-capacitor
control acts on part of the second-stage loads, and the benches hold
the OTA2 input common mode at vcm.

54. Class-A OTA2 could not slew at the slow corner
==================================================

The ampstage bench at slow gave 38 % at code 7 with the first class-A
version of OTA2, because a rising output was limited to about 2 V/us
by 7 uA of load current into about 3.3 pF. Half of each load is now
coupled to its driver's gate through a capacitor and refreshed to its
bias once a period, so that a rising output takes more than the
quiescent current.

55. Gain error of the two-stage OTA2 in the amplitude stage at slow
===================================================================

With the two-stage OTA2 (commit f15733a, `signoff sim
signoff/daysine.toml ampstage --corner slow`, 2026-12-23) the codes
G = 2 to 7 gave gain errors of 0.93, 0.19, 0.10, 0.19, 0.69 and 0.73 %
at slow, against 0.04 and 0.05 % at tt and fast. The drive bench gave
1.43 % at slow, at the smallest level, and the chip bench 0.30 % of FS
against 0.06 % with the recycling OTA. Eleven variants of the Miller
capacitor, the tail current, the common-mode control and the load-gate
refresh did not remove it.

A run of the same deck on 2026-12-24 with the stage's inner nodes
written out found two causes. Signed, the errors were -0.94, -0.19,
-0.10, +0.19, +0.69 and -0.73 %: two patterns, not one.

* Codes 2 to 4: at the end of p1 the CF plates held the right charge,
  but the bottom plate of the high half sat 3.6 mV from the output. The
  output common mode was still moving at about 0.1 V/us, and its
  current through CF crossed the bottom-plate gate, 2 um of lvt NMOS
  and 4 um of standard PMOS, which has tens of kOhm near 1.0 V at ss,
  -40 C and little near 0.7 V. CH then sampled the output, not the CF
  plate. The common mode moved because OTA2's inputs sat at vcm, where
  the lvt pair left its tail 0.10 to 0.28 V at ss, -40 C and 1.7 V: the
  tail current, and with it the first-stage and output common mode,
  followed each phase's input common mode, which itself followed the
  output common mode that CH had sampled.
* Codes 5 to 7: OTA2 slewed for most of p1. Each Miller capacitor takes
  half the tail current, about 3 uA at slow, and code 7 swings the
  output from one held level to the other, 2.35 V differential.

Fixes, each run at slow on a copy of the deck: the gate to the output
at 4 um of lvt NMOS and 8 um of lvt PMOS took codes 2 to 4 to 0.05 %;
a tail of 28 units (16.8 uA at tt) with 14 sink units took code 7 to
0.16 %; and the plates that face OTA2's inputs reset to vcmi, 0.30 V at
slow from an lvt follower below vcm, took every code under 0.08 %,
because the tail keeps 0.6 V. With the later Miller zero and control
capacitor (failure notes 58 and 61) and the follower of failure note
63, amplitude_codes is 0.053, 0.025 and 0.077 % at tt, slow and fast
(`signoff sim` at tt, slow and fast on 2026-12-24, commit 938c493).

56. Acquisition from the opposite peak at slow
==============================================

The drive bench's acquisition from a charged ADC capacitor was first
written with the capacitor left at the opposite peak of the output,
and at the slow corner (`signoff sim`, 2026-12-23, from commit 3a12521)
it gave 1.33 % against 1 % at step 7, the smallest level. The case
was then replaced by the opposite of each sample, which the design
review asked for and which is met. A failing case must stay in, so
the bench now runs a second period in which the same capacitor pair
starts from the opposite peak, with the row drive_window_peak. At slow
(`signoff sim` on the netlists of commit 2a51822) step 7 comes out
3.2 mV short, 1.34 %, and the other odd steps 0.30 to 0.49 %, against
0.22 and 0.16 % worst at tt and fast. The 0.5 pF capacitor at
-0.59 V a side pulls a pin at +0.12 V down by about 0.24 V, and
OTA2 has not restored it by the end of the 100 ns window at slow.
The recycling OTA stayed in the stage until then. With the two-stage
OTA2 the case was 1.146 % at slow before its Miller zero moved into
the left half-plane, and 0.24 % after (failure note 61): the pin had
rung back through the hold loop, with 70 deg of margin, at the end of
the window.

57. OTA2 bench operating point at 0.3 V a side
==============================================

With OTA2's inputs at vcmi, the ota bench, which drove the OTA1 and
OTA2 gain copies from one source and took a fresh operating point for
each swing point, gave -1.3 dB for OTA1 and -67 dB for OTA2 at 0.3 V a
side at slow (`signoff sim`, 2026-12-24): gmin and source stepping
failed and the transient fallback settled on a latched state, while
the same points converged in other orders. The OTA2 figures moved to
benches/ota2.sp, with a gain copy and a BIAS of its own for each swing
point, each started from its own balanced state, so that one operating
point holds all of them. The ota bench is again the OTA1 bench it was.

58. Stability margins of the scaled OTA2
========================================

With the tail at 28 units, the common-mode loop of OTA2 crossed at
1.6 MHz with 41.4 deg at fast and 43.6 deg at tt against 45 deg (loop
bench, 2026-12-24). Four sensing capacitors in place of six gave
43.7 deg. A 12-unit Cu1 capacitor from the control node to vdda, which
divides the sensed step, gave 51.8 deg at fast, and with the Miller
zero of failure note 61 the margin is 54.7 deg at fast (CI run of
commit 0575a65).

59. KLU held the amplitude stage at 90 ps steps
===============================================

After the follower for vcmi went into the amplitude stage, the ampstage
bench at slow ran for over 10 minutes where it had taken 1.5 (signoff
sim, 2026-12-24). Runs of copies showed time steps near 90 ps from the
end of wake onward, with no oscillation on any node. The same devices
written flat at the end of the stage ran in 10 s for 3 us, and flat
after the OTA2 instance again stalled, so it depended on the order of
the matrix; an ideal source for vcmi or the default solver ran in
about 10 s. The ampstage bench at slow took 105 s with the default
solver against 90 s with KLU on the recycling OTA. On the netlists of
commit 3a7ec50 KLU stalled again, in the ampstage bench at slow and the
drive bench at every corner (over 6 min of CPU where 2.5 min suffice),
while the chip bench ran at all three corners in 1,788 s of CPU and
622 s of wall time, three runs at once, against 2,536 s of wall time
for the same runs with the default solver in the CI of commit 3a7ec50,
and gave the same figures (`signoff sim`, 2026-12-24). The powerdown
bench, with the macro asleep, took 172 s with KLU against 334 s at
fast, with 12.78 and 12.83 nA against 12.78 and 12.78 nA. The ampstage
and drive benches therefore use the default solver and the chip and
powerdown benches keep KLU; a later change of the netlists can bring
the stall back there, and it shows as a run far longer than usual.

60. OTA2 Miller capacitor at 0.83 pF
====================================

A Miller capacitor of 0.83 pF in place of 1.2 pF, with the zero of
failure note 61, met the stability rows (67.5 deg in hold at fast) and
took drive_window_peak at slow to 0.98 %, but amplitude_codes at slow
rose to 0.99 % at code 7: the faster first stage let the class-AB load
gates lift the output common mode to 1.1 V in p1, and the high output
reached 1.69 V (vdda 1.7 V). OTA2 keeps 1.2 pF.

61. Ringing of the hold loop at the drive window
================================================

With 20 squares in the nulling resistor, OTA2 had 68 to 70 deg in its
hold and amplify connections, and the pin that an ADC capacitor at the
opposite peak had pulled rang back through the hold loop: 1.146 % at
step 7 at slow. With 40 squares, about twice 1/gm of the drivers, the
zero moves into the left half-plane, the margins are 81 to 88 deg, and
drive_window_peak at slow was 0.24 % on a copy of the drive deck
(2026-12-24), and 0.105, 0.262 and 0.170 % at tt, slow and fast
(`signoff sim` at tt, slow and fast on 2026-12-24, commit 938c493).

62. Input-pair share of OTA2 noise
==================================

The Daysine architecture (section 6) asks that the input pair give at
least half of the OTA output noise in .noise. In the loop bench's
.noise (`signoff sim` at tt, slow and fast on 2026-12-24, commit
938c493) the pair gives 21 to 26 % of the hold noise and 34 to 39 % of
the amplify noise. At fast, counted per device, the hold noise is 26 %
pair, 24 % drivers, 20 % nulling resistors, 16 % first-stage sinks and
the rest output gates and loads, and the amplify noise 38 % pair, 24 %
sinks, 14 % drivers and 14 % nulling resistors. The OTA2 terms of the
model meet the plan's budget at fast (190 uV amplifying and 177 uV
holding in the CI run of commit 0575a65, against 200 and 180 uV).

Three changes were run in the loop bench at fast on copies of commit
9f5cdb9 (2026-12-24), none kept:

* sinks of 0.42 um by 20 um in place of 0.5 by 16 (two thirds of the
  gm): 27 % in hold and 41 % in amplify, with the common-mode margin
  down from 54.7 to 49.2 deg;
* an input pair twice as wide, nearer weak inversion: 26 and 37 %;
* both: 26 and 39 %.

In hold, the drivers' and the nulling resistors' noise reaches the pin
over the whole loop bandwidth through the Miller capacitors, and only
a larger gm of the pair against its Miller capacitor makes the pair's
share grow. That takes tail current: with the pair near weak inversion,
twice the gm is twice the tail, about 30 uW more at tt, against 169.3
uW now and 180 uW allowed. A smaller nulling resistor
costs the phase margin that the drive window needs (failure note 61).
The share stays on the pending list as out of reach within the power
limit.

63. OTA2 gain at ff, 85 C and 1.7 V
===================================

The crossings at commit 930910f gave OTA2 58.6 dB at vcm and 53.6 dB at
0.6 V a side at ff, 85 C, vdda 1.7 V with low passives, against 66 and
60 dB. vcmi was 0.39 V there, one gate-source voltage of a 4 um lvt
follower below vcm, and the lvt pair, with only 0.37 V from gate to
source, left its tail at 0.76 V: 0.18 V across the pair against a
saturation voltage of 0.14 V, and an intrinsic gain of 8.5. A follower
of 24 units of 4 um at l = 0.5 um, in deep weak inversion, puts vcmi at
0.52 V there and gave 69.0 and 63.8 dB on a copy of that run; at the
slow corner vcmi stays low enough for the tail. Commit 938c493 carries
it, and the crossings are rerun on it (doc/crossings.rst).

64. Stage-1 level error at slow with OTA2 in stage 2
====================================================

With OTA2 in the amplitude stage, sine_levels at the slow corner rose
from 0.102 to 0.129 % of FS (CI runs of commits 6810b97 and 3a7ec50),
and at tt and fast it stayed at 0.094 %. The sinestep bench loads stage
1 with the amplitude stage, whose CS plates now sit between v1 and
vcmi, and at slow OTA2's input common mode moves by about 0.1 V between
the phases, so each CS group takes a common-mode charge from stage 1
as it starts to sample. That cause is likely but was not confirmed by
a run; the row is met with a wide margin, and sine_levels_mismatch at
slow, run outside CI, moved from 0.501 to 0.502 % in its worst sample
(failure note 45).

65. OTA1 without recycling gain, on a PMOS pair
================================================

A folded cascode without recycling gain was built for the sine-step
stage to cut its OTA1 noise term, 557 to 676 uV at the output with the
recycling OTA. Its tail is under common-mode control, so that the
common-mode loop takes its gm from a device whose noise reaches both
sides alike, and its sinks are degenerated by res_high_po resistors.
With a PMOS lvt input pair it could not settle the stage at slow within
the recycling OTA's 41.8 uA. The runs were `signoff sim` of one bench
at one corner on 2026-12-24, the sinestep bench on the schematic stage,
on the netlists of commits e2572ac and 0ab67ea and copies of them.

* 28 uA of tail with 2.8 uA loads brought the OTA noise in the loop
  bench at fast to 38 uV at the summing node in reset and 71 uV at the
  output in the transfer, against 128 and 212 uV for the recycling OTA.
  The stage gave 13.9 % of FS at slow, because each output slews up on
  its 1.9 uA load.
* Loads of 5.6 uA gave 1.80 %, a 22.4 uA tail with 8.4 uA loads
  1.47 %, and the same with a third of the loads on the common-mode
  control node 1.41 % at slow (0.166 and 0.096 % at tt and fast).

The miss at slow was level 8, the first step after the reference
polarity turns: its reset slews for 175 ns and ends 9 mV short. The
reset loop across the 12.7 pF of the summing node crossed at 1.4 to
1.7 MHz at slow against 2.85 MHz for the recycling OTA, because the
PMOS lvt pair gives only about 19 /V of gm per current at -40 C, where
an NMOS lvt device of the same size gives 28 to 31 /V. An NMOS-input
version with degenerated PMOS sources and NMOS loads crosses at 2.4 MHz
at slow at the same supply current and has been drawn, but it is not
yet in the stage: its last cut still leaves 0.369 % of FS at slow on
the drawn stage and misses model_agreement there. The recycling OTA
stays in the stage and snr stays on the pending list.

66. Bias reference left off by a short power-down
=================================================

A pd pulse of 20 ns after the reference ran left ib1 and ib2 near
20 pA at tt, slow and fast, and one of 100 ns at tt and slow. A chip
bench run at tt with pd high from 18.0 to 18.1 us gave a first period
after the pulse with a fundamental of 0.144 V peak, with ready high
over it. The
start-up was a one-shot kick: kb, raised slowly through a long device
during power-down, fell at release and pulled xb low through 130 fF,
so that XMPI drove a1. A power-down shorter than kb's 0.1 us rise left
no charge to give, while the clamps had already forced vp to vdda and
a1 to vss, the core's zero-current state. The bias bench released pd
only after a long power-down, or with a supply ramp, and never saw it.
Its case c now raises pd for 20 ns and for 100 ns once the reference
runs. Its first cut judged the 20 ns pulse up to 14 us, where the
next pulse's edge already moved the currents at fast, and gave 5.98 us
for a reference that had restarted in 0.94 us; that window now ends at
13.99 us.

xb is now a state that pd clears and only the running core sets. pd
pulls it to vss through a minimum NMOS in under 0.8 ns, while vp needs
3 to 6 ns to come within 0.3 V of vdda, so no pulse that stops the
core leaves it set. While xb is low, XMPI drives a1 through a switch
that pdb opens only while running, until XMPS, two mirror units, pulls
xb back to vdda. 130 fF from xb to vss holds it low while vdda ramps
with pd low, against the gate of XMPI, which lifted it with vdda
without that capacitor and delayed the ramp case's start by 7.7 us at
tt and beyond the run at slow. The runs were `signoff sim` of the
bias bench at each corner on 2026-12-24, and pulses of 2.5 ns to 1 us
in copies of it restarted the reference within 0.8 to 1.8 us at every
corner. A copy of the chip bench at tt with pd high from 18.0 to
18.1 us, run outside CI by `signoff sim` on 2026-12-25 on the netlists
of commit 706afdf, took ready low at 18.0 us and high again 15.4 us
after the second release, and gave a first period after the pulse
that ended 30.91 us after that release, with a level error of
0.0890 % of FS and 1.2052 V, as after a long sleep.

67. Sequencer equivalence proof: yosys's order, and registers not proven
=========================================================================

The CI runs of commits a6a34d9 and e6c8602 on 2026-12-25 failed
sequencer_equivalence: scripts/seq_equiv.sh did not prove the
synthesised netlist, partitions sel.1 to sel.3, while the routed
netlist, made from it, was proven. The netlist was the same file that
the CI run of commit 33c81e8 had proven. The gate netlist that yosys
writes for eqy (gate.il) comes out with its wires in another order
when the environment changes, and eqy partitions by that order: of 64
runs with made-up environments, 42 gave one order and failed and 22
gave the other and passed. select[3:1] and sel[3:1] name one net in
both designs. In the failing order eqy gave the netlist's flop to sel,
so the gate side of partition sel.1 held the flop and its next-state
logic while the RTL side held a buffer from the select[1] input, and
sat found a base-case model at its first step with sel[1] 0 against 1.

Matching sel alone (eqy's gold-nomatch and gate-nomatch on select)
proved both netlists in all 64 environments, but it also let through
a netlist whose sel[3:1] took select rotated by one, which the
unchanged script fails in eqy; only the separate clock-edge check
still caught it. That eases the gate, so it was not kept, and the
script is unchanged. Planted changes showed more: netlists with the D
inputs of select[1] and select[2], of count[0] and count[1], or of
hold1 and pol swapped, or with select[1] taking select[3]'s D, are
proven equivalent by the unchanged script, so the proof does not cover
the registers' next-state logic. Both misses stay on the pending list;
the check needs a register-level proof.

68. OTA2 first-stage common-mode loop under 45 degrees
======================================================

OTA2's first stage has a common-mode loop of its own: the mean of xp
and xn through XMKP and XMKN to vk, XMKC to vbs, and the sinks back to
xp and xn. The loop bench read the common mode by Blackman's relation
at the outputs with only vctl shorted, so this loop stayed closed in
both of its runs and was never judged. Read on its own, in the loop
bench at commit 7d75548 (2026-12-25), it crossed over at 1.2 to
1.8 MHz with 43.3, 45.7 and 40.4 deg at tt, slow and fast in p1 at
code 2, and 37.1 deg at ss, 1.7 V, -40 C with low passives, against
45 deg. With the sinks held, the tail's output conductance closes a
positive common-mode loop through the stage's capacitors (note 53), so
the return ratio is negative below crossover; with the input common
mode shorted by 1 uF it is an ordinary loop of 59 dB with 55 deg at
tt. A copy of the bench with the sink gates on their own net and
Tian's double injection there gave the same margins to 0.1 deg.

The pole at vbs, 1.5 pF of sink gates against the gm of XMSD, set the
margin. In copies of the loop bench at commit 7d75548, run at tt by
ngspice on 2026-12-25, 0.5 pF more on vbs took it from 43.3 to
38.3 deg and 50 fF more on vk to 40.4 deg, while 50 fF on xp and xn
left it at 43.1 deg. Copies with the first-stage loop drawn otherwise
gave, worst of hold and p1 at codes 2 and 7 at tt:

* XMKD and XMKC at 0.42 by 1.68 um in place of 1 by 4 um: 47.7 deg;
* XMSD and XMKC at four units, long devices: 51.3 deg;
* XMSD and XMKC at six units, long devices: 53.7 deg;
* XMSD and XMKC at three units, short devices: 55.0 deg, and 48.5 deg
  at ss, 1.7 V, -40 C with low passives;
* XMSD and XMKC at four units, short devices: 60.2 deg, kept.

XMSD now has four sink units and XMKC four, so 2.4 uA flows into vbs
and its gm doubles at the same 8.4 uA a sink, and XMKD and XMKC are
0.42 by 1.68 um. OTA2 draws 1.2 uA more. The loop bench gives the
first-stage common mode 60.2, 63.2 and 56.2 deg at tt, slow and fast
(`signoff sim` at commit 0dd20db), and stability_common_mode 53.3 to
66.7 deg over the crossings, the lowest at ss, 1.7 V, -40 C with low
passives (`python3 scripts/crossings.py crossings` of the ampstage,
ota2, loop and powerdown benches at the same commit, written to
doc/crossings_ampstage_ota2_loop_powerdown.rst). Every row of those
benches is met there.

The ampstage bench, run side by side at tt on the trees of commits
7d75548 and 0dd20db by `signoff sim` on 2026-12-25, gives amplitude_codes 0.0535 and 0.0758 % nominal, and 0.046 to
0.065 and 0.063 to 0.090 % over the five samples: every code lost
0.02 to 0.05 % of gain. Copies of both nominal runs with OTA2's nodes
probed show why. At code 7 the amplify phase leaves OTA2's output
common mode at 0.963 V in place of 1.008 V, so the low output
comes within 0.37 V of vss and the input error doubles (0.19 against
0.09 mV); at code 2 the amplified level is as before and the loss
comes in the transfer to CH. The row keeps its limit, 1 %, by a factor
of 13.

From the CI run of commit 33c81e8 to that of commit 4a4508a,
drive_window_peak fell at tt and fast (0.105 to 0.044 % and 0.170 to
0.093 %) and rose at slow, from 0.262 to 0.546 %; the drive bench at
slow, run side by side on the trees of commits 7d75548 and 0dd20db by
`signoff sim` on 2026-12-25, gives the same figures. The largest error
is at level 7, 0.236 V, acquired from the opposite peak: the pins ring
after the ADC capacitor's kick, and the capacitor takes 1.29 mV more
than the level, against 0.61 mV before. Copies of that run with the
first-stage loop drawn otherwise gave 0.45 % with three XMSD and XMKC
units, and 0.11 % with four units and XMKD and XMKC at 1
by 4 um; that netlist has 47.0 deg at fast and 43.5 deg at ss, 1.7 V,
-40 C with low passives in the loop bench (`signoff sim` and
`python3 scripts/crossings.py crossings --bench loop` on a scratch
copy), so it was not kept. The row keeps its limit, 1 %, with 0.45 %
to spare.
