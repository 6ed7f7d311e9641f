* cfgdff schematic
* Six-NAND rising-edge D-type with inverted data input and active-low reset:
* at a rising CLK edge Q takes !D_N; RESET_B low clears Q at once.
.subckt cfgdff D_N CLK RESET_B Q VDD VSS
* n4 = !(RESET_B . n3 . D_N)
MP4A n4 RESET_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP4B VDD n3 n4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP4C n4 D_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN4A VSS RESET_B n4x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4B n4x n3 n4y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4C n4y D_N n4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* n3 = !(n4 . CLK . n2)
MP3A n3 n4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP3B VDD CLK n3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP3C n3 n2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN3A n3 n4 n3x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3B n3x CLK n3y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3C n3y n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* n1 = !(RESET_B . n4 . n2)
MP1A n1 RESET_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP1B VDD n4 n1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP1C n1 n2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1A VSS RESET_B n1x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1B n1x n4 n1y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1C n1y n2 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* n2 = !(n1 . CLK)
MP2A n2 n1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP2B VDD CLK n2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN2A VSS n1 n2x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2B n2x CLK n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* qs = !(RESET_B . n2 . Q)
MP5A qs RESET_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP5B VDD n2 qs VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP5C qs Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN5A VSS RESET_B n5x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5B n5x n2 n5y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5C n5y Q qs VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* Q = !(qs . n3)
MP6A Q qs VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP6B VDD n3 Q VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN6A VSS qs n6x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6B n6x n3 Q VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends cfgdff
