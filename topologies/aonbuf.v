// Behavioural model of the aonbuf always-on buffer.
`timescale 1ns/1ps

module aonbuf (A, X, VDD, VDDR, VSS);

	input A;
	output X;
	input VDD;	// rail, passes through the cell unused
	input VDDR, VSS;

	wire on = VDDR === 1'b1 && VSS === 1'b0;

	assign X = on && (A === 1'b0 || A === 1'b1) ? A : 1'bx;

endmodule
