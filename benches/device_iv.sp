* Dulow: one lv device pair in subthreshold, on and off current at VDD (brief S1, independent
* of dulow/devices.py: an operating point per case, not its DC sweep).
*   NMOS on:  Vgs = Vds = VDD;  NMOS off: Vgs = 0, Vds = VDD;  source and bulk at VSS
*   PMOS on:  |Vgs| = |Vds| = VDD;  PMOS off: Vgs = 0, |Vds| = VDD;  source and bulk at VDD
* Run by hand: copy $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit beside this file, then
*   PDK_ROOT=/path/to/pdk PDK=ihp-sg13g2 ngspice -b device_iv.sp
* tests/test_devices_independent.py rewrites the three lines marked @corner, @size and @vdd.
.lib cornerMOSlv.lib mos_tt
* @corner (above)
.param wu=1.0 lu=0.13 ngf=1
* @size (total width and length in um, fingers)
.param vdd=0.30
* @vdd
.temp 25
.option gmin=1e-15 abstol=1e-16

VD  rail 0 {vdd}
* NMOS on and off; each drain through its own 0 V ammeter
VAN1 rail dn1 0
XN1 dn1 rail 0 0 sg13_lv_nmos w={wu*1e-6} l={lu*1e-6} ng={ngf}
VAN0 rail dn0 0
XN0 dn0 0 0 0 sg13_lv_nmos w={wu*1e-6} l={lu*1e-6} ng={ngf}
* PMOS on and off
VAP1 dp1 0 0
XP1 dp1 0 rail rail sg13_lv_pmos w={wu*1e-6} l={lu*1e-6} ng={ngf}
VAP0 dp0 0 0
XP0 dp0 rail rail rail sg13_lv_pmos w={wu*1e-6} l={lu*1e-6} ng={ngf}

.control
op
print i(van1) i(van0) i(vap1) i(vap0)
.endc
.end
