// zucas12t: cell models written by zucas.char.verilog from zucas12t__tt_025C_1v80.lib.
// specify (rise, fall) = Liberty cell_rise / cell_fall at the smallest input slew and
// load of each table (0.1 ns, 0.05 pF). DCVS outputs are X unless every pair is complementary.
`timescale 1ns / 1ps

`celldefine
module zucas12t__inv_1 (
    A, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire y_f = ~A;
    buf (Y, y_f);
    specify
        (A -=> Y) = (0.165902, 0.177131);
    endspecify
endmodule
`endcelldefine

`celldefine
module zucas12t__dcvs_and2_1 (
    A, A_N, B, B_N, X, X_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // 1 only when every input pair is complementary
    wire x_f = pairs_ok ? (A & B) : 1'bx;
    buf (X, x_f);
    wire x_n_f = pairs_ok ? ~(A & B) : 1'bx;
    buf (X_N, x_n_f);
    specify
        (A +=> X) = (0.630577, 0.139824);
        (A_N -=> X) = (0.630577, 0.139824);
        (B +=> X) = (0.633126, 0.137993);
        (B_N -=> X) = (0.633126, 0.137993);
        (A -=> X_N) = (0.526297, 0.185257);
        (A_N +=> X_N) = (0.526297, 0.185257);
        (B -=> X_N) = (0.540024, 0.187676);
        (B_N +=> X_N) = (0.540024, 0.187676);
    endspecify
endmodule
`endcelldefine

`celldefine
module zucas12t__dcvs_xor2_1 (
    A, A_N, B, B_N, X, X_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pairs_ok = (A ^ A_N) & (B ^ B_N);  // 1 only when every input pair is complementary
    wire x_f = pairs_ok ? (A ^ B) : 1'bx;
    buf (X, x_f);
    wire x_n_f = pairs_ok ? ~(A ^ B) : 1'bx;
    buf (X_N, x_n_f);
    specify
        (A => X) = (0.726054, 0.198771);
        (A_N => X) = (0.726054, 0.198771);
        (B => X) = (0.651181, 0.185302);
        (B_N => X) = (0.651181, 0.185302);
        (A => X_N) = (0.735553, 0.199368);
        (A_N => X_N) = (0.735553, 0.199368);
        (B => X_N) = (0.65721, 0.186534);
        (B_N => X_N) = (0.65721, 0.186534);
    endspecify
endmodule
`endcelldefine

`celldefine
module zucas12t__dcvs_maj3_1 (
    A, A_N, B, B_N, C, C_N, X, X_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input A_N;
    input B;
    input B_N;
    input C;
    input C_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pairs_ok = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);  // 1 only when every input pair is complementary
    wire x_f = pairs_ok ? (((A & B) | (A & C)) | (B & C)) : 1'bx;
    buf (X, x_f);
    wire x_n_f = pairs_ok ? ~(((A & B) | (A & C)) | (B & C)) : 1'bx;
    buf (X_N, x_n_f);
    specify
        (A +=> X) = (0.894337, 0.23599);
        (A_N -=> X) = (0.894337, 0.23599);
        (B +=> X) = (0.871404, 0.229854);
        (B_N -=> X) = (0.871404, 0.229854);
        (C +=> X) = (0.849184, 0.196524);
        (C_N -=> X) = (0.849184, 0.196524);
        (A -=> X_N) = (0.893054, 0.241151);
        (A_N +=> X_N) = (0.893054, 0.241151);
        (B -=> X_N) = (0.847468, 0.23178);
        (B_N +=> X_N) = (0.847468, 0.23178);
        (C -=> X_N) = (0.845891, 0.201285);
        (C_N +=> X_N) = (0.845891, 0.201285);
    endspecify
endmodule
`endcelldefine

`celldefine
module zucas12t__dcvs_mux2_1 (
    A0, A0_N, A1, A1_N, S, S_N, X, X_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A0;
    input A0_N;
    input A1;
    input A1_N;
    input S;
    input S_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pairs_ok = (A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N);  // 1 only when every input pair is complementary
    wire x_f = pairs_ok ? ((A0 & ~S) | (A1 & S)) : 1'bx;
    buf (X, x_f);
    wire x_n_f = pairs_ok ? ~((A0 & ~S) | (A1 & S)) : 1'bx;
    buf (X_N, x_n_f);
    specify
        (A0 +=> X) = (0.695076, 0.193925);
        (A0_N -=> X) = (0.695076, 0.193925);
        (A1 +=> X) = (0.698459, 0.207721);
        (A1_N -=> X) = (0.698459, 0.207721);
        (S => X) = (0.708145, 0.213331);
        (S_N => X) = (0.708145, 0.213331);
        (A0 -=> X_N) = (0.695257, 0.19403);
        (A0_N +=> X_N) = (0.695257, 0.19403);
        (A1 -=> X_N) = (0.728812, 0.192618);
        (A1_N +=> X_N) = (0.728812, 0.192618);
        (S => X_N) = (0.735808, 0.202637);
        (S_N => X_N) = (0.735808, 0.202637);
    endspecify
endmodule
`endcelldefine

`celldefine
module zucas12t__dcvs_ao21_1 (
    A1, A1_N, A2, A2_N, B1, B1_N, X, X_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A1;
    input A1_N;
    input A2;
    input A2_N;
    input B1;
    input B1_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire pairs_ok = (A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N);  // 1 only when every input pair is complementary
    wire x_f = pairs_ok ? ((A1 & A2) | B1) : 1'bx;
    buf (X, x_f);
    wire x_n_f = pairs_ok ? ~((A1 & A2) | B1) : 1'bx;
    buf (X_N, x_n_f);
    specify
        (A1 +=> X) = (0.629325, 0.197236);
        (A1_N -=> X) = (0.629325, 0.197236);
        (A2 +=> X) = (0.633278, 0.195737);
        (A2_N -=> X) = (0.633278, 0.195737);
        (B1 +=> X) = (0.513185, 0.207081);
        (B1_N -=> X) = (0.513185, 0.207081);
        (A1 -=> X_N) = (0.656488, 0.194141);
        (A1_N +=> X_N) = (0.656488, 0.194141);
        (A2 -=> X_N) = (0.676655, 0.198112);
        (A2_N +=> X_N) = (0.676655, 0.198112);
        (B1 -=> X_N) = (0.689899, 0.126531);
        (B1_N +=> X_N) = (0.689899, 0.126531);
    endspecify
endmodule
`endcelldefine

`celldefine
module zucas12t__tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine

`celldefine
module zucas12t__fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module zucas12t__fill_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine
