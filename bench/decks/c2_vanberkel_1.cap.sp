* qc12t__c2_vanberkel_1: input pin capacitance of A and B, rise and fall, in
* each static state.
* Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* Every single-input edge of the cell's state graph (12: each input, each
* direction, from each static state (A, B, Q) in which it may occur) has its
* own instance, supply source, input source and load capacitor on Q, started
* in its static state by the operating point (.ic on Q), so all twelve run
* side by side in one transient. The edge is an ideal ramp whose 10-90 % time
* is the input transition.
* Capacitance: the charge the input source delivers over the window, less
* its static draw (mean over the window's last tenth, times the window),
* divided by the supply; its sign is that of the edge (a falling input takes
* charge back). Names: <pin><r|f>_<other pin><level>q<Q before>.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@ @SLEW@ @LOAD@
* bench: cell=c2_vanberkel_1 kind=cap
* ports: A B Q VPWR VGND VPB VNB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15 abstol=1e-14 chgtol=1e-18 reltol=1e-5 method=gear
.include @NETLIST@

.param vdd=@VDD@ slew=@SLEW@ cl=@LOAD@
.param dth=0.5 slo=0.1 shi=0.9
.param ramp={slew/(shi-slo)}
* window: the ramp, then time for the slowest output edge to settle
.param t0=1e-9 tw={8*ramp + 2e-7 + 1.2e8*cl}
.csparam tstop={t0+1.01*tw}
.csparam tmax={ramp/25}

.meas tran p_vdd param='vdd'
.meas tran p_slew param='slew'
.meas tran p_load param='cl'
.meas tran p_tw param='tw'

* ar_b0q0: A rises, B=0, Q=0 before, Q=0 after
Vs_ar_b0q0 s_ar_b0q0 0 {vdd}
Vi_ar_b0q0 a_ar_b0q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_ar_b0q0 b_ar_b0q0 0 0
X_ar_b0q0 a_ar_b0q0 b_ar_b0q0 q_ar_b0q0 s_ar_b0q0 0 s_ar_b0q0 0 qc12t__c2_vanberkel_1
C_ar_b0q0 q_ar_b0q0 0 {cl}
.ic v(q_ar_b0q0)=0
* ar_b1q0: A rises, B=1, Q=0 before, Q=1 after
Vs_ar_b1q0 s_ar_b1q0 0 {vdd}
Vi_ar_b1q0 a_ar_b1q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_ar_b1q0 b_ar_b1q0 0 {vdd}
X_ar_b1q0 a_ar_b1q0 b_ar_b1q0 q_ar_b1q0 s_ar_b1q0 0 s_ar_b1q0 0 qc12t__c2_vanberkel_1
C_ar_b1q0 q_ar_b1q0 0 {cl}
.ic v(q_ar_b1q0)=0
* ar_b1q1: A rises, B=1, Q=1 before, Q=1 after
Vs_ar_b1q1 s_ar_b1q1 0 {vdd}
Vi_ar_b1q1 a_ar_b1q1 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_ar_b1q1 b_ar_b1q1 0 {vdd}
X_ar_b1q1 a_ar_b1q1 b_ar_b1q1 q_ar_b1q1 s_ar_b1q1 0 s_ar_b1q1 0 qc12t__c2_vanberkel_1
C_ar_b1q1 q_ar_b1q1 0 {cl}
.ic v(q_ar_b1q1)={vdd}
* af_b0q0: A falls, B=0, Q=0 before, Q=0 after
Vs_af_b0q0 s_af_b0q0 0 {vdd}
Vi_af_b0q0 a_af_b0q0 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_af_b0q0 b_af_b0q0 0 0
X_af_b0q0 a_af_b0q0 b_af_b0q0 q_af_b0q0 s_af_b0q0 0 s_af_b0q0 0 qc12t__c2_vanberkel_1
C_af_b0q0 q_af_b0q0 0 {cl}
.ic v(q_af_b0q0)=0
* af_b0q1: A falls, B=0, Q=1 before, Q=0 after
Vs_af_b0q1 s_af_b0q1 0 {vdd}
Vi_af_b0q1 a_af_b0q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_af_b0q1 b_af_b0q1 0 0
X_af_b0q1 a_af_b0q1 b_af_b0q1 q_af_b0q1 s_af_b0q1 0 s_af_b0q1 0 qc12t__c2_vanberkel_1
C_af_b0q1 q_af_b0q1 0 {cl}
.ic v(q_af_b0q1)={vdd}
* af_b1q1: A falls, B=1, Q=1 before, Q=1 after
Vs_af_b1q1 s_af_b1q1 0 {vdd}
Vi_af_b1q1 a_af_b1q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_af_b1q1 b_af_b1q1 0 {vdd}
X_af_b1q1 a_af_b1q1 b_af_b1q1 q_af_b1q1 s_af_b1q1 0 s_af_b1q1 0 qc12t__c2_vanberkel_1
C_af_b1q1 q_af_b1q1 0 {cl}
.ic v(q_af_b1q1)={vdd}
* br_a0q0: B rises, A=0, Q=0 before, Q=0 after
Vs_br_a0q0 s_br_a0q0 0 {vdd}
Vi_br_a0q0 b_br_a0q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_br_a0q0 a_br_a0q0 0 0
X_br_a0q0 a_br_a0q0 b_br_a0q0 q_br_a0q0 s_br_a0q0 0 s_br_a0q0 0 qc12t__c2_vanberkel_1
C_br_a0q0 q_br_a0q0 0 {cl}
.ic v(q_br_a0q0)=0
* br_a1q0: B rises, A=1, Q=0 before, Q=1 after
Vs_br_a1q0 s_br_a1q0 0 {vdd}
Vi_br_a1q0 b_br_a1q0 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_br_a1q0 a_br_a1q0 0 {vdd}
X_br_a1q0 a_br_a1q0 b_br_a1q0 q_br_a1q0 s_br_a1q0 0 s_br_a1q0 0 qc12t__c2_vanberkel_1
C_br_a1q0 q_br_a1q0 0 {cl}
.ic v(q_br_a1q0)=0
* br_a1q1: B rises, A=1, Q=1 before, Q=1 after
Vs_br_a1q1 s_br_a1q1 0 {vdd}
Vi_br_a1q1 b_br_a1q1 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_br_a1q1 a_br_a1q1 0 {vdd}
X_br_a1q1 a_br_a1q1 b_br_a1q1 q_br_a1q1 s_br_a1q1 0 s_br_a1q1 0 qc12t__c2_vanberkel_1
C_br_a1q1 q_br_a1q1 0 {cl}
.ic v(q_br_a1q1)={vdd}
* bf_a0q0: B falls, A=0, Q=0 before, Q=0 after
Vs_bf_a0q0 s_bf_a0q0 0 {vdd}
Vi_bf_a0q0 b_bf_a0q0 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_bf_a0q0 a_bf_a0q0 0 0
X_bf_a0q0 a_bf_a0q0 b_bf_a0q0 q_bf_a0q0 s_bf_a0q0 0 s_bf_a0q0 0 qc12t__c2_vanberkel_1
C_bf_a0q0 q_bf_a0q0 0 {cl}
.ic v(q_bf_a0q0)=0
* bf_a0q1: B falls, A=0, Q=1 before, Q=0 after
Vs_bf_a0q1 s_bf_a0q1 0 {vdd}
Vi_bf_a0q1 b_bf_a0q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_bf_a0q1 a_bf_a0q1 0 0
X_bf_a0q1 a_bf_a0q1 b_bf_a0q1 q_bf_a0q1 s_bf_a0q1 0 s_bf_a0q1 0 qc12t__c2_vanberkel_1
C_bf_a0q1 q_bf_a0q1 0 {cl}
.ic v(q_bf_a0q1)={vdd}
* bf_a1q1: B falls, A=1, Q=1 before, Q=1 after
Vs_bf_a1q1 s_bf_a1q1 0 {vdd}
Vi_bf_a1q1 b_bf_a1q1 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_bf_a1q1 a_bf_a1q1 0 {vdd}
X_bf_a1q1 a_bf_a1q1 b_bf_a1q1 q_bf_a1q1 s_bf_a1q1 0 s_bf_a1q1 0 qc12t__c2_vanberkel_1
C_bf_a1q1 q_bf_a1q1 0 {cl}
.ic v(q_bf_a1q1)={vdd}

.meas tran qi_ar_b0q0 integ i(vi_ar_b0q0) from='t0' to='t0+tw'
.meas tran ii_ar_b0q0 avg i(vi_ar_b0q0) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_ar_b0q0 param='-(qi_ar_b0q0-ii_ar_b0q0*tw)/vdd'
.meas tran v0_ar_b0q0 find v(q_ar_b0q0) at='t0'
.meas tran v1_ar_b0q0 find v(q_ar_b0q0) at='t0+tw'

.meas tran qi_ar_b1q0 integ i(vi_ar_b1q0) from='t0' to='t0+tw'
.meas tran ii_ar_b1q0 avg i(vi_ar_b1q0) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_ar_b1q0 param='-(qi_ar_b1q0-ii_ar_b1q0*tw)/vdd'
.meas tran v0_ar_b1q0 find v(q_ar_b1q0) at='t0'
.meas tran v1_ar_b1q0 find v(q_ar_b1q0) at='t0+tw'

.meas tran qi_ar_b1q1 integ i(vi_ar_b1q1) from='t0' to='t0+tw'
.meas tran ii_ar_b1q1 avg i(vi_ar_b1q1) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_ar_b1q1 param='-(qi_ar_b1q1-ii_ar_b1q1*tw)/vdd'
.meas tran v0_ar_b1q1 find v(q_ar_b1q1) at='t0'
.meas tran v1_ar_b1q1 find v(q_ar_b1q1) at='t0+tw'

.meas tran qi_af_b0q0 integ i(vi_af_b0q0) from='t0' to='t0+tw'
.meas tran ii_af_b0q0 avg i(vi_af_b0q0) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_af_b0q0 param='(qi_af_b0q0-ii_af_b0q0*tw)/vdd'
.meas tran v0_af_b0q0 find v(q_af_b0q0) at='t0'
.meas tran v1_af_b0q0 find v(q_af_b0q0) at='t0+tw'

.meas tran qi_af_b0q1 integ i(vi_af_b0q1) from='t0' to='t0+tw'
.meas tran ii_af_b0q1 avg i(vi_af_b0q1) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_af_b0q1 param='(qi_af_b0q1-ii_af_b0q1*tw)/vdd'
.meas tran v0_af_b0q1 find v(q_af_b0q1) at='t0'
.meas tran v1_af_b0q1 find v(q_af_b0q1) at='t0+tw'

.meas tran qi_af_b1q1 integ i(vi_af_b1q1) from='t0' to='t0+tw'
.meas tran ii_af_b1q1 avg i(vi_af_b1q1) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_af_b1q1 param='(qi_af_b1q1-ii_af_b1q1*tw)/vdd'
.meas tran v0_af_b1q1 find v(q_af_b1q1) at='t0'
.meas tran v1_af_b1q1 find v(q_af_b1q1) at='t0+tw'

.meas tran qi_br_a0q0 integ i(vi_br_a0q0) from='t0' to='t0+tw'
.meas tran ii_br_a0q0 avg i(vi_br_a0q0) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_br_a0q0 param='-(qi_br_a0q0-ii_br_a0q0*tw)/vdd'
.meas tran v0_br_a0q0 find v(q_br_a0q0) at='t0'
.meas tran v1_br_a0q0 find v(q_br_a0q0) at='t0+tw'

.meas tran qi_br_a1q0 integ i(vi_br_a1q0) from='t0' to='t0+tw'
.meas tran ii_br_a1q0 avg i(vi_br_a1q0) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_br_a1q0 param='-(qi_br_a1q0-ii_br_a1q0*tw)/vdd'
.meas tran v0_br_a1q0 find v(q_br_a1q0) at='t0'
.meas tran v1_br_a1q0 find v(q_br_a1q0) at='t0+tw'

.meas tran qi_br_a1q1 integ i(vi_br_a1q1) from='t0' to='t0+tw'
.meas tran ii_br_a1q1 avg i(vi_br_a1q1) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_br_a1q1 param='-(qi_br_a1q1-ii_br_a1q1*tw)/vdd'
.meas tran v0_br_a1q1 find v(q_br_a1q1) at='t0'
.meas tran v1_br_a1q1 find v(q_br_a1q1) at='t0+tw'

.meas tran qi_bf_a0q0 integ i(vi_bf_a0q0) from='t0' to='t0+tw'
.meas tran ii_bf_a0q0 avg i(vi_bf_a0q0) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_bf_a0q0 param='(qi_bf_a0q0-ii_bf_a0q0*tw)/vdd'
.meas tran v0_bf_a0q0 find v(q_bf_a0q0) at='t0'
.meas tran v1_bf_a0q0 find v(q_bf_a0q0) at='t0+tw'

.meas tran qi_bf_a0q1 integ i(vi_bf_a0q1) from='t0' to='t0+tw'
.meas tran ii_bf_a0q1 avg i(vi_bf_a0q1) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_bf_a0q1 param='(qi_bf_a0q1-ii_bf_a0q1*tw)/vdd'
.meas tran v0_bf_a0q1 find v(q_bf_a0q1) at='t0'
.meas tran v1_bf_a0q1 find v(q_bf_a0q1) at='t0+tw'

.meas tran qi_bf_a1q1 integ i(vi_bf_a1q1) from='t0' to='t0+tw'
.meas tran ii_bf_a1q1 avg i(vi_bf_a1q1) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_bf_a1q1 param='(qi_bf_a1q1-ii_bf_a1q1*tw)/vdd'
.meas tran v0_bf_a1q1 find v(q_bf_a1q1) at='t0'
.meas tran v1_bf_a1q1 find v(q_bf_a1q1) at='t0+tw'
.control
tran $&tmax $&tstop 0 $&tmax
quit
.endc
.end
