Schmitt trigger of the clock generator on an RC ramp, slow_cold

* One sense stage of ossa_clkgen (the six-device Schmitt trigger and the
* inverter after it) on its line's ramp. With the kit's models ngspice stops
* with "timestep too small" at 23.2 us, and without MP3 at 1.03 ms; without
* MN3, or with .option cshunt=1e-14, it runs the 2000 edges. Run with the
* kit's .spiceinit in the run folder and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp -40
.param vdd=1.08
Vdd vdd 0 {vdd}
Vin drv 0 PULSE(0 {vdd} 0.5u 1n 1n 0.5u 1u)
R1 drv na 112k
XC1 0 na 0 0 sg13_lv_nmos w=32u l=4u ng=8 m=1
XMN1 sa na sn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN2 sn na 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN3 vdd sa sn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 sa na sp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP2 sp na vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP3 0 sa sp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN4 da sa 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP4 da sa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.control
tran 0.5n 2000u 0 2n
meas tran edges when v(da)=0.54 rise=1900
.endc
.end
