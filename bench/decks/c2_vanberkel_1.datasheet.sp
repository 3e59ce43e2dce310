* qc12t__c2_vanberkel_1: the datasheet's delay and energy per transition
* (quorumcells library specification, §4, with the bench of §5.1: every
* input driven through the library's inv_1, the output loaded by four inv_1
* inputs). Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* Each output-switching arc of the state graph has its own instance with its
* own drivers, load and supply source, started in its static state by the
* operating point (.ic on Q where the state is held):
*   aqr: A rises, B high: Q rises        aqf: A falls, B low: Q falls
*   bqr: B rises, A high: Q rises        bqf: B falls, A low: Q falls
* The switching input's driver sees an ideal ramp whose 10-90 % time is
* @SLEW@ (short against the driver's own delay); the other input's driver a
* DC level. Drivers and loads share one supply; the cell's own supply source
* is measured. Beside them rests a twin of the cell in each final state (DC
* inputs at the rails, .ic on Q), never switched: its supply current is the
* static draw of that state.
* Delay: the cell's input (the driver's output) 50 % to Q 50 %.
* Energy per transition: the supply times the charge the cell's source gives
* beyond its twin's, integrated from the edge until the cell has come to rest
* (the window of 2 ms: the floating inner nodes settle by leakage within
* 1 ms at tt, 25 C, 0.50 V); the FO4 load's charge is part of it, as it is
* the cell's work.
*
* Placeholders filled by bench/run.py: @NETLIST@ @INV1_NETLIST@ @VDD@ @SLEW@
* bench: cell=c2_vanberkel_1 kind=datasheet
* ports: A B Q VPWR VGND VPB VNB
* ports qc12t__inv_1: A Y VPWR VGND VPB VNB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15 abstol=1e-14 chgtol=1e-18 reltol=1e-5 method=gear
.include @NETLIST@
.include @INV1_NETLIST@

.param vdd=@VDD@ slew=@SLEW@
.param dth=0.5 slo=0.1 shi=0.9
.param ramp={slew/(shi-slo)}
.param t0=1e-9 tw=2e-3
.csparam tstop={t0+1.01*tw}
.csparam tmax=2e-5
.csparam tstep={ramp/25}

.meas tran p_vdd param='vdd'
.meas tran p_slew param='slew'
.meas tran p_tw param='tw'

Vdrv drv 0 {vdd}

* twins, resting in the arcs' final states
Vs_a1b1q1 s_a1b1q1 0 {vdd}
X_a1b1q1 s_a1b1q1 s_a1b1q1 q_a1b1q1 s_a1b1q1 0 s_a1b1q1 0 qc12t__c2_vanberkel_1
.ic v(q_a1b1q1)={vdd}
Vs_a0b0q0 s_a0b0q0 0 {vdd}
X_a0b0q0 0 0 q_a0b0q0 s_a0b0q0 0 s_a0b0q0 0 qc12t__c2_vanberkel_1
.ic v(q_a0b0q0)=0

