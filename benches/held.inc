* rotation held in state 0
Vrot_en rot_en 0 0
