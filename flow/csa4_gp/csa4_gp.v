// Four registered carry-save bits with a generate and propagate level behind the registers.
`default_nettype none
module csa4_gp (
    input wire CLK,
    input wire [3:0] A,
    input wire [3:0] B,
    input wire [3:0] C,
    input wire CIN,
    input wire KILL,
    output wire [3:0] H,
    output wire [3:0] G_N,
    output wire CO3
);
    wire [3:0] p, pn, s, co, sr, h_n;
    wire [3:2] sn;
    wire [1:0] cn;
    wire [2:0] cr;

    // Registered sum sr and carry cr of each bit. H = sr xor the registered carry of the
    // bit below (CIN in bit 0), G_N = !((sr & that carry) | KILL). Bits 0 and 1 make the
    // sum with an inverter and MUX2I selected by p and pn, bits 2 and 3 with a second XOR-XNOR.
    // BIT 0
    hewfet_xor_xnor_1 xor_p0 (.A(A[0]), .B(B[0]), .X(p[0]), .XN(pn[0]));
    hewfet_inv_1 inv_c0 (.A(C[0]), .Y(cn[0]));
    hewfet_mux2i_1 mux_s0 (.A0(cn[0]), .A1(C[0]), .S(p[0]), .S_N(pn[0]), .Y(s[0]));
    hewfet_cgen_1 cgen0 (.A(A[0]), .B(B[0]), .C(C[0]), .X(co[0]));
    hewfet_tspc_dff_1 dff_s0 (.CLK(CLK), .D(s[0]), .Q(sr[0]));
    hewfet_tspc_dff_1 dff_c0 (.CLK(CLK), .D(co[0]), .Q(cr[0]));
    hewfet_xor_xnor_1 xor_h0 (.A(sr[0]), .B(CIN), .X(H[0]), .XN(h_n[0]));
    hewfet_aoi21_1 gen0 (.A1(sr[0]), .A2(CIN), .B1(KILL), .Y(G_N[0]));

    // BIT 1
    hewfet_xor_xnor_1 xor_p1 (.A(A[1]), .B(B[1]), .X(p[1]), .XN(pn[1]));
    hewfet_inv_1 inv_c1 (.A(C[1]), .Y(cn[1]));
    hewfet_mux2i_1 mux_s1 (.A0(cn[1]), .A1(C[1]), .S(p[1]), .S_N(pn[1]), .Y(s[1]));
    hewfet_cgen_1 cgen1 (.A(A[1]), .B(B[1]), .C(C[1]), .X(co[1]));
    hewfet_tspc_dff_1 dff_s1 (.CLK(CLK), .D(s[1]), .Q(sr[1]));
    hewfet_tspc_dff_1 dff_c1 (.CLK(CLK), .D(co[1]), .Q(cr[1]));
    hewfet_xor_xnor_1 xor_h1 (.A(sr[1]), .B(cr[0]), .X(H[1]), .XN(h_n[1]));
    hewfet_aoi21_1 gen1 (.A1(sr[1]), .A2(cr[0]), .B1(KILL), .Y(G_N[1]));

    // BIT 2
    hewfet_xor_xnor_1 xor_p2 (.A(A[2]), .B(B[2]), .X(p[2]), .XN(pn[2]));
    hewfet_xor_xnor_1 xor_s2 (.A(p[2]), .B(C[2]), .X(s[2]), .XN(sn[2]));
    hewfet_cgen_1 cgen2 (.A(A[2]), .B(B[2]), .C(C[2]), .X(co[2]));
    hewfet_tspc_dff_1 dff_s2 (.CLK(CLK), .D(s[2]), .Q(sr[2]));
    hewfet_tspc_dff_1 dff_c2 (.CLK(CLK), .D(co[2]), .Q(cr[2]));
    hewfet_xor_xnor_1 xor_h2 (.A(sr[2]), .B(cr[1]), .X(H[2]), .XN(h_n[2]));
    hewfet_aoi21_1 gen2 (.A1(sr[2]), .A2(cr[1]), .B1(KILL), .Y(G_N[2]));

    // BIT 3
    hewfet_xor_xnor_1 xor_p3 (.A(A[3]), .B(B[3]), .X(p[3]), .XN(pn[3]));
    hewfet_xor_xnor_1 xor_s3 (.A(p[3]), .B(C[3]), .X(s[3]), .XN(sn[3]));
    hewfet_cgen_1 cgen3 (.A(A[3]), .B(B[3]), .C(C[3]), .X(co[3]));
    hewfet_tspc_dff_1 dff_s3 (.CLK(CLK), .D(s[3]), .Q(sr[3]));
    hewfet_tspc_dff_1 dff_c3 (.CLK(CLK), .D(co[3]), .Q(CO3));
    hewfet_xor_xnor_1 xor_h3 (.A(sr[3]), .B(cr[2]), .X(H[3]), .XN(h_n[3]));
    hewfet_aoi21_1 gen3 (.A1(sr[3]), .A2(cr[2]), .B1(KILL), .Y(G_N[3]));
endmodule
`default_nettype wire
