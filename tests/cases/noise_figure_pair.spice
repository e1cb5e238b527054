* Two npn13G2 of a switching pair for the noise figure hand checks
.subckt noise_figure_pair c1 c2 b1 b2 e s
XQ1 c1 b1 e s npn13G2 Nx=1
XQ2 c2 b2 e s npn13G2 Nx=1
.ends
