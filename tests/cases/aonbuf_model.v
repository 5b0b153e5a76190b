// Testbench of the ovr_aonbuf_1 model: A, VDDR, VSS and the rail against X.
`timescale 1ns/10ps

module aonbuf_model;

	reg A = 0, VDD = 1, VDDR = 1, VSS = 0;
	wire X;

	ovr_aonbuf_1 dut (A, X, VDD, VDDR, VSS);

	initial begin
		#1 $display("low %b", X);
		A = 1;
		#1 $display("high %b", X);

		// RAIL
		VDD = 0;
		#1 $display("rail_low %b", X);
		VDD = 1'bx;
		#1 $display("rail_x %b", X);
		A = 0;
		#1 $display("rail_x_low %b", X);
		VDD = 1'bz;
		A = 1;
		#1 $display("rail_z %b", X);
		VDD = 1;

		// INPUT
		A = 1'bx;
		#1 $display("input_x %b", X);
		A = 1'bz;
		#1 $display("input_z %b", X);
		A = 1;

		// SUPPLIES
		VDDR = 0;
		#1 $display("vddr_low %b", X);
		VDDR = 1'bx;
		#1 $display("vddr_x %b", X);
		VDDR = 1'bz;
		#1 $display("vddr_z %b", X);
		VDDR = 1;
		#1 $display("vddr_back %b", X);
		VSS = 1;
		#1 $display("vss_high %b", X);
		VSS = 1'bx;
		#1 $display("vss_x %b", X);
		VSS = 0;
		#1 $display("vss_low %b", X);
	end

endmodule
