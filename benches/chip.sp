daysine chip bench
* ==================================================================
* chip.sp  Whole macro from power-down release, code 7
* ==================================================================

.include ../spice/daysine_top.spice
.include ../spice/daysine_seq_cosim.spice
.param vdd=1.8 vddd=1.8 tpd=0.75u

* ------------------------------------------------------------------
* Sequencer logic
* ------------------------------------------------------------------
* The synthesised gate netlist runs in Icarus with the kit's cell
* models. As kit cell transistors its flops latched wrong values at
* the fast corner at reltol 1e-4, and they were half of the deck's
* devices.
.model daysine_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/daysine_seq.vvp"]

* ------------------------------------------------------------------
* Supplies, references and common mode
* ------------------------------------------------------------------
Vsa   vdda 0 {vdd}
Vsd   vddd 0 {vddd}
Vcm   cmsrc 0 {vdd/2}
Rcm   cmsrc vcm 100
Vrp   rpsrc 0 {vdd/2+0.3}
Vrn   rnsrc 0 {vdd/2-0.3}
Rrp   rpsrc refp 1k
Rrn   rnsrc refn 1k

* ------------------------------------------------------------------
* Digital inputs at vddd through 1 kOhm
* ------------------------------------------------------------------
* clk rises at k us; pd is released at tpd, by default 0.75 us in the low phase
Vclk  clksrc 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
Vpd   pdsrc  0 pwl(0 {vddd} {tpd} {vddd} {tpd+2e-9} 0)
Vg    gsrc   0 {vddd}
Rclk  clksrc clk 1k
Rpd   pdsrc  pd  1k
Rg0   gsrc   gain0 1k
Rg1   gsrc   gain1 1k
Rg2   gsrc   gain2 1k

* ------------------------------------------------------------------
* Macro with the ADC load
* ------------------------------------------------------------------
Xdut  vdda vddd 0 clk pd gain0 gain1 gain2 vcm refp refn outp outn ready daysine_top
Clp   outp  0 1p
Cln   outn  0 1p
Crdy  ready 0 10f

* running power over the last full period, both supplies
.meas tran idda avg i(vsa) from=16u to=32u
.meas tran iddd avg i(vsd) from=16u to=32u
.meas tran power_uw param='-1e6*(vdd*idda+vddd*iddd)'

.control
set num_threads=1
* KLU solver: the same figures as the default at 70 % of the CPU on
* these netlists, where the stage benches stall with it (failure note 59)
option klu
save v(outp) v(outn) v(vcm) v(ready) v(pd) v(xdut.p2) i(vsa) i(vsd)
tran 5n 32.3u
wrdata wave.txt v(outp)-v(outn) v(xdut.p2) v(ready)
wrdata rest.txt v(outp) v(outn) v(vcm) v(ready) v(pd)
quit
.endc
.end
