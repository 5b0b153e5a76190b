// Behavioural model of the srdff scan and retention flip-flop.
`timescale 1ns/1ps

module srdff (CLK, D, SI, A, B, RESTORE, Q, SO, VDD, VDDR, VSS);

	input CLK, D, SI, A, B, RESTORE;
	output Q, SO;
	input VDD, VDDR, VSS;

	reg main;	// master and slave, on VDD
	reg saved;	// scan and retention latch, on VDDR

	wire main_on = VDD === 1'b1 && VSS === 1'b0;
	wire saved_on = VDDR === 1'b1 && VSS === 1'b0;
	wire scan_in = RESTORE ? saved : SI;

	// MAIN STATE
	always @(posedge CLK)
		if (main_on && A === 1'b0)
			main <= CLK === 1'b1 || main === D ? D : 1'bx;

	always @(A or scan_in or main_on)
		if (!main_on)
			main <= 1'bx;
		else if (A === 1'b1)
			main <= scan_in;
		else if (A !== 1'b0)
			main <= main === scan_in ? main : 1'bx;

	// SCAN AND RETENTION LATCH
	always @(B or main or saved_on)
		if (!saved_on)
			saved <= 1'bx;
		else if (B === 1'b1)
			saved <= main;
		else if (B !== 1'b0)
			saved <= saved === main ? saved : 1'bx;

	// OUTPUTS
	assign Q = VDD === 1'b1 ? main : 1'bx;
	assign SO = VDDR === 1'b1 ? saved : 1'bx;

endmodule
