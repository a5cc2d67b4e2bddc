.SUBCKT probe A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
