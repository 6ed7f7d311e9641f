* rmux8 schematic
* 8:1 routing multiplexer, X = A[S2 S1 S0].
* Tri-state inverters drive l0 to l3 by S0, transmission gates pass them by S1
* to k0 and k1 and by S2 to m, and an inverter of two fingers restores X.
.subckt rmux8 A0 A1 A2 A3 A4 A5 A6 A7 S0 S1 S2 X VDD VSS
* Select inverters
MNS0 s0b S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPS0 s0b S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNS1 s1b S1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPS1 s1b S1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNS2 s2b S2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPS2 s2b S2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* Tri-state inverters, enable at the rail, data at the output
MNT0E nt0 s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT0D l0 A0 nt0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT0E pt0 S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT0D l0 A0 pt0 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT1E nt1 S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT1D l0 A1 nt1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT1E pt1 s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT1D l0 A1 pt1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT2E nt2 s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT2D l1 A2 nt2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT2E pt2 S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT2D l1 A2 pt2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT3E nt3 S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT3D l1 A3 nt3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT3E pt3 s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT3D l1 A3 pt3 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT4E nt4 s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT4D l2 A4 nt4 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT4E pt4 S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT4D l2 A4 pt4 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT5E nt5 S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT5D l2 A5 nt5 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT5E pt5 s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT5D l2 A5 pt5 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT6E nt6 s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT6D l3 A6 nt6 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT6E pt6 S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT6D l3 A6 pt6 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT7E nt7 S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT7D l3 A7 nt7 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT7E pt7 s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT7D l3 A7 pt7 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* Transmission gates of the second level
MNG0 k0 s1b l0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPG0 k0 S1 l0 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNG1 k0 S1 l1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPG1 k0 s1b l1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNG2 k1 s1b l2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPG2 k1 S1 l2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNG3 k1 S1 l3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPG3 k1 s1b l3 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* Transmission gates of the third level
MNG4 m s2b k0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPG4 m S2 k0 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNG5 m S2 k1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPG5 m s2b k1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* Output inverter
MNXA X m VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPXA X m VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNXB X m VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPXB X m VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends rmux8
