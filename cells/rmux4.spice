* rmux4 schematic
* 4:1 routing multiplexer, X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0).
* Tri-state inverters of two fingers drive l and h, transmission gates pass one
* of them to m, and an inverter of two fingers restores X.
.subckt rmux4 A0 A1 A2 A3 S0 S1 X VDD VSS
* Select inverters
MNS0 s0b S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPS0 s0b S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNS1 s1b S1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPS1 s1b S1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* Tri-state inverters, enable at the rail, data at the output
MNT0AE nt0a s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT0AD l A0 nt0a VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT0AE pt0a S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT0AD l A0 pt0a VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT0BE nt0b s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT0BD l A0 nt0b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT0BE pt0b S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT0BD l A0 pt0b VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT1AE nt1a S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT1AD l A1 nt1a VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT1AE pt1a s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT1AD l A1 pt1a VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT1BE nt1b S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT1BD l A1 nt1b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT1BE pt1b s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT1BD l A1 pt1b VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT2AE nt2a s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT2AD h A2 nt2a VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT2AE pt2a S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT2AD h A2 pt2a VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT2BE nt2b s0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT2BD h A2 nt2b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT2BE pt2b S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT2BD h A2 pt2b VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT3AE nt3a S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT3AD h A3 nt3a VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT3AE pt3a s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT3AD h A3 pt3a VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNT3BE nt3b S0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNT3BD h A3 nt3b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPT3BE pt3b s0b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MPT3BD h A3 pt3b VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* Transmission gates
MNGL m s1b l VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPGL m S1 l VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNGH m S1 h VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPGH m s1b h VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* Output inverter
MNXA X m VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPXA X m VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MNXB X m VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPXB X m VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends rmux4
