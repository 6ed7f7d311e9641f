// Kotile slice_tap: substrate and NWell ties, no logic
module slice_tap ();
endmodule
