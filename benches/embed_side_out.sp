* output pair side, 8 units
.param iside=9e-3
.subckt side c b
xq1 c b 0 0 npn13G2 Nx=1
xq2 c b 0 0 npn13G2 Nx=1
xq3 c b 0 0 npn13G2 Nx=1
xq4 c b 0 0 npn13G2 Nx=1
xq5 c b 0 0 npn13G2 Nx=1
xq6 c b 0 0 npn13G2 Nx=1
xq7 c b 0 0 npn13G2 Nx=1
xq8 c b 0 0 npn13G2 Nx=1
.ends side
