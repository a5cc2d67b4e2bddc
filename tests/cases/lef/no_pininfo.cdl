.SUBCKT probe A Y VDD VSS
.ENDS
