// Testbench of the ovr_srdff_1 model with its supplies switched.
`timescale 1ns/10ps

module model_power;

	`include "model_deck.vh"

	// save a value, load its opposite
	task prepare;
		input value;
		begin
			D = value;
			clock;
			pulse_b;
			D = !value;
			clock;
			SI = !value;
		end
	endtask

	initial begin
		// SLEEP AND RESTORE A 1
		prepare(1);
		#2 VDD = 0;
		#2 $display("sleep_one %b %b", Q, SO);
		#2 VDD = 1;
		#2 $display("wake_one %b %b", Q, SO);
		restore;
		$display("restored_one %b %b", Q, SO);

		// SLEEP AND RESTORE A 0
		prepare(0);
		#2 VDD = 0;
		#2 $display("sleep_zero %b %b", Q, SO);
		#2 VDD = 1;
		#2 $display("wake_zero %b %b", Q, SO);
		restore;
		$display("restored_zero %b %b", Q, SO);

		// VDDR OFF
		prepare(1);
		#2 VDDR = 0;
		#2 $display("vddr_off %b %b", Q, SO);
		#2 VDDR = 1;
		#2 $display("vddr_on %b %b", Q, SO);
		restore;
		$display("vddr_restore %b %b", Q, SO);
		D = 1;
		clock;
		pulse_b;
		$display("vddr_save_again %b %b", Q, SO);

		// CLK, A AND B WHILE VDD IS OFF
		prepare(1);
		#2 VDD = 0;
		D = 0;
		clock;
		#2 VDD = 1;
		#2 $display("clk_while_off %b %b", Q, SO);
		#2 VDD = 0;
		restore;
		#2 VDD = 1;
		#2 $display("a_while_off %b %b", Q, SO);
		restore;
		$display("a_while_off_restore %b %b", Q, SO);
		#2 VDD = 0;
		pulse_b;
		#2 VDD = 1;
		#2 $display("b_while_off %b %b", Q, SO);

		// VSS HIGH
		prepare(1);
		#2 VSS = 1;
		#2 $display("vss_high %b %b", Q, SO);
		#2 VSS = 0;
		#2 $display("vss_low %b %b", Q, SO);

		$finish(0);
	end

endmodule
