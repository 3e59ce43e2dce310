* qc12t__inv_1: cell_rise, cell_fall, rise_transition, fall_transition of
* the arc A->Y at one (input transition, load) point.
* Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* Each edge has its own instance of the cell, its own supply source and its
* own load, started in its static state by the operating point, so the two
* edges run side by side in one transient. An ideal ramp whose 10-90 % time
* is the input transition drives A:
*   ayf: A rises, Y falls                ayr: A falls, Y rises
* Delay from the input's to the output's 50 % crossing, transition 10-90 %;
* the output's level at the window's start and end (v0_*, v1_*) shows the
* direction it moved (the timing sense) and that it settled.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@ @SLEW@ @LOAD@
* bench: cell=inv_1 kind=timing
* ports: A Y VPWR VGND VPB VNB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15 abstol=1e-14 chgtol=1e-18 reltol=1e-5 method=gear
.include @NETLIST@

.param vdd=@VDD@ slew=@SLEW@ cl=@LOAD@
.param dth=0.5 slo=0.1 shi=0.9
.param ramp={slew/(shi-slo)}
* window: the ramp, then time for the slowest output edge to settle
.param t0=1e-9 tw={8*ramp + 1e-7 + 6e7*cl}
.csparam tstop={t0+1.01*tw}
.csparam tmax={ramp/25}

* ayf: A rises, Y falls (state A=0 Y=1)
Vs_ayf s_ayf 0 {vdd}
Va_ayf a_ayf 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
X_ayf a_ayf y_ayf s_ayf 0 s_ayf 0 qc12t__inv_1
C_ayf y_ayf 0 {cl}
* ayr: A falls, Y rises (state A=1 Y=0)
Vs_ayr s_ayr 0 {vdd}
Va_ayr a_ayr 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
X_ayr a_ayr y_ayr s_ayr 0 s_ayr 0 qc12t__inv_1
C_ayr y_ayr 0 {cl}

.meas tran p_vdd param='vdd'
.meas tran p_slew param='slew'
.meas tran p_load param='cl'
.meas tran p_tw param='tw'

.meas tran dly_ayf trig v(a_ayf) val='dth*vdd' rise=1 targ v(y_ayf) val='dth*vdd' fall=1
.meas tran tran_ayf trig v(y_ayf) val='shi*vdd' fall=1 targ v(y_ayf) val='slo*vdd' fall=1
.meas tran v0_ayf find v(y_ayf) at='t0'
.meas tran v1_ayf find v(y_ayf) at='t0+tw'

.meas tran dly_ayr trig v(a_ayr) val='dth*vdd' fall=1 targ v(y_ayr) val='dth*vdd' rise=1
.meas tran tran_ayr trig v(y_ayr) val='slo*vdd' rise=1 targ v(y_ayr) val='shi*vdd' rise=1
.meas tran v0_ayr find v(y_ayr) at='t0'
.meas tran v1_ayr find v(y_ayr) at='t0+tw'

.control
tran $&tmax $&tstop 0 $&tmax
quit
.endc
.end
