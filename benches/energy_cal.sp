* energy_cal: written by tclsh tcl/write_views.tcl
* an RC load on the chain's trapezoid, read by the chain's energy code

.param vdd=1.2 freq=100e6
.param period={1/freq} quarter={0.25/freq} step={1/(400*freq)}
.param rcal=5e3 ccal=5e-15

* the resistor and capacitor as one cell
VPC3 pwr3 0 PULSE(0 {vdd} {3*quarter} {quarter} {quarter} {quarter} {period})
VVSS3 vss3 0 0
RC1 pwr3 c1 {rcal}
CC1 c1 vss3 {ccal}

* the resistor as the cell, its load behind a 0 V source on the port
VPCP pwrp 0 PULSE(0 {vdd} {3*quarter} {quarter} {quarter} {quarter} {period})
RP1 pwrp yp {rcal}
VYP ypx yp 0
RP2 ypx c2 {rcal}
CP1 c2 0 {ccal}

* signoff runs decks that hold one of the library's cells; the tap holds
* no devices and changes nothing here
XT vss3 vss3 0 ulrec_tap_1

.tran {step} {35*period} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata energy_cal.dat v(pwr3) i(vpc3) v(vss3) i(vvss3) v(pwrp) i(vpcp) v(yp) i(vyp)
.endc
.end
