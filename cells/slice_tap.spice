* slice_tap schematic
* Substrate and NWell ties only; the chain and bus metal carries no device.
.subckt slice_tap VDD VSS
.ends slice_tap
