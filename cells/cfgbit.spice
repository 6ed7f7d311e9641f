* cfgbit schematic
* Configuration bit: cfgsmux2 butted to cfgdff. At a rising CLK edge Q takes
* SDI when SHIFT, else D when LOAD, else holds; RESET_B low clears Q at once.
.subckt cfgbit SDI D SHIFT LOAD CLK RESET_B Q VDD VSS
X1 SDI D Q SHIFT LOAD y_n VDD VSS cfgsmux2
X2 y_n CLK RESET_B Q VDD VSS cfgdff
.ends cfgbit
