* SUPPLIES
* Each deck drives vsup and vsupl, which reach the pins through 10 ohm
rsup vsup vdd 10
rsupl vsupl vddl 10

* DEVICE UNDER TEST
xdut vdd vddl 0 vref atest sclk sdi sload rst_n sdo agref

* LOADS
* 10 pF of cap_cmim and the gate of the next stage on vref, the tester on atest and sdo
xcload vref 0 cap_cmim w=81.6u l=81.6u
xnext vdd vref vdd vdd sg13_hv_pmos w=20u l=2u
ctester atest 0 50p
csdo sdo 0 10p

* REGISTER PINS
* Each deck drives nsclk, nsdi, nsload and nrst at vddl level with 5 ns edges
rsclk nsclk sclk 50
rsdi nsdi sdi 50
rsload nsload sload 50
rrst nrst rst_n 50
