* qc12t__inv_1: input pin capacitance of A, rise and fall, in each static state.
* Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* Each single-input edge of the state graph (A rises with Y high, A falls
* with Y low) has its own instance, supply source, input source and load
* capacitor on Y, so both run side by side in one transient. The edge is an
* ideal ramp whose 10-90 % time is the input transition.
* Capacitance: the charge the input source delivers over the window, less
* its static draw (mean over the window's last tenth, times the window),
* divided by the supply; its sign is that of the edge (a falling input takes
* charge back). Names: <pin><r|f>_y<Y before>.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@ @SLEW@ @LOAD@
* bench: cell=inv_1 kind=cap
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

.meas tran p_vdd param='vdd'
.meas tran p_slew param='slew'
.meas tran p_load param='cl'
.meas tran p_tw param='tw'

* ar_y1: A rises, Y=1 before, Y=0 after
Vs_ar_y1 s_ar_y1 0 {vdd}
Vi_ar_y1 a_ar_y1 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
X_ar_y1 a_ar_y1 y_ar_y1 s_ar_y1 0 s_ar_y1 0 qc12t__inv_1
C_ar_y1 y_ar_y1 0 {cl}
* af_y0: A falls, Y=0 before, Y=1 after
Vs_af_y0 s_af_y0 0 {vdd}
Vi_af_y0 a_af_y0 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
X_af_y0 a_af_y0 y_af_y0 s_af_y0 0 s_af_y0 0 qc12t__inv_1
C_af_y0 y_af_y0 0 {cl}

.meas tran qi_ar_y1 integ i(vi_ar_y1) from='t0' to='t0+tw'
.meas tran ii_ar_y1 avg i(vi_ar_y1) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_ar_y1 param='-(qi_ar_y1-ii_ar_y1*tw)/vdd'
.meas tran v0_ar_y1 find v(y_ar_y1) at='t0'
.meas tran v1_ar_y1 find v(y_ar_y1) at='t0+tw'

.meas tran qi_af_y0 integ i(vi_af_y0) from='t0' to='t0+tw'
.meas tran ii_af_y0 avg i(vi_af_y0) from='t0+0.9*tw' to='t0+tw'
.meas tran cap_af_y0 param='(qi_af_y0-ii_af_y0*tw)/vdd'
.meas tran v0_af_y0 find v(y_af_y0) at='t0'
.meas tran v1_af_y0 find v(y_af_y0) at='t0+tw'

.control
tran $&tmax $&tstop 0 $&tmax
quit
.endc
.end
