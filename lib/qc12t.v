// qc12t: Verilog models of the qc12t library (quorumcells library specification, §4).
// Written by quorumcells.views. Functional models with specify blocks (zero
// delays: timing is in the Liberty). Ports in each cell's CDL .SUBCKT order;
// with USE_POWER_PINS defined the power pins are ports, without it they are
// supply nets, as the kit's sky130_fd_sc_hd Verilog does.
`timescale 1ns / 1ps
`default_nettype none

// qc12t__c2_vanberkel_1: 2-input C-element (Muller)
`celldefine
`ifdef USE_POWER_PINS
module qc12t__c2_vanberkel_1 (A, B, Q, VPWR, VGND, VPB, VNB);
`else
module qc12t__c2_vanberkel_1 (A, B, Q);
`endif
    input  A;
    input  B;
    output Q;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    // the stored value follows the inputs when they agree and holds while they differ
    reg IQ;
    always @(A or B)
        if (A == B)
            IQ = A;
    assign Q = IQ;
    specify
        (A +=> Q) = (0, 0);
        (B +=> Q) = (0, 0);
    endspecify
endmodule
`endcelldefine

// qc12t__inv_1: inverter
`celldefine
`ifdef USE_POWER_PINS
module qc12t__inv_1 (A, Y, VPWR, VGND, VPB, VNB);
`else
module qc12t__inv_1 (A, Y);
`endif
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
    specify
        (A -=> Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// qc12t__tap_1: well and substrate tap, no logic
`celldefine
`ifdef USE_POWER_PINS
module qc12t__tap_1 (VPWR, VGND, VPB, VNB);
`else
module qc12t__tap_1 ();
`endif
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    // no contents
endmodule
`endcelldefine

`default_nettype wire
