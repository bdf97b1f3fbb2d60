agref VBE of one npn13G2 unit against temperature
* Q1's unit current at 27 C, held constant, and the same unit at Q2's current
iq1 0 b1 0.625u
xq1 b1 b1 0 0 npn13G2 Nx=1 selft=0
iq2 0 b2 0.078125u
xq2 b2 b2 0 0 npn13G2 Nx=1 selft=0

.control
dc temp 85 -40 -5
let delta = v(b1) - v(b2)
meas dc vbe_cold_v find v(b1) at=-40
meas dc vbe_nom_v find v(b1) at=25
meas dc vbe_hot_v find v(b1) at=85
meas dc dvbe_cold find delta at=-40
meas dc dvbe_hot find delta at=85
let dvbe_cold_mv = 1000*dvbe_cold
let dvbe_hot_mv = 1000*dvbe_hot
let slope_mv_per_c = 1000*(vbe_hot_v - vbe_cold_v)/125
let dvbe_slope_uv_per_c = 1e6*(dvbe_hot - dvbe_cold)/125
print dvbe_cold_mv dvbe_hot_mv slope_mv_per_c dvbe_slope_uv_per_c
.endc
.end
