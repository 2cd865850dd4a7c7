* rotdrv
.subckt rotdrv rot_in0 rot_in1 rot_in2 rot_in3 rot0 rot1 rot2 rot3 rotb0 rotb1 rotb2 rotb3 vdd vss
.ends rotdrv
