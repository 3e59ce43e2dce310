* qc12t__c2_vanberkel_1: leakage power in each static state (A, B, Q).
* Independent bench of quorumcells (bench/), corner tt_025C_0v50.
*
* One instance per static state, each with its own supply source (VPWR and
* VPB) and ideal DC inputs, outputs unloaded; one operating point with gmin
* 1e-18 S (the default 1e-12 S would add about 0.5 pA per junction at 0.5 V,
* more than the leakage itself). .nodeset on Q picks the stored state where
* A and B differ; the state reached is printed (q_*) and checked by the
* runner. Leakage power: the supply times the current its source delivers.
* Names: a<A>b<B>q<Q>.
*
* Placeholders filled by bench/run.py: @NETLIST@ @VDD@
* bench: cell=c2_vanberkel_1 kind=leak
* ports: A B Q VPWR VGND VPB VNB
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-18 abstol=1e-15
.include @NETLIST@

.param vdd=@VDD@
.csparam cvdd={vdd}

Vs_a0b0q0 s_a0b0q0 0 {vdd}
X_a0b0q0 0 0 q_a0b0q0 s_a0b0q0 0 s_a0b0q0 0 qc12t__c2_vanberkel_1
.nodeset v(q_a0b0q0)=0
Vs_a0b1q0 s_a0b1q0 0 {vdd}
X_a0b1q0 0 s_a0b1q0 q_a0b1q0 s_a0b1q0 0 s_a0b1q0 0 qc12t__c2_vanberkel_1
.nodeset v(q_a0b1q0)=0
Vs_a1b0q0 s_a1b0q0 0 {vdd}
X_a1b0q0 s_a1b0q0 0 q_a1b0q0 s_a1b0q0 0 s_a1b0q0 0 qc12t__c2_vanberkel_1
.nodeset v(q_a1b0q0)=0
Vs_a0b1q1 s_a0b1q1 0 {vdd}
X_a0b1q1 0 s_a0b1q1 q_a0b1q1 s_a0b1q1 0 s_a0b1q1 0 qc12t__c2_vanberkel_1
.nodeset v(q_a0b1q1)={vdd}
Vs_a1b0q1 s_a1b0q1 0 {vdd}
X_a1b0q1 s_a1b0q1 0 q_a1b0q1 s_a1b0q1 0 s_a1b0q1 0 qc12t__c2_vanberkel_1
.nodeset v(q_a1b0q1)={vdd}
Vs_a1b1q1 s_a1b1q1 0 {vdd}
X_a1b1q1 s_a1b1q1 s_a1b1q1 q_a1b1q1 s_a1b1q1 0 s_a1b1q1 0 qc12t__c2_vanberkel_1
.nodeset v(q_a1b1q1)={vdd}

.control
op
let p_vdd = cvdd
let leak_a0b0q0 = -cvdd*i(vs_a0b0q0)
let leak_a0b1q0 = -cvdd*i(vs_a0b1q0)
let leak_a1b0q0 = -cvdd*i(vs_a1b0q0)
let leak_a0b1q1 = -cvdd*i(vs_a0b1q1)
let leak_a1b0q1 = -cvdd*i(vs_a1b0q1)
let leak_a1b1q1 = -cvdd*i(vs_a1b1q1)
let q_a0b0q0 = v(q_a0b0q0)
let q_a0b1q0 = v(q_a0b1q0)
let q_a1b0q0 = v(q_a1b0q0)
let q_a0b1q1 = v(q_a0b1q1)
let q_a1b0q1 = v(q_a1b0q1)
let q_a1b1q1 = v(q_a1b1q1)
print p_vdd
print leak_a0b0q0
print leak_a0b1q0
print leak_a1b0q0
print leak_a0b1q1
print leak_a1b0q1
print leak_a1b1q1
print q_a0b0q0
print q_a0b1q0
print q_a1b0q0
print q_a0b1q1
print q_a1b0q1
print q_a1b1q1
quit
.endc
.end
