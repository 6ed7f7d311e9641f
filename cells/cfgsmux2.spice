* cfgsmux2 schematic
* Compound-gate scan multiplexer with inverted output:
* Y_N = !(SHIFT ? SDI : LOAD ? D : Q_HOLD)
.subckt cfgsmux2 SDI D Q_HOLD SHIFT LOAD Y_N VDD VSS
* Select inverters
MNSB shift_b SHIFT VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPSB shift_b SHIFT VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNLB load_b LOAD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPLB load_b LOAD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
* Pull-down: SHIFT.SDI || SHIFT_B.(LOAD_B.Q_HOLD || D.LOAD)
MN1 n2 load_b n4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n4 Q_HOLD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 VSS SDI n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n1 SHIFT Y_N VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 Y_N shift_b n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 n2 D n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 n3 LOAD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* Pull-up: (SDI || SHIFT) then (SHIFT_B || (LOAD_B || Q_HOLD) then (D || LOAD))
MP1 p1 load_b p2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP2 p2 Q_HOLD p1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP3 p1 SDI VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP4 VDD SHIFT p1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP5 p1 shift_b Y_N VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP6 Y_N D p2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP7 p2 LOAD Y_N VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends cfgsmux2
