** A 1 kOhm resistor into 0.5 pF, and a copy whose source the test sizes with the factor-of-2 slip
.temp 27
R1 out 0 1k
C1 out 0 0.5p
Rslip slip 0 1k
Cslip slip 0 0.5p
.end
