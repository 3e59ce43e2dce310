* qc12t__inv_1: the datasheet's delay and energy per transition (quorumcells
* library specification, §4, with the bench of §5.1: the input driven
* through the library's inv_1, the output loaded by four inv_1 inputs).
* Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* Each output-switching arc has its own instance with its own driver, load
* and supply source, started in its static state by the operating point:
*   ayf: A rises, Y falls                ayr: A falls, Y rises
* The driver's input is an ideal ramp whose 10-90 % time is @SLEW@ (short
* against the driver's own delay). Drivers and loads share one supply; the
* cell's own supply source is measured. Beside them rests a twin of the cell
* in each final state (DC input at a rail), never switched: its supply
* current is the static draw of that state.
* Delay: the cell's input (the driver's output) 50 % to the cell's output
* 50 %. Energy per transition: the supply times the charge the cell's source
* gives beyond its twin's, integrated from the edge until the cell has come
* to rest (the window of 2 ms, as in the C-element's deck); the FO4 load's
* charge is part of it, as it is the cell's work.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@ @SLEW@
* (the driver and the loads are this same inv_1 netlist)
* bench: cell=inv_1 kind=datasheet
* ports: A Y VPWR VGND VPB VNB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15 abstol=1e-14 chgtol=1e-18 reltol=1e-5 method=gear
.include @NETLIST@

.param vdd=@VDD@ slew=@SLEW@
.param dth=0.5 slo=0.1 shi=0.9
.param ramp={slew/(shi-slo)}
.param t0=1e-9 tw=2e-3
.csparam tstop={t0+1.01*tw}
.csparam tmax=2e-5
.csparam tstep={ramp/25}

Vdrv drv 0 {vdd}

* twins, resting in the arcs' final states
Vs_a1y0 s_a1y0 0 {vdd}
X_a1y0 s_a1y0 y_a1y0 s_a1y0 0 s_a1y0 0 qc12t__inv_1
Vs_a0y1 s_a0y1 0 {vdd}
X_a0y1 0 y_a0y1 s_a0y1 0 s_a0y1 0 qc12t__inv_1

* ayf: A rises (driver input falls), Y falls; rests as a1y0
Vs_ayf s_ayf 0 {vdd}
Vi_ayf i_ayf 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0)
Xd_ayf i_ayf a_ayf drv 0 drv 0 qc12t__inv_1
X_ayf a_ayf y_ayf s_ayf 0 s_ayf 0 qc12t__inv_1
Xl1_ayf y_ayf l1_ayf drv 0 drv 0 qc12t__inv_1
Xl2_ayf y_ayf l2_ayf drv 0 drv 0 qc12t__inv_1
Xl3_ayf y_ayf l3_ayf drv 0 drv 0 qc12t__inv_1
Xl4_ayf y_ayf l4_ayf drv 0 drv 0 qc12t__inv_1
* ayr: A falls (driver input rises), Y rises; rests as a0y1
Vs_ayr s_ayr 0 {vdd}
Vi_ayr i_ayr 0 PWL(0 0 {t0} 0 {t0+ramp} {vdd})
Xd_ayr i_ayr a_ayr drv 0 drv 0 qc12t__inv_1
X_ayr a_ayr y_ayr s_ayr 0 s_ayr 0 qc12t__inv_1
Xl1_ayr y_ayr l1_ayr drv 0 drv 0 qc12t__inv_1
Xl2_ayr y_ayr l2_ayr drv 0 drv 0 qc12t__inv_1
Xl3_ayr y_ayr l3_ayr drv 0 drv 0 qc12t__inv_1
Xl4_ayr y_ayr l4_ayr drv 0 drv 0 qc12t__inv_1

.meas tran p_vdd param='vdd'
.meas tran p_slew param='slew'
.meas tran p_tw param='tw'

.meas tran dly_ayf trig v(a_ayf) val='dth*vdd' rise=1 targ v(y_ayf) val='dth*vdd' fall=1
.meas tran qd_ayf integ par('i(vs_ayf)-i(vs_a1y0)') from='t0' to='t0+tw'
.meas tran e_ayf param='-vdd*qd_ayf'
.meas tran v0_ayf find v(y_ayf) at='t0'
.meas tran v1_ayf find v(y_ayf) at='t0+tw'

.meas tran dly_ayr trig v(a_ayr) val='dth*vdd' fall=1 targ v(y_ayr) val='dth*vdd' rise=1
.meas tran qd_ayr integ par('i(vs_ayr)-i(vs_a0y1)') from='t0' to='t0+tw'
.meas tran e_ayr param='-vdd*qd_ayr'
.meas tran v0_ayr find v(y_ayr) at='t0'
.meas tran v1_ayr find v(y_ayr) at='t0+tw'

.control
tran $&tstep $&tstop 0 $&tmax
quit
.endc
.end
