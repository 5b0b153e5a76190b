// Testbench of the ovr_srdff_1 model in its powered modes.
`timescale 1ns/10ps

module model_modes;

	reg CLK = 0, D = 0, SI = 0, A = 0, B = 0, RESTORE = 0;
	reg VDD = 1, VDDR = 1, VSS = 0;
	wire Q, SO;

	ovr_srdff_1 dut (CLK, D, SI, A, B, RESTORE, Q, SO, VDD, VDDR, VSS);

	task clock;
		begin
			#2 CLK = 1;
			#2 CLK = 0;
			#2;
		end
	endtask

	task pulse_a;
		begin
			#2 A = 1;
			#2 A = 0;
			#2;
		end
	endtask

	task pulse_b;
		begin
			#2 B = 1;
			#2 B = 0;
			#2;
		end
	endtask

	task restore;
		begin
			#2 RESTORE = 1;
			pulse_a;
			RESTORE = 0;
			#2;
		end
	endtask

	initial begin
		// CAPTURE
		D = 1;
		clock;
		$display("capture_one %b %b", Q, SO);
		D = 0;
		clock;
		$display("capture_zero %b %b", Q, SO);

		// SCAN SHIFT
		SI = 1;
		pulse_a;
		$display("shift_one_a %b %b", Q, SO);
		pulse_b;
		$display("shift_one_b %b %b", Q, SO);
		SI = 0;
		pulse_a;
		$display("shift_zero_a %b %b", Q, SO);
		pulse_b;
		$display("shift_zero_b %b %b", Q, SO);
		D = 1;
		clock;
		$display("capture_keeps_so %b %b", Q, SO);

		// SAVE, LOAD THE OPPOSITE VALUE, RESTORE
		pulse_b;
		$display("save_one %b %b", Q, SO);
		D = 0;
		clock;
		$display("load_zero %b %b", Q, SO);
		SI = 0;
		restore;
		$display("restore_one %b %b", Q, SO);

		D = 0;
		clock;
		pulse_b;
		$display("save_zero %b %b", Q, SO);
		D = 1;
		clock;
		$display("load_one %b %b", Q, SO);
		SI = 1;
		restore;
		$display("restore_zero %b %b", Q, SO);

		$finish(0);
	end

endmodule
