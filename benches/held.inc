* rotation held in state 0
Vrot0 rot_in0 bench 0
Vrot1 rot_in1 0 0
Vrot2 rot_in2 0 0
Vrot3 rot_in3 0 0
