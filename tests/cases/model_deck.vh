// Deck of ovr_srdff_1 shared by the model testbenches: its inputs, supplies
// and outputs, and one task per clock, scan and restore pulse.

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
