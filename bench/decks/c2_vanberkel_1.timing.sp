* qc12t__c2_vanberkel_1: cell_rise, cell_fall, rise_transition, fall_transition
* of the arcs A->Q and B->Q at one (input transition, load) point.
* Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* Each arc edge has its own instance of the cell, its own supply source and
* its own load, started in its static state by the operating point (.ic on Q
* where the state is held), so the four edges run side by side in one
* transient. An ideal ramp whose 10-90 % time is the input transition drives
* the related pin; the side input is an ideal DC level:
*   aqr: A rises, B high: Q rises        aqf: A falls, B low: Q falls
*   bqr: B rises, A high: Q rises        bqf: B falls, A low: Q falls
* Delay from the input's to the output's 50 % crossing, transition 10-90 %;
* the output's level at the window's start and end (v0_*, v1_*) shows the
* direction it moved (the timing sense) and that it settled.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@ @SLEW@ @LOAD@
* bench: cell=c2_vanberkel_1 kind=timing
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

* aqr: A rises with B high, Q rises (state A=0 B=1 Q=0 held)
Vs_aqr s_aqr 0 {vdd}
Va_aqr a_aqr 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Vb_aqr b_aqr 0 {vdd}
X_aqr a_aqr b_aqr q_aqr s_aqr 0 s_aqr 0 qc12t__c2_vanberkel_1
C_aqr q_aqr 0 {cl}
.ic v(q_aqr)=0
* aqf: A falls with B low, Q falls (state A=1 B=0 Q=1 held)
Vs_aqf s_aqf 0 {vdd}
Va_aqf a_aqf 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Vb_aqf b_aqf 0 0
X_aqf a_aqf b_aqf q_aqf s_aqf 0 s_aqf 0 qc12t__c2_vanberkel_1
C_aqf q_aqf 0 {cl}
.ic v(q_aqf)={vdd}
* bqr: B rises with A high, Q rises (state A=1 B=0 Q=0 held)
Vs_bqr s_bqr 0 {vdd}
Va_bqr a_bqr 0 {vdd}
Vb_bqr b_bqr 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
X_bqr a_bqr b_bqr q_bqr s_bqr 0 s_bqr 0 qc12t__c2_vanberkel_1
C_bqr q_bqr 0 {cl}
.ic v(q_bqr)=0
* bqf: B falls with A low, Q falls (state A=0 B=1 Q=1 held)
Vs_bqf s_bqf 0 {vdd}
Va_bqf a_bqf 0 0
Vb_bqf b_bqf 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
X_bqf a_bqf b_bqf q_bqf s_bqf 0 s_bqf 0 qc12t__c2_vanberkel_1
C_bqf q_bqf 0 {cl}
.ic v(q_bqf)={vdd}

.meas tran p_vdd param='vdd'
.meas tran p_slew param='slew'
.meas tran p_load param='cl'
.meas tran p_tw param='tw'

.meas tran dly_aqr trig v(a_aqr) val='dth*vdd' rise=1 targ v(q_aqr) val='dth*vdd' rise=1
.meas tran tran_aqr trig v(q_aqr) val='slo*vdd' rise=1 targ v(q_aqr) val='shi*vdd' rise=1
.meas tran v0_aqr find v(q_aqr) at='t0'
.meas tran v1_aqr find v(q_aqr) at='t0+tw'

.meas tran dly_aqf trig v(a_aqf) val='dth*vdd' fall=1 targ v(q_aqf) val='dth*vdd' fall=1
.meas tran tran_aqf trig v(q_aqf) val='shi*vdd' fall=1 targ v(q_aqf) val='slo*vdd' fall=1
.meas tran v0_aqf find v(q_aqf) at='t0'
.meas tran v1_aqf find v(q_aqf) at='t0+tw'

.meas tran dly_bqr trig v(b_bqr) val='dth*vdd' rise=1 targ v(q_bqr) val='dth*vdd' rise=1
.meas tran tran_bqr trig v(q_bqr) val='slo*vdd' rise=1 targ v(q_bqr) val='shi*vdd' rise=1
.meas tran v0_bqr find v(q_bqr) at='t0'
.meas tran v1_bqr find v(q_bqr) at='t0+tw'

.meas tran dly_bqf trig v(b_bqf) val='dth*vdd' fall=1 targ v(q_bqf) val='dth*vdd' fall=1
.meas tran tran_bqf trig v(q_bqf) val='shi*vdd' fall=1 targ v(q_bqf) val='slo*vdd' fall=1
.meas tran v0_bqf find v(q_bqf) at='t0'
.meas tran v1_bqf find v(q_bqf) at='t0+tw'

.control
tran $&tmax $&tstop 0 $&tmax
quit
.endc
.end
