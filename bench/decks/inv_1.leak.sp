* qc12t__inv_1: leakage power in each static state (A, Y).
* Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* One instance per static state, each with its own supply source (VPWR and
* VPB) and an ideal DC input, output unloaded; one operating point with gmin
* 1e-18 S (the default 1e-12 S would add about 0.5 pA per junction at 0.5 V,
* more than the leakage itself). The state reached is printed (y_*) and
* checked by the runner. Leakage power: the supply times the current its
* source delivers. Names: a<A>y<Y>.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@
* bench: cell=inv_1 kind=leak
* ports: A Y VPWR VGND VPB VNB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-18 abstol=1e-15
.include @NETLIST@

.param vdd=@VDD@
.csparam cvdd={vdd}

Vs_a0y1 s_a0y1 0 {vdd}
X_a0y1 0 y_a0y1 s_a0y1 0 s_a0y1 0 qc12t__inv_1
Vs_a1y0 s_a1y0 0 {vdd}
X_a1y0 s_a1y0 y_a1y0 s_a1y0 0 s_a1y0 0 qc12t__inv_1

.control
op
let p_vdd = cvdd
let leak_a0y1 = -cvdd*i(vs_a0y1)
let leak_a1y0 = -cvdd*i(vs_a1y0)
let y_a0y1 = v(y_a0y1)
let y_a1y0 = v(y_a1y0)
print p_vdd
print leak_a0y1
print leak_a1y0
print y_a0y1
print y_a1y0
quit
.endc
.end
