`timescale 1ns/10ps
`celldefine
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		ifnone
			(posedge A => (Y : A)) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine
