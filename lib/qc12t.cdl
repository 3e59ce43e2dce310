* qc12t: CDL of the qc12t library (quorumcells library specification, §4),
* each cell's CDL from build/cells/<cell>/, written by its Hdl21 module.

* qc12t__c2_vanberkel_1: CDL written by quorumcells/cdl.py from cells/c2_vanberkel_1/c2_vanberkel_1.py (Hdl21 7.0.0)
.SUBCKT qc12t__c2_vanberkel_1 A B Q VPWR VGND VPB VNB
xmn_a1 nd0 A xn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1
xmn_b1 xn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1
xmn_b2 nd0 B yn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1
xmn_a2 yn A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1
xmn_q xn Q yn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1
xmp_a1 nd0 A xp VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
xmp_b1 xp B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
xmp_b2 nd0 B yp VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
xmp_a2 yp A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
xmp_q xp Q yp VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
xmn_o Q nd0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1
xmp_o Q nd0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
.ENDS

* qc12t__inv_1: CDL written by quorumcells/cdl.py from cells/inv_1/inv_1.py (Hdl21 7.0.0)
.SUBCKT qc12t__inv_1 A Y VPWR VGND VPB VNB
xmn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1
xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
.ENDS

* qc12t__tap_1: CDL written by quorumcells/cdl.py from cells/tap_1/tap_1.py (Hdl21 7.0.0)
.SUBCKT qc12t__tap_1 VPWR VGND VPB VNB
.ENDS
