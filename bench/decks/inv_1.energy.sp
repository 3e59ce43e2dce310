* qc12t__inv_1: internal energy of the output's rising and falling edge
* (internal_power rise_power/fall_power of Y, arc A->Y) at one (input
* transition, load) point. Independent bench of quorumcells (bench/), corner
* tt_025C_0v50.
*
* Each edge of the state graph has its own instance, supply source, input
* ramp (10-90 % time: the input transition) and load capacitor on Y, started
* in its static state by the operating point. Beside them rests a twin of
* the cell in each static state (DC input, same load), never switched: its
* supply current is the static draw of that state.
* Internal energy of an edge: the supply times the charge its source gives
* beyond the twin's resting in the edge's final state, integrated from the
* edge's start until the cell has come to rest (the window of 2 ms, as in
* the C-element's deck), less the energy the supply put into the load
* capacitor (cl*vdd times Y's rise; zero when Y falls).
* Names: ar_y1 (A rises, Y falls), af_y0 (A falls, Y rises); twins a<A>y<Y>.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@ @SLEW@ @LOAD@
* bench: cell=inv_1 kind=energy
* ports: A Y VPWR VGND VPB VNB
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
Vs_a0y1 s_a0y1 0 {vdd}
X_a0y1 0 y_a0y1 s_a0y1 0 s_a0y1 0 qc12t__inv_1
C_a0y1 y_a0y1 0 {cl}
Vs_a1y0 s_a1y0 0 {vdd}
X_a1y0 s_a1y0 y_a1y0 s_a1y0 0 s_a1y0 0 qc12t__inv_1
C_a1y0 y_a1y0 0 {cl}

* ar_y1: A rises, Y 1 -> 0; rests as a1y0
Vs_ar_y1 s_ar_y1 0 {vdd}
Vi_ar_y1 a_ar_y1 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
X_ar_y1 a_ar_y1 y_ar_y1 s_ar_y1 0 s_ar_y1 0 qc12t__inv_1
C_ar_y1 y_ar_y1 0 {cl}
* af_y0: A falls, Y 0 -> 1; rests as a0y1
Vs_af_y0 s_af_y0 0 {vdd}
Vi_af_y0 a_af_y0 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
X_af_y0 a_af_y0 y_af_y0 s_af_y0 0 s_af_y0 0 qc12t__inv_1
C_af_y0 y_af_y0 0 {cl}

.meas tran qd_ar_y1 integ par('i(vs_ar_y1)-i(vs_a1y0)') from='t0' to='t0+tw'
.meas tran v0_ar_y1 find v(y_ar_y1) at='t0'
.meas tran v1_ar_y1 find v(y_ar_y1) at='t0+tw'
.meas tran e_ar_y1 param='-vdd*qd_ar_y1'

.meas tran qd_af_y0 integ par('i(vs_af_y0)-i(vs_a0y1)') from='t0' to='t0+tw'
.meas tran v0_af_y0 find v(y_af_y0) at='t0'
.meas tran v1_af_y0 find v(y_af_y0) at='t0+tw'
.meas tran e_af_y0 param='-vdd*qd_af_y0 - cl*vdd*(v1_af_y0-v0_af_y0)'

.control
tran $&tstep $&tstop 0 $&tmax
quit
.endc
.end
