// Four carry-save bits with a generate and propagate level, built from the drawn slices.
`default_nettype none
module csa4_gp (
    input wire [3:0] A,
    input wire [3:0] B,
    input wire [3:0] C,
    input wire CIN_N,
    output wire [3:0] H,
    output wire [3:0] G,
    output wire CON3
);
    wire [3:0] p, pn, s, sn, an, ab, h_n;
    wire [2:0] con;

    // The carry slot holds three AOI21s until CGEN is drawn:
    // an = !A, ab = !(an | p) = A & B, con = !((p & C) | ab)
    // BIT 0
    hewfet_xor_xnor_1 xor_p0 (.A(A[0]), .B(B[0]), .X(p[0]), .XN(pn[0]));
    hewfet_xor_xnor_1 xor_s0 (.A(p[0]), .B(C[0]), .X(s[0]), .XN(sn[0]));
    hewfet_aoi21_1 inv_a0 (.A1(A[0]), .A2(A[0]), .B1(A[0]), .Y(an[0]));
    hewfet_aoi21_1 and_ab0 (.A1(an[0]), .A2(an[0]), .B1(p[0]), .Y(ab[0]));
    hewfet_aoi21_1 carry0 (.A1(p[0]), .A2(C[0]), .B1(ab[0]), .Y(con[0]));
    hewfet_xor_xnor_1 xor_h0 (.A(s[0]), .B(CIN_N), .X(h_n[0]), .XN(H[0]));
    hewfet_aoi21_1 gen0 (.A1(sn[0]), .A2(sn[0]), .B1(CIN_N), .Y(G[0]));

    // BIT 1
    hewfet_xor_xnor_1 xor_p1 (.A(A[1]), .B(B[1]), .X(p[1]), .XN(pn[1]));
    hewfet_xor_xnor_1 xor_s1 (.A(p[1]), .B(C[1]), .X(s[1]), .XN(sn[1]));
    hewfet_aoi21_1 inv_a1 (.A1(A[1]), .A2(A[1]), .B1(A[1]), .Y(an[1]));
    hewfet_aoi21_1 and_ab1 (.A1(an[1]), .A2(an[1]), .B1(p[1]), .Y(ab[1]));
    hewfet_aoi21_1 carry1 (.A1(p[1]), .A2(C[1]), .B1(ab[1]), .Y(con[1]));
    hewfet_xor_xnor_1 xor_h1 (.A(s[1]), .B(con[0]), .X(h_n[1]), .XN(H[1]));
    hewfet_aoi21_1 gen1 (.A1(sn[1]), .A2(sn[1]), .B1(con[0]), .Y(G[1]));

    // BIT 2
    hewfet_xor_xnor_1 xor_p2 (.A(A[2]), .B(B[2]), .X(p[2]), .XN(pn[2]));
    hewfet_xor_xnor_1 xor_s2 (.A(p[2]), .B(C[2]), .X(s[2]), .XN(sn[2]));
    hewfet_aoi21_1 inv_a2 (.A1(A[2]), .A2(A[2]), .B1(A[2]), .Y(an[2]));
    hewfet_aoi21_1 and_ab2 (.A1(an[2]), .A2(an[2]), .B1(p[2]), .Y(ab[2]));
    hewfet_aoi21_1 carry2 (.A1(p[2]), .A2(C[2]), .B1(ab[2]), .Y(con[2]));
    hewfet_xor_xnor_1 xor_h2 (.A(s[2]), .B(con[1]), .X(h_n[2]), .XN(H[2]));
    hewfet_aoi21_1 gen2 (.A1(sn[2]), .A2(sn[2]), .B1(con[1]), .Y(G[2]));

    // BIT 3
    hewfet_xor_xnor_1 xor_p3 (.A(A[3]), .B(B[3]), .X(p[3]), .XN(pn[3]));
    hewfet_xor_xnor_1 xor_s3 (.A(p[3]), .B(C[3]), .X(s[3]), .XN(sn[3]));
    hewfet_aoi21_1 inv_a3 (.A1(A[3]), .A2(A[3]), .B1(A[3]), .Y(an[3]));
    hewfet_aoi21_1 and_ab3 (.A1(an[3]), .A2(an[3]), .B1(p[3]), .Y(ab[3]));
    hewfet_aoi21_1 carry3 (.A1(p[3]), .A2(C[3]), .B1(ab[3]), .Y(CON3));
    hewfet_xor_xnor_1 xor_h3 (.A(s[3]), .B(con[2]), .X(h_n[3]), .XN(H[3]));
    hewfet_aoi21_1 gen3 (.A1(sn[3]), .A2(sn[3]), .B1(con[2]), .Y(G[3]));

endmodule
`default_nettype wire
