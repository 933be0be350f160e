* Solver step guard over the comparator decisions and the phase edges
*
* ngspice's step grows by about two a step after an edge and reaches the testbench's bound
* (80 ns in the whole-modulator testbenches, 40 ns in the quantizer's) some 50 to 100 ns
* later. A StrongARM that regenerates under a step much longer than its time constant
* (some 0.2 ns at tt) comes out wrong under trapezoidal integration, and a logic edge taken inside
* one long step leaves the latches ringing from step to step. The guard watches the quantizer
* from the bench through controlled sources, which load nothing, and bounds the step only
* where it must: the window level drives a Verilog-A device (step_bound.va) that calls
* $bound_step. It sets no breakpoint and is no XSPICE device, so the order is never cut and
* trtol stays as the deck sets it. The windows follow the circuit's own phases, so they hold
* at every corner and for every input.
*
* From the CLK rise until the flash has decided, a sequence window bounds the step at 10 ns
* while the phases run, so that the fall of each inverter output is seen. Outside it the
* bound of the testbench applies.
*
* Each phase (ELD, CK1, V1EN, CK2) of quant_timing is made by an RC delay into a long-channel
* inverter (DBELD, DBCK1, DBV1EN, DBCK2), whose output falls over some 10 ns just before its
* phase rises. A coarse window (5 ns) opens when that output falls below 90% of the supply,
* so that its fall is seen in time. Below 55%, some 3 ns before the phase rises, the window
* turns fine: 1 ns for the logic edges ELD and V1EN, and 0.5 ns for the comparator clocks CK1
* and CK2 while the latches integrate. A latch regenerates once its outputs have risen together
* past 15% of the supply, with a time constant of some 0.2 ns at tt and 1.5 ns at ss_cold; from
* then until it has parted by 60% the step is 0.2 ns, because trapezoidal integration turns the
* growing mode into one that changes sign each step once the step passes about twice that time
* constant (the decision testbench decided comp_sa wrong at tt with 0.5 ns). A window shuts
* 1.5 ns after its phase has risen (ELD; V1EN with the neutral gate V1ENB of C_V1 fallen, so
* that the break-before-make handshake is inside) or after every comparator on it holds a latch
* separation of 60% of the supply (CK1: the two comp_pre; CK2: the seven comp_sa). A comparator
* that never decides keeps its window open until the CLK fall.
*
* A bound takes effect from the step after the one that raised the level, so the whole-modulator
* post scripts read the window level at each phase edge and void a run with a late window.
*
* Ports: the supply; CLK; the inverter outputs DBELD, DBCK1, DBV1EN and DBCK2; the phase outputs ELD
* and V1EN and the gate V1ENB; the latch nodes OUTX and OUTY of the two comp_pre and of the seven comp_sa.
.subckt step_guard vdd clk dbeld eld dbck1 hx hy lx ly dbv1en v1en v1enb dbck2
+ f0x f0y f1x f1y f2x f2y f3x f3y f4x f4y f5x f5y f6x f6y
* smooth step, about 1% of the supply wide
.func sstep(x) {0.5*(1+tanh(200*x))}
.func sep(a, b) {abs(a-b)/v(vdd)}

* done: the phase has risen, or every comparator on it has decided
bdone_eld done_eld_raw 0 v=sstep(v(eld)/v(vdd)-0.95)
bdone_pre done_pre_raw 0 v=sstep(sep(v(hx),v(hy))-0.6)*sstep(sep(v(lx),v(ly))-0.6)
bdone_v1 done_v1_raw 0 v=sstep(v(v1en)/v(vdd)-0.95)*sstep(0.05-v(v1enb)/v(vdd))
bdone_flash done_flash_raw 0 v=sstep(sep(v(f0x),v(f0y))-0.6)*sstep(sep(v(f1x),v(f1y))-0.6)
+ *sstep(sep(v(f2x),v(f2y))-0.6)*sstep(sep(v(f3x),v(f3y))-0.6)*sstep(sep(v(f4x),v(f4y))-0.6)
+ *sstep(sep(v(f5x),v(f5y))-0.6)*sstep(sep(v(f6x),v(f6y))-0.6)

* regenerating: a latch whose outputs have risen together past 15% of the supply and have not
* yet parted by 60% of it
.func regen(a, b) {sstep((a+b)/(2*v(vdd))-0.15)*(1-sstep(sep(a,b)-0.6))}
bregen_pre regen_pre 0 v=1-(1-regen(v(hx),v(hy)))*(1-regen(v(lx),v(ly)))
bregen_flash regen_flash 0 v=1-(1-regen(v(f0x),v(f0y)))*(1-regen(v(f1x),v(f1y)))*(1-regen(v(f2x),v(f2y)))
+ *(1-regen(v(f3x),v(f3y)))*(1-regen(v(f4x),v(f4y)))*(1-regen(v(f5x),v(f5y)))*(1-regen(v(f6x),v(f6y)))

* held through 1 kOhm and 2 pF, so that a window shuts about 1.5 ns after its phase is done
rhold_eld done_eld_raw done_eld 1k
chold_eld done_eld 0 2p
rhold_pre done_pre_raw done_pre 1k
chold_pre done_pre 0 2p
rhold_v1 done_v1_raw done_v1 1k
chold_v1 done_v1 0 2p
rhold_flash done_flash_raw done_flash 1k
chold_flash done_flash 0 2p

* window level of each phase: 0 shut, 0.25 sequence, 0.5 coarse, 0.75 fine for a logic edge,
* 0.875 fine for a comparator clock, 1 for a regenerating latch
blevel_eld level_eld 0 v=(1-sstep(v(done_eld)-0.5))
+ *(0.5*sstep(0.9-v(dbeld)/v(vdd))+0.25*sstep(0.55-v(dbeld)/v(vdd)))
blevel_pre level_pre 0 v=(1-sstep(v(done_pre)-0.5))
+ *(0.5*sstep(0.9-v(dbck1)/v(vdd))+0.375*sstep(0.55-v(dbck1)/v(vdd))+0.125*v(regen_pre))
blevel_v1 level_v1 0 v=(1-sstep(v(done_v1)-0.5))
+ *(0.5*sstep(0.9-v(dbv1en)/v(vdd))+0.25*sstep(0.55-v(dbv1en)/v(vdd)))
blevel_flash level_flash 0 v=(1-sstep(v(done_flash)-0.5))
+ *(0.5*sstep(0.9-v(dbck2)/v(vdd))+0.375*sstep(0.55-v(dbck2)/v(vdd))+0.125*v(regen_flash))
blevel_seq level_seq 0 v=0.25*sstep(v(clk)/v(vdd)-0.5)*(1-sstep(v(done_flash)-0.5))
bwindow window 0 v=max(max(max(v(level_eld),v(level_pre)),max(v(level_v1),v(level_flash))),v(level_seq))

* step bound from the window level
nbound window guard_bound
.model guard_bound step_bound sequence=10n coarse=5n logic=1n approach=0.5n decision=0.2n
.ends step_guard

* Truncation-error factor of the production settings, chosen against the 1 ns reference
* (doc/solver_settings.md); 4 moved codes at ff_hot, and the default of 7 at tt
.options trtol=2
