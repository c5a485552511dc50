* energy_cal: written by tclsh tcl/write_views.tcl
* an RC load on the chain's trapezoid, read by the chain's energy code

.param vdd=1.2 freq=100e6
.param period={1/freq} quarter={0.25/freq} step={1/(200*freq)}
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

* the estimate's sources and sweeps on a resistor path in place of a cell
.subckt ulrec_cal_path A A_N PWR Y Y_N VDD VSS
RPATH PWR Y {rcal}
CPY Y VSS 5e-15
CPA A VSS 1e-15
.ends
VEU eu 0 0
VEK ek 0 0
VED ed 0 0
VEON eon 0 1
VEH eh 0 1
VEG1 eg1 0 PWL(0 0 {quarter} 1 {2*quarter} 0)
VEG2 eg2 0 PWL(0 0 {2*quarter} 0 {3*quarter} 1)
VEG3 eg3 0 PWL(0 0 {3*quarter} 0 {4*quarter} 1)
BEP ept 0 V=0+(vdd-0)*(v(eg1)+v(eu))
VEPS ept ep 0
VEY ept eyp 0
REY eyp ey 1m
BEA eat 0 V=0+(vdd-0)*v(eg3)
VEAS eat ea 0
BEAN eant 0 V=0+(vdd-0)*v(eon)*(1-v(eg2))
VEANS eant ean 0
BEN eynt 0 V=0+(0-0)*v(eh)
VEN eynt eyn 0
VEDD edd 0 {vdd}
VESS ess 0 0
XE ea ean ep ey eyn edd ess ulrec_cal_path
BEI ey 0 I=v(ed)*1e-15*4*freq*vdd*pow(2,v(ek))

* signoff runs decks that hold one of the library's cells; the tap holds
* no devices and changes nothing here
XT vss3 vss3 0 ulrec_tap_1

.tran {step} {35*period} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata energy_cal.dat v(pwr3) i(vpc3) v(vss3) i(vvss3) v(pwrp) i(vpcp) v(yp) i(vyp) i(vey) i(veas)
alter veon dc = 0
alter veh dc = 0
dc veu 0 1 0.025
wrdata estimate_leakage.dat v(eu) v(ep) i(veps) v(ey) i(vey) v(ea) i(veas) v(ean) i(veans) v(eyn) i(ven) v(edd) i(vedd)
alter rey 1e15
alter veh dc = 1
alter veon dc = 1
alter ved dc = 1
dc veu 0 1 0.025 vek 0 7 1
wrdata estimate_charge.dat v(eu) v(ek) v(ep) v(ey)
alter veon dc = 0
alter ved dc = -1
dc veu 0 1 0.025 vek 0 7 1
wrdata estimate_recover.dat v(eu) v(ek) v(ep) v(ey)
.endc
.end
