* One npn13G2 for the noise hand calculations
.subckt noise_hand_hbt c b e s
XQ1 c b e s npn13G2 Nx=1
.ends
