.SUBCKT probe A Y VDD VSS
*.PININFO A:X Y:O VDD:B VSS:B
.ENDS
