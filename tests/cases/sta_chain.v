// Two ovr_srdff_1 in one scan chain, with their controls from ports.
module sta_chain (CLK, D, SI, A, B, RESTORE, Q, SO);
	input CLK, D, SI, A, B, RESTORE;
	output Q, SO;
	wire q_first, so_first;
	ovr_srdff_1 first (.CLK(CLK), .D(D), .SI(SI), .A(A), .B(B), .RESTORE(RESTORE), .Q(q_first), .SO(so_first));
	ovr_srdff_1 second (.CLK(CLK), .D(q_first), .SI(so_first), .A(A), .B(B), .RESTORE(RESTORE), .Q(Q), .SO(SO));
endmodule
