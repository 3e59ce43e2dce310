* qc12t__c2_vanberkel_1: internal energy of every edge of the state graph,
* output edges (internal_power rise_power/fall_power of Q) and input edges that
* move no output (the input pins' internal_power), at one (input transition,
* load) point. Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* Every single-input edge (12: each input, each direction, from each static
* state (A, B, Q) it may leave) has its own instance, supply source, input
* ramp (10-90 % time: the input transition) and load capacitor on Q, started
* in its static state by the operating point (.ic on Q). Beside them rests a
* twin of the cell in each static state (DC inputs, .ic on Q, same load),
* never switched: its supply current is the static draw of that state.
* Internal energy of an edge: the supply times the charge its source gives
* beyond the twin's resting in the edge's final state, integrated from the
* edge's start until the cell has come to rest (the window of 2 ms: the
* floating inner nodes of the C-element settle by leakage, within 1 ms at
* tt, 25 C, 0.50 V), less the energy the supply put into the load capacitor
* (cl*vdd times Q's rise; zero when Q falls or stays).
* Names: <pin><r|f>_<other pin><level>q<Q before>; twins: a<A>b<B>q<Q>.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@ @SLEW@ @LOAD@
* bench: cell=c2_vanberkel_1 kind=energy
* ports: A B Q VPWR VGND VPB VNB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15 abstol=1e-14 chgtol=1e-18 reltol=1e-5 method=gear
.include @NETLIST@

.param vdd=@VDD@ slew=@SLEW@ cl=@LOAD@
.param dth=0.5 slo=0.1 shi=0.9
.param ramp={slew/(shi-slo)}
.param t0=1e-9 tw=2e-3
.csparam tstop={t0+1.01*tw}
.csparam tmax=2e-5
.csparam tstep={ramp/25}

.meas tran p_vdd param='vdd'
.meas tran p_slew param='slew'
.meas tran p_load param='cl'
.meas tran p_tw param='tw'

* twins, resting in each static state
Vs_a0b0q0 s_a0b0q0 0 {vdd}
X_a0b0q0 0 0 q_a0b0q0 s_a0b0q0 0 s_a0b0q0 0 qc12t__c2_vanberkel_1
C_a0b0q0 q_a0b0q0 0 {cl}
.ic v(q_a0b0q0)=0
Vs_a0b1q0 s_a0b1q0 0 {vdd}
X_a0b1q0 0 s_a0b1q0 q_a0b1q0 s_a0b1q0 0 s_a0b1q0 0 qc12t__c2_vanberkel_1
C_a0b1q0 q_a0b1q0 0 {cl}
.ic v(q_a0b1q0)=0
Vs_a1b0q0 s_a1b0q0 0 {vdd}
X_a1b0q0 s_a1b0q0 0 q_a1b0q0 s_a1b0q0 0 s_a1b0q0 0 qc12t__c2_vanberkel_1
C_a1b0q0 q_a1b0q0 0 {cl}
.ic v(q_a1b0q0)=0
Vs_a0b1q1 s_a0b1q1 0 {vdd}
X_a0b1q1 0 s_a0b1q1 q_a0b1q1 s_a0b1q1 0 s_a0b1q1 0 qc12t__c2_vanberkel_1
C_a0b1q1 q_a0b1q1 0 {cl}
.ic v(q_a0b1q1)={vdd}
Vs_a1b0q1 s_a1b0q1 0 {vdd}
X_a1b0q1 s_a1b0q1 0 q_a1b0q1 s_a1b0q1 0 s_a1b0q1 0 qc12t__c2_vanberkel_1
C_a1b0q1 q_a1b0q1 0 {cl}
.ic v(q_a1b0q1)={vdd}
Vs_a1b1q1 s_a1b1q1 0 {vdd}
X_a1b1q1 s_a1b1q1 s_a1b1q1 q_a1b1q1 s_a1b1q1 0 s_a1b1q1 0 qc12t__c2_vanberkel_1
C_a1b1q1 q_a1b1q1 0 {cl}
.ic v(q_a1b1q1)={vdd}

* ar_b0q0: A rises, B=0, Q 0 -> 0; rests as a1b0q0
Vs_ar_b0q0 s_ar_b0q0 0 {vdd}
Vi_ar_b0q0 a_ar_b0q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_ar_b0q0 b_ar_b0q0 0 0
X_ar_b0q0 a_ar_b0q0 b_ar_b0q0 q_ar_b0q0 s_ar_b0q0 0 s_ar_b0q0 0 qc12t__c2_vanberkel_1
C_ar_b0q0 q_ar_b0q0 0 {cl}
.ic v(q_ar_b0q0)=0
* ar_b1q0: A rises, B=1, Q 0 -> 1; rests as a1b1q1
Vs_ar_b1q0 s_ar_b1q0 0 {vdd}
Vi_ar_b1q0 a_ar_b1q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_ar_b1q0 b_ar_b1q0 0 {vdd}
X_ar_b1q0 a_ar_b1q0 b_ar_b1q0 q_ar_b1q0 s_ar_b1q0 0 s_ar_b1q0 0 qc12t__c2_vanberkel_1
C_ar_b1q0 q_ar_b1q0 0 {cl}
.ic v(q_ar_b1q0)=0
* ar_b1q1: A rises, B=1, Q 1 -> 1; rests as a1b1q1
Vs_ar_b1q1 s_ar_b1q1 0 {vdd}
Vi_ar_b1q1 a_ar_b1q1 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_ar_b1q1 b_ar_b1q1 0 {vdd}
X_ar_b1q1 a_ar_b1q1 b_ar_b1q1 q_ar_b1q1 s_ar_b1q1 0 s_ar_b1q1 0 qc12t__c2_vanberkel_1
C_ar_b1q1 q_ar_b1q1 0 {cl}
.ic v(q_ar_b1q1)={vdd}
* af_b0q0: A falls, B=0, Q 0 -> 0; rests as a0b0q0
Vs_af_b0q0 s_af_b0q0 0 {vdd}
Vi_af_b0q0 a_af_b0q0 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_af_b0q0 b_af_b0q0 0 0
X_af_b0q0 a_af_b0q0 b_af_b0q0 q_af_b0q0 s_af_b0q0 0 s_af_b0q0 0 qc12t__c2_vanberkel_1
C_af_b0q0 q_af_b0q0 0 {cl}
.ic v(q_af_b0q0)=0
* af_b0q1: A falls, B=0, Q 1 -> 0; rests as a0b0q0
Vs_af_b0q1 s_af_b0q1 0 {vdd}
Vi_af_b0q1 a_af_b0q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_af_b0q1 b_af_b0q1 0 0
X_af_b0q1 a_af_b0q1 b_af_b0q1 q_af_b0q1 s_af_b0q1 0 s_af_b0q1 0 qc12t__c2_vanberkel_1
C_af_b0q1 q_af_b0q1 0 {cl}
.ic v(q_af_b0q1)={vdd}
* af_b1q1: A falls, B=1, Q 1 -> 1; rests as a0b1q1
Vs_af_b1q1 s_af_b1q1 0 {vdd}
Vi_af_b1q1 a_af_b1q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_af_b1q1 b_af_b1q1 0 {vdd}
X_af_b1q1 a_af_b1q1 b_af_b1q1 q_af_b1q1 s_af_b1q1 0 s_af_b1q1 0 qc12t__c2_vanberkel_1
C_af_b1q1 q_af_b1q1 0 {cl}
.ic v(q_af_b1q1)={vdd}
* br_a0q0: B rises, A=0, Q 0 -> 0; rests as a0b1q0
Vs_br_a0q0 s_br_a0q0 0 {vdd}
Vi_br_a0q0 b_br_a0q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_br_a0q0 a_br_a0q0 0 0
X_br_a0q0 a_br_a0q0 b_br_a0q0 q_br_a0q0 s_br_a0q0 0 s_br_a0q0 0 qc12t__c2_vanberkel_1
C_br_a0q0 q_br_a0q0 0 {cl}
.ic v(q_br_a0q0)=0
* br_a1q0: B rises, A=1, Q 0 -> 1; rests as a1b1q1
Vs_br_a1q0 s_br_a1q0 0 {vdd}
Vi_br_a1q0 b_br_a1q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_br_a1q0 a_br_a1q0 0 {vdd}
X_br_a1q0 a_br_a1q0 b_br_a1q0 q_br_a1q0 s_br_a1q0 0 s_br_a1q0 0 qc12t__c2_vanberkel_1
C_br_a1q0 q_br_a1q0 0 {cl}
.ic v(q_br_a1q0)=0
* br_a1q1: B rises, A=1, Q 1 -> 1; rests as a1b1q1
Vs_br_a1q1 s_br_a1q1 0 {vdd}
Vi_br_a1q1 b_br_a1q1 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_br_a1q1 a_br_a1q1 0 {vdd}
X_br_a1q1 a_br_a1q1 b_br_a1q1 q_br_a1q1 s_br_a1q1 0 s_br_a1q1 0 qc12t__c2_vanberkel_1
C_br_a1q1 q_br_a1q1 0 {cl}
.ic v(q_br_a1q1)={vdd}
* bf_a0q0: B falls, A=0, Q 0 -> 0; rests as a0b0q0
Vs_bf_a0q0 s_bf_a0q0 0 {vdd}
Vi_bf_a0q0 b_bf_a0q0 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_bf_a0q0 a_bf_a0q0 0 0
X_bf_a0q0 a_bf_a0q0 b_bf_a0q0 q_bf_a0q0 s_bf_a0q0 0 s_bf_a0q0 0 qc12t__c2_vanberkel_1
C_bf_a0q0 q_bf_a0q0 0 {cl}
.ic v(q_bf_a0q0)=0
* bf_a0q1: B falls, A=0, Q 1 -> 0; rests as a0b0q0
Vs_bf_a0q1 s_bf_a0q1 0 {vdd}
Vi_bf_a0q1 b_bf_a0q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_bf_a0q1 a_bf_a0q1 0 0
X_bf_a0q1 a_bf_a0q1 b_bf_a0q1 q_bf_a0q1 s_bf_a0q1 0 s_bf_a0q1 0 qc12t__c2_vanberkel_1
C_bf_a0q1 q_bf_a0q1 0 {cl}
.ic v(q_bf_a0q1)={vdd}
* bf_a1q1: B falls, A=1, Q 1 -> 1; rests as a1b0q1
Vs_bf_a1q1 s_bf_a1q1 0 {vdd}
Vi_bf_a1q1 b_bf_a1q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_bf_a1q1 a_bf_a1q1 0 {vdd}
X_bf_a1q1 a_bf_a1q1 b_bf_a1q1 q_bf_a1q1 s_bf_a1q1 0 s_bf_a1q1 0 qc12t__c2_vanberkel_1
C_bf_a1q1 q_bf_a1q1 0 {cl}
.ic v(q_bf_a1q1)={vdd}

.meas tran qd_ar_b0q0 integ par('i(vs_ar_b0q0)-i(vs_a1b0q0)') from='t0' to='t0+tw'
.meas tran v0_ar_b0q0 find v(q_ar_b0q0) at='t0'
.meas tran v1_ar_b0q0 find v(q_ar_b0q0) at='t0+tw'
.meas tran e_ar_b0q0 param='-vdd*qd_ar_b0q0'

.meas tran qd_ar_b1q0 integ par('i(vs_ar_b1q0)-i(vs_a1b1q1)') from='t0' to='t0+tw'
.meas tran v0_ar_b1q0 find v(q_ar_b1q0) at='t0'
.meas tran v1_ar_b1q0 find v(q_ar_b1q0) at='t0+tw'
.meas tran e_ar_b1q0 param='-vdd*qd_ar_b1q0 - cl*vdd*(v1_ar_b1q0-v0_ar_b1q0)'

.meas tran qd_ar_b1q1 integ par('i(vs_ar_b1q1)-i(vs_a1b1q1)') from='t0' to='t0+tw'
.meas tran v0_ar_b1q1 find v(q_ar_b1q1) at='t0'
.meas tran v1_ar_b1q1 find v(q_ar_b1q1) at='t0+tw'
.meas tran e_ar_b1q1 param='-vdd*qd_ar_b1q1'

.meas tran qd_af_b0q0 integ par('i(vs_af_b0q0)-i(vs_a0b0q0)') from='t0' to='t0+tw'
.meas tran v0_af_b0q0 find v(q_af_b0q0) at='t0'
.meas tran v1_af_b0q0 find v(q_af_b0q0) at='t0+tw'
.meas tran e_af_b0q0 param='-vdd*qd_af_b0q0'

.meas tran qd_af_b0q1 integ par('i(vs_af_b0q1)-i(vs_a0b0q0)') from='t0' to='t0+tw'
.meas tran v0_af_b0q1 find v(q_af_b0q1) at='t0'
.meas tran v1_af_b0q1 find v(q_af_b0q1) at='t0+tw'
.meas tran e_af_b0q1 param='-vdd*qd_af_b0q1'

.meas tran qd_af_b1q1 integ par('i(vs_af_b1q1)-i(vs_a0b1q1)') from='t0' to='t0+tw'
.meas tran v0_af_b1q1 find v(q_af_b1q1) at='t0'
.meas tran v1_af_b1q1 find v(q_af_b1q1) at='t0+tw'
.meas tran e_af_b1q1 param='-vdd*qd_af_b1q1'

.meas tran qd_br_a0q0 integ par('i(vs_br_a0q0)-i(vs_a0b1q0)') from='t0' to='t0+tw'
.meas tran v0_br_a0q0 find v(q_br_a0q0) at='t0'
.meas tran v1_br_a0q0 find v(q_br_a0q0) at='t0+tw'
.meas tran e_br_a0q0 param='-vdd*qd_br_a0q0'

.meas tran qd_br_a1q0 integ par('i(vs_br_a1q0)-i(vs_a1b1q1)') from='t0' to='t0+tw'
.meas tran v0_br_a1q0 find v(q_br_a1q0) at='t0'
.meas tran v1_br_a1q0 find v(q_br_a1q0) at='t0+tw'
.meas tran e_br_a1q0 param='-vdd*qd_br_a1q0 - cl*vdd*(v1_br_a1q0-v0_br_a1q0)'

.meas tran qd_br_a1q1 integ par('i(vs_br_a1q1)-i(vs_a1b1q1)') from='t0' to='t0+tw'
.meas tran v0_br_a1q1 find v(q_br_a1q1) at='t0'
.meas tran v1_br_a1q1 find v(q_br_a1q1) at='t0+tw'
.meas tran e_br_a1q1 param='-vdd*qd_br_a1q1'

.meas tran qd_bf_a0q0 integ par('i(vs_bf_a0q0)-i(vs_a0b0q0)') from='t0' to='t0+tw'
.meas tran v0_bf_a0q0 find v(q_bf_a0q0) at='t0'
.meas tran v1_bf_a0q0 find v(q_bf_a0q0) at='t0+tw'
.meas tran e_bf_a0q0 param='-vdd*qd_bf_a0q0'

.meas tran qd_bf_a0q1 integ par('i(vs_bf_a0q1)-i(vs_a0b0q0)') from='t0' to='t0+tw'
.meas tran v0_bf_a0q1 find v(q_bf_a0q1) at='t0'
.meas tran v1_bf_a0q1 find v(q_bf_a0q1) at='t0+tw'
.meas tran e_bf_a0q1 param='-vdd*qd_bf_a0q1'

.meas tran qd_bf_a1q1 integ par('i(vs_bf_a1q1)-i(vs_a1b0q1)') from='t0' to='t0+tw'
.meas tran v0_bf_a1q1 find v(q_bf_a1q1) at='t0'
.meas tran v1_bf_a1q1 find v(q_bf_a1q1) at='t0+tw'
.meas tran e_bf_a1q1 param='-vdd*qd_bf_a1q1'
.control
tran $&tstep $&tstop 0 $&tmax
quit
.endc
.end
