// Cell models made up for the sequencer bench's tests
`timescale 1ns/10ps
`celldefine
module sg13g2_a21o_1 (X, A1, A2, B1);
	output X;
	input A1, A2, B1;
	wire int_fwire_0;

	and (int_fwire_0, A1, A2);
	or (X, int_fwire_0, B1);

	specify
		if (B1 == 1'b0)
			(posedge A1 => (X : A1)) = (0.0,0.0);
		ifnone 
			(posedge A1 => (X : A1)) = (0.0,0.0);
		ifnone 
			(negedge A1 => (X : A1)) = (0.0,0.0);
		(A2 => X) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine
