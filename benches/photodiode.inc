* ---------------------------------------------------------------------------
* photodiode.inc  bench photodiode with gated fluorescence and light
* ---------------------------------------------------------------------------

.subckt photodiode pd vss i0=0 tau=4.3n t0=310n ibg=2p ip=0 tp=0 wp=1n

* junction
* The kit n+/p-well diode (2.5 x 2.5 um) gives about 5 fF at the 1.8 V reset
* level and clamps pd near -0.8 V at 0.4 mA. The linear part makes up the
* rest of the 40 fF.
Xjunction  vss pd  sky130_fd_pr__diode_pw2nd_05v5  area=6.25 perim=10
Cjunction  pd vss  35f

* background
Ibackground  pd vss  DC {ibg}

* fluorescence decay
* The 4 ps rising term keeps the edge under 20 ps and removes 4 ps / tau
* (0.1% at 4.3 ns) of the charge.
Ifluorescence  pd vss  EXP(0 {i0} {t0} 4p {t0} {tau})

* light pulse
* The width is taken at half height, so the charge is exactly ip * wp.
Ilight  pd vss  PULSE(0 {ip} {tp} 50p 50p {wp-50p} 1)

.ends photodiode
