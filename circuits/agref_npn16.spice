.subckt agref_npn16 c b e sub
* UNITS
* One instance a unit, so every unit draws its own IS mismatch. Self-heating
* is off because it is under 0.1 K at these currents and its thermal node
* stalls the solver at zero current and at -40 C.
xq1 c b e sub npn13G2 Nx=1 selft=0
xq2 c b e sub npn13G2 Nx=1 selft=0
xq3 c b e sub npn13G2 Nx=1 selft=0
xq4 c b e sub npn13G2 Nx=1 selft=0
xq5 c b e sub npn13G2 Nx=1 selft=0
xq6 c b e sub npn13G2 Nx=1 selft=0
xq7 c b e sub npn13G2 Nx=1 selft=0
xq8 c b e sub npn13G2 Nx=1 selft=0
xq9 c b e sub npn13G2 Nx=1 selft=0
xq10 c b e sub npn13G2 Nx=1 selft=0
xq11 c b e sub npn13G2 Nx=1 selft=0
xq12 c b e sub npn13G2 Nx=1 selft=0
xq13 c b e sub npn13G2 Nx=1 selft=0
xq14 c b e sub npn13G2 Nx=1 selft=0
xq15 c b e sub npn13G2 Nx=1 selft=0
xq16 c b e sub npn13G2 Nx=1 selft=0
.ends agref_npn16