* aqr: A rises, B high, Q rises; rests as a1b1q1
Vs_aqr s_aqr 0 {vdd}
Vi_aqr ia_aqr 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_aqr ib_aqr 0 0
Xda_aqr ia_aqr a_aqr drv 0 drv 0 qc12t__inv_1
Xdb_aqr ib_aqr b_aqr drv 0 drv 0 qc12t__inv_1
X_aqr a_aqr b_aqr q_aqr s_aqr 0 s_aqr 0 qc12t__c2_vanberkel_1
Xl1_aqr q_aqr l1_aqr drv 0 drv 0 qc12t__inv_1
Xl2_aqr q_aqr l2_aqr drv 0 drv 0 qc12t__inv_1
Xl3_aqr q_aqr l3_aqr drv 0 drv 0 qc12t__inv_1
Xl4_aqr q_aqr l4_aqr drv 0 drv 0 qc12t__inv_1
.ic v(q_aqr)=0
* aqf: A falls, B low, Q falls; rests as a0b0q0
Vs_aqf s_aqf 0 {vdd}
Vi_aqf ia_aqf 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_aqf ib_aqf 0 {vdd}
Xda_aqf ia_aqf a_aqf drv 0 drv 0 qc12t__inv_1
Xdb_aqf ib_aqf b_aqf drv 0 drv 0 qc12t__inv_1
X_aqf a_aqf b_aqf q_aqf s_aqf 0 s_aqf 0 qc12t__c2_vanberkel_1
Xl1_aqf q_aqf l1_aqf drv 0 drv 0 qc12t__inv_1
Xl2_aqf q_aqf l2_aqf drv 0 drv 0 qc12t__inv_1
Xl3_aqf q_aqf l3_aqf drv 0 drv 0 qc12t__inv_1
Xl4_aqf q_aqf l4_aqf drv 0 drv 0 qc12t__inv_1
.ic v(q_aqf)={vdd}
* bqr: B rises, A high, Q rises; rests as a1b1q1
Vs_bqr s_bqr 0 {vdd}
Vi_bqr ib_bqr 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vo_bqr ia_bqr 0 0
Xda_bqr ia_bqr a_bqr drv 0 drv 0 qc12t__inv_1
Xdb_bqr ib_bqr b_bqr drv 0 drv 0 qc12t__inv_1
X_bqr a_bqr b_bqr q_bqr s_bqr 0 s_bqr 0 qc12t__c2_vanberkel_1
Xl1_bqr q_bqr l1_bqr drv 0 drv 0 qc12t__inv_1
Xl2_bqr q_bqr l2_bqr drv 0 drv 0 qc12t__inv_1
Xl3_bqr q_bqr l3_bqr drv 0 drv 0 qc12t__inv_1
Xl4_bqr q_bqr l4_bqr drv 0 drv 0 qc12t__inv_1
.ic v(q_bqr)=0
* bqf: B falls, A low, Q falls; rests as a0b0q0
Vs_bqf s_bqf 0 {vdd}
Vi_bqf ib_bqf 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vo_bqf ia_bqf 0 {vdd}
Xda_bqf ia_bqf a_bqf drv 0 drv 0 qc12t__inv_1
Xdb_bqf ib_bqf b_bqf drv 0 drv 0 qc12t__inv_1
X_bqf a_bqf b_bqf q_bqf s_bqf 0 s_bqf 0 qc12t__c2_vanberkel_1
Xl1_bqf q_bqf l1_bqf drv 0 drv 0 qc12t__inv_1
Xl2_bqf q_bqf l2_bqf drv 0 drv 0 qc12t__inv_1
Xl3_bqf q_bqf l3_bqf drv 0 drv 0 qc12t__inv_1
Xl4_bqf q_bqf l4_bqf drv 0 drv 0 qc12t__inv_1
.ic v(q_bqf)={vdd}

.meas tran dly_aqr trig v(a_aqr) val='dth*vdd' rise=1 targ v(q_aqr) val='dth*vdd' rise=1
.meas tran qd_aqr integ par('i(vs_aqr)-i(vs_a1b1q1)') from='t0' to='t0+tw'
.meas tran e_aqr param='-vdd*qd_aqr'
.meas tran v0_aqr find v(q_aqr) at='t0'
.meas tran v1_aqr find v(q_aqr) at='t0+tw'

.meas tran dly_aqf trig v(a_aqf) val='dth*vdd' fall=1 targ v(q_aqf) val='dth*vdd' fall=1
.meas tran qd_aqf integ par('i(vs_aqf)-i(vs_a0b0q0)') from='t0' to='t0+tw'
.meas tran e_aqf param='-vdd*qd_aqf'
.meas tran v0_aqf find v(q_aqf) at='t0'
.meas tran v1_aqf find v(q_aqf) at='t0+tw'

.meas tran dly_bqr trig v(b_bqr) val='dth*vdd' rise=1 targ v(q_bqr) val='dth*vdd' rise=1
.meas tran qd_bqr integ par('i(vs_bqr)-i(vs_a1b1q1)') from='t0' to='t0+tw'
.meas tran e_bqr param='-vdd*qd_bqr'
.meas tran v0_bqr find v(q_bqr) at='t0'
.meas tran v1_bqr find v(q_bqr) at='t0+tw'

.meas tran dly_bqf trig v(b_bqf) val='dth*vdd' fall=1 targ v(q_bqf) val='dth*vdd' fall=1
.meas tran qd_bqf integ par('i(vs_bqf)-i(vs_a0b0q0)') from='t0' to='t0+tw'
.meas tran e_bqf param='-vdd*qd_bqf'
.meas tran v0_bqf find v(q_bqf) at='t0'
.meas tran v1_bqf find v(q_bqf) at='t0+tw'
.control
tran $&tstep $&tstop 0 $&tmax
quit
.endc
.end
