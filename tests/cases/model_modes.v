// Testbench of the ovr_srdff_1 model in its powered modes.
`timescale 1ns/10ps

module model_modes;

	`include "model_deck.vh"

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
