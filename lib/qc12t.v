// qc12t: Verilog models of the qc12t library (quorumcells library specification, §4).
// Written by quorumcells.views. Functional models with specify blocks. Ports
// in each cell's CDL .SUBCKT order; with USE_POWER_PINS defined the power pins
// are ports, without it they are supply nets, as the kit's sky130_fd_sc_hd
// Verilog does.
// Path delays (rise_min:rise_typ:rise_max, fall_min:fall_typ:fall_max) in ps:
// each the Liberty table value of its corner at the reference point of §4,
// an output load of four inv_1 A-pin capacitances and the input transition
// inv_1 makes into that load (the fixed point of an inv_1 chain at FO4), both
// read from that corner's Liberty file, interpolated bilinearly:
//   min: qc12t__ff_125C_0v50.lib: load 0.0074365 pF (rise), 0.00708062 pF (fall); input transition 3.60117 ns (rise), 5.53836 ns (fall), 17 steps
//   typ: qc12t__tt_025C_0v50.lib: load 0.00617649 pF (rise), 0.00621212 pF (fall); input transition 120.942 ns (rise), 108.998 ns (fall), 17 steps
//   max: qc12t__ss_n40C_0v50.lib: load 0.0057311 pF (rise), 0.00588582 pF (fall); input transition 12732 ns (rise), 10467.6 ns (fall), 16 steps
`timescale 1ps / 1ps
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
        (A +=> Q) = (6090:210896:23231571, 7039:189567:19481961);
        (B +=> Q) = (6147:212062:23334620, 7063:191290:19677281);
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
        (A -=> Y) = (3014:111776:12177217, 4875:135821:14622283);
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
